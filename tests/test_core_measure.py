"""The core bench's discharge measure (bench/core.sp) on switched RC circuits with known answers.

The .control block is taken from the bench itself and run by ngspice on a stand-in for hp_core:
g steps up at 1 ns, and a switch that closes just after g passes 0.6 V (50 % of 1.2 V)
discharges vs from 50 mV through R into C, so t_dis = ln(10) R C from g's 50 % crossing.
"""

import math
import re

import pytest

from bench_control import control_block, run_deck
from conftest import MAIN

BENCH = f"{MAIN}/bench/core.sp"


def stand_in(ohms, farads, g_wave, switch=True):
    closing = ""
    if switch:
        closing = f"s1 vs 0 g 0 sw1\n.model sw1 sw vt=0.62 vh=0.001 ron={ohms} roff=1e12"
    return f"""* stand-in for hp_core: vs discharged by a switch on g
.subckt drive vs
vg g 0 pwl({g_wave})
{closing}
.ends drive
xdut vs drive
c1 vs 0 {farads} ic=0.05
.csparam vnom=1.2
{control_block(BENCH)}
.end
"""


def run(tmp_path, deck):
    deck, count = re.subn(r"^(tran .*)$", r"\1 uic", deck, flags=re.M)
    assert count == 1, "the bench must hold exactly one tran line"
    return run_deck(tmp_path, deck, ("t_dis_ps", "vc_mv"))


RISE = "0 0 1n 0 1.04n 1.2"


@pytest.mark.parametrize("ohms, farads", [(10.0, 4e-12), (20.0, 4e-12), (10.0, 2e-12)])
def test_known_discharge(tmp_path, ohms, farads):
    figures = run(tmp_path, stand_in(ohms, farads, RISE))
    expected = math.log(10) * ohms * farads * 1e12
    assert figures["t_dis_ps"] == pytest.approx(expected, rel=0.03)
    assert figures["vc_mv"] == pytest.approx(50.0, rel=0.01)


def test_falling_g_only_gives_no_figure(tmp_path):
    figures = run(tmp_path, stand_in(10.0, 4e-12, "0 1.2 1n 1.2 1.04n 0"))
    assert "t_dis_ps" not in figures


def test_vs_that_never_falls_gives_no_figure(tmp_path):
    figures = run(tmp_path, stand_in(10.0, 4e-12, RISE, switch=False))
    assert "t_dis_ps" not in figures
