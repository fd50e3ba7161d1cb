"""The energy bench's measure (bench/energy.sp) on supply currents of known energy.

The .control block and the window's parameters are taken from the bench itself and run by
ngspice on a stand-in for the macro: three current sinks behind the bench's ammeters draw
trapezoid pulses, the logic's once every cycle and the driver's and the charging path's once for
each emitted pulse of the bench's pattern. A resistor stands for the bond wire, so that the
total (metered at the ideal source) and the shares (metered at the pin) differ by its loss.
"""

import re

import pytest

from bench_control import control_block, run_deck
from conftest import MAIN

BENCH = f"{MAIN}/bench/energy.sp"
FIGURES = ("pj_per_pulse", "logic_pj", "drv_pj", "charge_pj")
VDD = 1.2
R_BOND = 10.0
EDGE = 10e-12

# amplitude, flat width and start within its cycle of each share's pulse
LOGIC = (1e-3, 100e-12, 600e-12)
DRV = (5e-3, 150e-12, 300e-12)
CHARGE = (1.5e-3, 150e-12, 50e-12)
BIG = (50e-3, 200e-12)


def bench_lines():
    """The bench's timing parameters, window and stimulus: (.param and .csparam lines, bits)."""
    text = open(BENCH).read()
    params = re.findall(r"^\.(?:cs)?param .*$", text, flags=re.M)
    stim = re.search(r"^\.include (stim/prbs\w*\.inc)$", text, flags=re.M).group(1)
    pattern = open(f"{MAIN}/bench/{stim}").read()
    nbits = re.search(r"^\.param (nbits_\w+=\d+)$", pattern, flags=re.M).group(1)
    bits = re.search(r"^\*@ bits ([01]+)$", pattern, flags=re.M).group(1)
    nreset = int(re.search(r"^\*@ nreset (\d+)$", pattern, flags=re.M).group(1))
    return [f".param {nbits}"] + params, [int(b) if k >= nreset else 0 for k, b in enumerate(bits)]


def trapezoids(pulses):
    """PWL text of trapezoid current pulses [(start, amplitude, flat width)], edges EDGE."""
    points = [(0.0, 0.0)]
    for start, amplitude, width in sorted(pulses):
        points += [(start, 0.0), (start + EDGE, amplitude), (start + EDGE + width, amplitude),
                   (start + 2 * EDGE + width, 0.0)]
    return " ".join(f"{t:.6e} {i:.6e}" for t, i in points)


def stand_in(t0, tb, big=True, ammeters=("vil", "vid", "via"), tstop=None):
    params, bits = bench_lines()
    ones = [k for k, b in enumerate(bits) if b]
    cycle = lambda c: t0 + c * tb
    logic = [(cycle(c) + LOGIC[2], LOGIC[0], LOGIC[1]) for c in range(len(bits))]
    drv = [(cycle(k + 1) + DRV[2], DRV[0], DRV[1]) for k in ones]
    charge = [(cycle(k + 1) + CHARGE[2], CHARGE[0], CHARGE[1]) for k in ones]

    # large pulses just outside the window, in cycles 8 and 136
    if big:
        logic += [(cycle(9) - 250e-12, BIG[0], BIG[1]), (cycle(136) + 20e-12, BIG[0], BIG[1])]
        drv += [(cycle(136) + 450e-12, BIG[0], BIG[1])]
        charge += [(cycle(9) - 500e-12, BIG[0], BIG[1])]

    deck = ["* stand-in for the macro: supply currents of known charge",
            f".param vdd={VDD}",
            *params,
            "vsup vdd_src 0 {vdd}",
            "* bond wire stand-in: its loss counts in the total only",
            f"rbond vdd_src VDD {R_BOND}"]

    # a supply group left without its ammeter is joined to the pin by a wire
    for name, node in (("vil", "vddl"), ("vid", "vddd"), ("via", "vdda")):
        deck.append(f"{name} VDD {node} 0" if name in ammeters else f"r{name} VDD {node} 1m")

    deck += [f"il vddl 0 pwl({trapezoids(logic)})",
             f"id vddd 0 pwl({trapezoids(drv)})",
             f"ia vdda 0 pwl({trapezoids(charge)})"]
    if tstop is not None:
        deck = [line for line in deck if not line.startswith(".csparam tstop")]
        deck.append(f".csparam tstop={tstop}")
    deck += [control_block(BENCH), ".end", ""]
    return "\n".join(deck)


def share(pulse, count):
    """Energy (J) of count trapezoid pulses drawn at the pin, which sits R_BOND*I below VDD."""
    amplitude, width, _ = pulse
    charge = amplitude * (width + EDGE)
    square = amplitude**2 * (width + 2 * EDGE / 3)
    return count * (VDD * charge - R_BOND * square), count * VDD * charge


def timing():
    params, _ = bench_lines()
    line = next(p for p in params if p.startswith(".param tb="))
    values = dict(re.findall(r"(\w+)=([\w.]+)", line))
    scale = {"n": 1e-9, "p": 1e-12}
    return tuple(float(values[k][:-1]) * scale[values[k][-1]] for k in ("t0", "tb"))


def test_window_is_one_period_of_the_pattern():
    """The bench divides by 64: the bits charged in its window (cycles 9 to 135) hold 64 ones,
    one whole PRBS7 period of 127 bits."""
    _, bits = bench_lines()
    assert len(bits[8:135]) == 127 and sum(bits[8:135]) == 64


def test_known_energy_per_pulse(tmp_path):
    t0, tb = timing()
    figures = run_deck(tmp_path, stand_in(t0, tb), FIGURES)
    pulses, cycles = 64, 127
    logic, logic_src = share(LOGIC, cycles)
    drv, drv_src = share(DRV, pulses)
    charge, charge_src = share(CHARGE, pulses)
    assert figures["logic_pj"] == pytest.approx(logic / pulses * 1e12, rel=0.002)
    assert figures["drv_pj"] == pytest.approx(drv / pulses * 1e12, rel=0.002)
    assert figures["charge_pj"] == pytest.approx(charge / pulses * 1e12, rel=0.002)
    total = (logic_src + drv_src + charge_src) / pulses * 1e12
    assert figures["pj_per_pulse"] == pytest.approx(total, rel=0.002)

    # the bond wire's loss is in the total and in no share
    loss = total - (logic + drv + charge) / pulses * 1e12
    assert loss > 0.03
    assert figures["pj_per_pulse"] - sum(figures[k] for k in FIGURES[1:]) == pytest.approx(
        loss, rel=0.05)


def test_energy_outside_the_window_does_not_count(tmp_path):
    t0, tb = timing()
    with_big = run_deck(tmp_path, stand_in(t0, tb, big=True), FIGURES)
    without = run_deck(tmp_path, stand_in(t0, tb, big=False), FIGURES)
    for name in FIGURES:
        assert with_big[name] == pytest.approx(without[name], rel=1e-4), name


@pytest.mark.parametrize("case", ["no_charge_meter", "run_ends_early"])
def test_missing_measure_gives_no_figure(tmp_path, case):
    t0, tb = timing()
    if case == "no_charge_meter":
        deck = stand_in(t0, tb, ammeters=("vil", "vid"))
    else:
        deck = stand_in(t0, tb, tstop=t0 + 100 * tb)
    figures = run_deck(tmp_path, deck, FIGURES)
    assert not figures
