"""The edge bench's measure (bench/edge.sp) on a stand-in with known pulse and edge amplitudes.

The .control block is taken from the bench itself. The stand-in's output is a charged pulse that
scales with the charging supply (vcharge), plus an edge blip that does not, at separate times, so
that the peaks are known exactly.
"""

import pytest

from bench_control import control_block, run_deck
from conftest import MAIN

BENCH = f"{MAIN}/bench/edge.sp"
FIGURES = ("pulse_mv", "edge_mv", "edge_ratio")



def stand_in(pulse_high, pulse_low, blip):
    """Volts: the pulse swings to pulse_high then pulse_low near 1 ns; the blip peaks near 0.45 ns."""
    ring = (f"0 0 0.9n 0 0.95n {pulse_high} 1.0n 0 1.05n {pulse_low} 1.1n 0")
    edge = f"0 0 0.4n 0 0.45n {blip} 0.5n 0"
    return f"""* stand-in for hp_core and the shaper
.param vdd=1.2 vcharge={{vdd}} t1=0.3n tpc=250p
vring ring 0 pwl({ring})
vedge blip 0 pwl({edge})
bout out 0 v = {{vcharge}} / 1.2 * v(ring) + v(blip)
rant out 0 50
.csparam vnom={{vdd}}
.csparam tw0={{t1}}
.csparam tw1={{t1+tpc+2n}}
{control_block(BENCH)}
.end
"""


def run(tmp_path, deck):
    return run_deck(tmp_path, deck, FIGURES)


@pytest.mark.parametrize("high, low, blip, pulse, edge", [
    (0.008, -0.012, 0.002, 12.0, 2.0),
    (0.012, -0.008, -0.003, 12.0, 3.0),
])
def test_known_amplitudes(tmp_path, high, low, blip, pulse, edge):
    figures = run(tmp_path, stand_in(high, low, blip))
    assert figures["pulse_mv"] == pytest.approx(pulse, rel=0.01)
    assert figures["edge_mv"] == pytest.approx(edge, rel=0.01)
    assert figures["edge_ratio"] == pytest.approx(edge / pulse, rel=0.02)


def test_edge_only_reads_one(tmp_path):
    figures = run(tmp_path, stand_in(0.0, 0.0, 0.002))
    assert figures["edge_ratio"] == pytest.approx(1.0, rel=0.01)


def test_flat_output_gives_no_ratio(tmp_path):
    figures = run(tmp_path, stand_in(0.0, 0.0, 0.0))
    ratio = figures.get("edge_ratio")
    assert ratio is None or not (0.0 <= ratio <= 1e6), "a ratio of two flat outputs must not read as a number"
