"""The tau bench's measure (bench/tau.sp) on a stand-in whose vs charges as a known RC.

The .control block is taken from the bench itself. In the stand-in the window's gate falls at a
known time, vs dips by a known kick just after it, then charges as Vdd (1 - exp(-(t - t_s)/tau_p))
from t_s = (gate's 10 % rise) - (Tb/4 - dt), so that Vc = Vdd (1 - exp(-(Tb/4 - dt)/tau_p)) at
both rates, exactly the form that the bench fits.
"""

import math

import pytest

from bench_control import control_block, run_deck
from conftest import MAIN

BENCH = f"{MAIN}/bench/tau.sp"
FIGURES = ("tau_ratio", "tau_ns", "dt_ps", "vc_lo_mv", "vc_hi_mv", "kick_mv", "kick_pct")
VDD = 1.2
RATES = {0: (10e-9, 1e-9), 1: (20e-9, 2e-9)}


def gate(name, rise_after, rises=True):
    """PWL of a gate that falls (50 %) at tf and crosses 10 % rising at tr10 + rise_after."""
    points = "0 {vdd} {tf-10p} {vdd} {tf+10p} 0"
    if rises:
        points += f" {{tr10+{rise_after}-2p}} 0 {{tr10+{rise_after}+18p}} {{vdd}}"
    return f"v{name} {name} 0 pwl({points})"


def stand_in(rng, tau_p, dt, kick, selected_rises=True, grid="1"):
    """The selected gate (g in range 0, gx in range 1) ends the window at tr10. The other one
    rises 200 ps later in range 0 and never in range 1, where g is held low. grid_s, the
    bench's step grid, is 1 where the step is fine; `grid` is its expression of time."""
    if rng == 0:
        gates = [gate("g", "0p", selected_rises), gate("gx", "200p")]
    else:
        gates = [gate("g", "0p", rises=False), gate("gx", "0p", selected_rises)]
    gates = "\n".join(gates)
    return f"""* stand-in for the macro: vs charged through a known RC in a window of known length
.param tb=10n t0=100p rng={rng} vdd={VDD} tau_p={tau_p} dt={dt} kick={kick}
.param tf={{t0+2*tb+0.3n}}
.param tr10={{tf+tb/4+40p}}
.param ts={{tr10-tb/4+dt}}
.subckt gates
{gates}
.ends gates
.subckt core
xcore gates
vdip dip 0 pwl(0 0 {{tf+10p}} 0 {{tf+40p}} {{-kick}} {{tf+70p}} 0)
bvs vs 0 v = v(dip) + vdd*(1 - exp(-max(time - ts, 0)/tau_p))
.ends core
.subckt macro
xcore core
.ends macro
xdut macro
bgrid grid_s 0 v = {grid}
.csparam tstop={{t0+8*tb}}
.csparam r1sel={{rng}}
.csparam vnom={{vdd}}
{control_block(BENCH)}
.end
"""


def expected(rng, tau_p, dt, kick):
    tb_lo, tb_hi = RATES[rng]
    vc_lo = VDD * (1 - math.exp(-(tb_lo / 4 - dt) / tau_p))
    vc_hi = VDD * (1 - math.exp(-(tb_hi / 4 - dt) / tau_p))
    return {"tau_ratio": tau_p / (tb_lo / 4), "tau_ns": tau_p * 1e9, "dt_ps": dt * 1e12,
            "vc_lo_mv": vc_lo * 1e3, "vc_hi_mv": vc_hi * 1e3, "kick_mv": kick * 1e3,
            "kick_pct": kick / vc_hi * 100}


@pytest.mark.parametrize("rng, tau_p, dt, kick", [
    (0, 6e-9, 50e-12, 3e-3),
    (0, 3e-9, 120e-12, 6e-3),
    (1, 9e-9, 40e-12, 0.5e-3),
    (1, 10e-9, 70e-12, 2e-3),
])
def test_known_tau_dt_and_kick(tmp_path, rng, tau_p, dt, kick):
    figures = run_deck(tmp_path, stand_in(rng, tau_p, dt, kick), FIGURES)
    want = expected(rng, tau_p, dt, kick)
    assert set(figures) == set(FIGURES)
    for name in ("tau_ratio", "tau_ns", "vc_lo_mv", "vc_hi_mv", "kick_mv", "kick_pct"):
        assert figures[name] == pytest.approx(want[name], rel=0.005), name
    assert figures["dt_ps"] == pytest.approx(want["dt_ps"], abs=1.0)


@pytest.mark.parametrize("rng", [0, 1])
def test_gate_rise_outside_the_step_grid_gives_no_figure(tmp_path, rng):
    # the grid ends 1 ns after the gate's fall: past the top rate's rise, before the lowest's
    grid = "time < tf + 1n ? 1 : 0"
    figures = run_deck(tmp_path, stand_in(rng, 6e-9, 50e-12, 3e-3, grid=grid), FIGURES)
    assert not figures


@pytest.mark.parametrize("rng", [0, 1])
def test_kick_outside_the_step_grid_gives_no_figure(tmp_path, rng):
    # the grid starts after the gate's fall, so the kick's window is not all fine
    grid = "time > tf + 100p ? 1 : 0"
    figures = run_deck(tmp_path, stand_in(rng, 6e-9, 50e-12, 3e-3, grid=grid), FIGURES)
    assert not figures


@pytest.mark.parametrize("rng", [0, 1])
def test_gate_that_never_rises_gives_no_figure(tmp_path, rng):
    figures = run_deck(tmp_path, stand_in(rng, 6e-9, 50e-12, 3e-3, selected_rises=False),
                       FIGURES)
    assert not figures
