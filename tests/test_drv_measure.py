"""The driver bench's measures (bench/drv.sp) on ideal waveforms with known delays and skews.

The .control block is taken from the bench itself and run by ngspice on a stand-in for hp_core
whose g and gb are PWL copies of a, delayed by chosen amounts.
"""

import pytest

from bench_control import control_block, run_deck
from conftest import MAIN

BENCH = f"{MAIN}/bench/drv.sp"
FIGURES = ("a_to_g_fall_ps", "a_to_g_rise_ps", "skew_start_ps", "skew_end_ps", "g_low_ps",
           "g_fall_ps", "g_rise_ps", "gb_rise_ps", "gb_fall_ps")
EDGE = 20e-12



def pulse(level_before, level_during, t_start, t_end, edges=(EDGE, EDGE)):
    """PWL text of a pulse away from level_before between t_start and t_end (edge midpoints),
    its first and second edges linear over edges[0] and edges[1]."""
    first, second = edges
    points = [(0, level_before), (t_start - first / 2, level_before),
              (t_start + first / 2, level_during), (t_end - second / 2, level_during),
              (t_end + second / 2, level_before)]
    return " ".join(f"{t:.4e} {v}" for t, v in points)


def stand_in(g_fall_ps, g_rise_ps, skew_start_ps, skew_end_ps, with_gb=True, g_falls=True,
             g_edges=(EDGE, EDGE), gb_edges=(EDGE, EDGE)):
    a_fall, a_rise = 0.3e-9, 0.55e-9
    g_fall, g_rise = a_fall + g_fall_ps * 1e-12, a_rise + g_rise_ps * 1e-12
    gb_rise, gb_fall = g_fall + skew_start_ps * 1e-12, g_rise + skew_end_ps * 1e-12
    g_wave = pulse(1.2, 0.0, g_fall, g_rise, g_edges) if g_falls else "0 1.2"
    gb_line = f"vgb gb 0 pwl({pulse(0.0, 1.2, gb_rise, gb_fall, gb_edges)})" if with_gb else ""
    return f"""* stand-in for hp_core: g and gb are delayed copies of a
va a 0 pwl({pulse(1.2, 0.0, a_fall, a_rise)})
.subckt drive
vg g 0 pwl({g_wave})
{gb_line}
.ends drive
xdut drive
.csparam vnom=1.2
{control_block(BENCH)}
.end
"""


def run(tmp_path, deck):
    return run_deck(tmp_path, deck, FIGURES)


@pytest.mark.parametrize("fall, rise, start, end", [(180, 120, 7, -4), (120, 180, -7, 4)])
def test_known_delays_and_skews(tmp_path, fall, rise, start, end):
    figures = run(tmp_path, stand_in(fall, rise, start, end))
    assert figures["a_to_g_fall_ps"] == pytest.approx(fall, abs=1.0)
    assert figures["a_to_g_rise_ps"] == pytest.approx(rise, abs=1.0)
    assert figures["skew_start_ps"] == pytest.approx(start, abs=1.0)
    assert figures["skew_end_ps"] == pytest.approx(end, abs=1.0)
    assert figures["g_low_ps"] == pytest.approx(250 + rise - fall, abs=1.0)


@pytest.mark.parametrize("fall_edge, rise_edge", [(60e-12, 40e-12), (40e-12, 60e-12)])
def test_known_g_edges(tmp_path, fall_edge, rise_edge):
    """Linear edges: 10 to 90 % takes 0.8 of the whole edge, each edge read on its own."""
    figures = run(tmp_path, stand_in(150, 150, 0, 0, g_edges=(fall_edge, rise_edge)))
    assert figures["g_fall_ps"] == pytest.approx(0.8 * fall_edge * 1e12, abs=0.5)
    assert figures["g_rise_ps"] == pytest.approx(0.8 * rise_edge * 1e12, abs=0.5)


@pytest.mark.parametrize("rise_edge, fall_edge", [(70e-12, 50e-12), (50e-12, 70e-12)])
def test_known_gb_edges(tmp_path, rise_edge, fall_edge):
    """gb's own edges, read apart from g's (which keep their default)."""
    figures = run(tmp_path, stand_in(150, 150, 0, 0, gb_edges=(rise_edge, fall_edge)))
    assert figures["gb_rise_ps"] == pytest.approx(0.8 * rise_edge * 1e12, abs=0.5)
    assert figures["gb_fall_ps"] == pytest.approx(0.8 * fall_edge * 1e12, abs=0.5)
    assert figures["g_rise_ps"] == pytest.approx(0.8 * EDGE * 1e12, abs=0.5)


def test_g_that_never_falls_gives_no_delay(tmp_path):
    figures = run(tmp_path, stand_in(150, 150, 0, 0, g_falls=False))
    assert "a_to_g_fall_ps" not in figures
    assert "g_low_ps" not in figures


def test_missing_gb_gives_no_figures(tmp_path):
    figures = run(tmp_path, stand_in(150, 150, 0, 0, with_gb=False))
    assert "skew_start_ps" not in figures and "skew_end_ps" not in figures
