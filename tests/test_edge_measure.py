"""The edge bench (bench/edge.sp) run whole on a stand-in core of known output."""

import pytest

from bench_control import run_deck
from conftest import MAIN

BENCH = f"{MAIN}/bench/edge.sp"
FIGURES = ("pulse_mv", "edge_mv", "edge_ratio", "kick_mv", "vc_mv", "hold_mv", "switch_uv")
SOURCE_OHM = 100.0
SWITCH_OHM = 0.01


def lobes(*peaks):
    """PWL text of triangles (time of peak, volts), each 20 ps wide at its base."""
    points = ["0 0"]
    for t, v in peaks:
        points.append(f"{t - 10e-12:.4e} 0 {t:.4e} {v} {t + 10e-12:.4e} 0")
    return " ".join(points)


def stand_in(pulse=(0.0, 0.0), edge=(0.0, 0.0), kick=(0.0, 0.0), vc=0.0, g_rises=True):
    """Stand-in for core_common.inc; each pair is (first lobe, second lobe) in volts.

    vs is driven through 100 ohm from the sum of the kick lobes, the charge held until the read
    instant, the edge lobes and the ringing, and out is v(vs). The charge and the ringing scale
    with (1 - hold), so the held run sees the kick and the edge alone. g crosses 10 % of VDD at
    0.82 ns and 50 % at 0.9 ns, and the edge lobes sit between the two. The kick is made larger
    than the edge, so a release at another instant or on the falling edge moves edge_mv.
    """
    g_end = "0.8n 0 1.0n 1.2" if g_rises else "3.1n 0"
    kick_pwl = lobes((0.575e-9, kick[0]), (0.625e-9, kick[1]))
    edge_pwl = lobes((0.84e-9, edge[0]), (0.86e-9, edge[1]))
    ring_pwl = lobes((0.95e-9, pulse[0]), (1.05e-9, pulse[1]))
    charge_pwl = f"0 0 0.645n 0 0.67n {vc} 0.825n {vc} 0.83n 0"
    return f"""* stand-in for the core, its stimulus and the shaper
.param vdd=1.2 tr=20p t1=0.3n tpc=250p
vsup VDD 0 {{vdd}}
ra a 0 1k
rr1 r1 0 1k
rr1n r1_n 0 1k
.subckt hp_core a r1 r1_n vs VDDD VDDA VSS
vg g VSS pwl(0 1.2 0.5n 1.2 0.52n 0 {g_end})
vkick kick VSS pwl({kick_pwl})
vedge edge VSS pwl({edge_pwl})
vring ring VSS pwl({ring_pwl})
vcharge charge VSS pwl({charge_pwl})
bsrc src VSS v = v(kick) + v(edge) + (1 - hold) * (v(charge) + v(ring))
rsrc src vs {SOURCE_OHM}
.ends hp_core
bout out 0 v = v(vs)
rant out 0 50
.csparam vnom={{vdd}}
"""


def deck(**kw):
    text = open(BENCH).read()
    assert ".include core_common.inc" in text
    return text.replace(".include core_common.inc", stand_in(**kw)) + "\n.end\n"


def run(tmp_path, **kw):
    return run_deck(tmp_path, deck(**kw), FIGURES)


@pytest.mark.parametrize("pulse, edge, kick", [
    ((0.008, -0.012), (0.002, -0.003), (0.005, -0.004)),
    ((0.012, -0.008), (0.003, -0.002), (0.004, -0.005)),
])
def test_known_amplitudes(tmp_path, pulse, edge, kick):
    figures = run(tmp_path, pulse=pulse, edge=edge, kick=kick, vc=0.003)
    assert figures["pulse_mv"] == pytest.approx(12.0, rel=0.01)
    assert figures["edge_mv"] == pytest.approx(3.0, rel=0.01)
    assert figures["edge_ratio"] == pytest.approx(0.25, rel=0.02)
    assert figures["kick_mv"] == pytest.approx(5.0, rel=0.01)
    assert figures["vc_mv"] == pytest.approx(3.0, rel=0.01)


@pytest.mark.parametrize("kick", [(0.005, -0.004), (0.004, -0.005)])
def test_hold_reads_the_held_kick(tmp_path, kick):
    figures = run(tmp_path, pulse=(0.008, -0.012), edge=(0.002, -0.003), kick=kick, vc=0.003)
    held = 5.0 * SWITCH_OHM / (SOURCE_OHM + SWITCH_OHM)
    assert figures["hold_mv"] == pytest.approx(held, rel=0.05)
    assert figures["switch_uv"] == pytest.approx(0.0, abs=1e-3)


def test_edge_only_reads_one(tmp_path):
    figures = run(tmp_path, edge=(0.002, -0.001))
    assert figures["edge_ratio"] == pytest.approx(1.0, rel=0.01)
    assert figures["edge_mv"] == pytest.approx(2.0, rel=0.01)


def test_flat_output_gives_no_ratio(tmp_path):
    figures = run(tmp_path)
    ratio = figures.get("edge_ratio")
    assert ratio is None or not (0.0 <= ratio <= 1e6), "a ratio of two flat outputs must not read as a number"


def test_gate_that_never_rises_gives_no_figures(tmp_path):
    figures = run(tmp_path, pulse=(0.008, -0.012), edge=(0.002, -0.003), kick=(0.005, -0.004),
                  g_rises=False)
    assert "edge_ratio" not in figures
    assert "edge_mv" not in figures
