"""hatpulse.func: the func bench's bit-error count (F6) on synthetic transients.

Unless stated: PRBS5 order, 72 clk rising edges, so bits 8..69 (62 bits, 32 expected ones)
are checked; each 1 bit's pulse is a 5.5 GHz monocycle 250 ps after its discharge edge,
scaled so its line peak is -45 dBm/MHz at the run's rate.
"""

import numpy as np
import pytest

from conftest import (ORDERS, Monocycle, amplitude_for, damage, make_raw, parse, repeat,
                      run_cli, transient, write_raw)
from hatpulse import func
from hatpulse.psd import PsdError

BITS = repeat(ORDERS["prbs5_a"], 72)
CHECKED = range(8, 70)
ONES = sum(BITS[k] for k in CHECKED)


def pulse(rate, dbm=-45.0, delay=250e-12):
    p = Monocycle(5.5e9, 1e-15, delay)
    return p * amplitude_for(p, 1 / rate, dbm)


def first(value, start=20):
    """First checked bit index >= start whose pattern bit is `value`."""
    return next(k for k in range(start, 70) if BITS[k] == value)


def run(tmp_path, name, rate, **kw):
    kw.setdefault("p", pulse(rate))
    p = kw.pop("p")
    return func.check_file(make_raw(tmp_path, name, rate, kw.pop("bits", BITS), p, **kw))


@pytest.mark.parametrize("rate", [100e6, 1e9])
def test_right_pulses_no_errors(tmp_path, rate):
    """The right train: 0 errors, 32 ones, floor_psd = the analytic line peak (0.1 dB)."""
    r = run(tmp_path, "ok.raw", rate)
    assert ONES == 32
    assert (r["errors"], r["ones"]) == (0, ONES)
    assert list(r["k"]) == list(CHECKED)
    assert r["rate_mpps"] == pytest.approx(rate / 1e6, rel=1e-6)
    assert r["floor_psd"] == pytest.approx(-45.0, abs=0.1)


@pytest.mark.parametrize("rate", [100e6, 1e9])
def test_missing_pulse_on_a_one(tmp_path, rate):
    k1 = first(1)
    r = run(tmp_path, "miss.raw", rate, missing=(k1,))
    assert r["errors"] == 1
    assert list(r["k"][r["err"]]) == [k1]


@pytest.mark.parametrize("rate", [100e6, 1e9])
def test_extra_pulse_on_a_zero(tmp_path, rate):
    k0 = first(0)
    r = run(tmp_path, "extra.raw", rate, extra=(k0,))
    assert r["errors"] == 1
    assert list(r["k"][r["err"]]) == [k0]


def test_half_energy_threshold(tmp_path):
    """The threshold is half the mean 1-bit energy, on both sides: a 1 bit at 0.6x amplitude
    (0.36x energy) is an error and at 0.8x (0.64x) is not; an extra pulse on a 0 bit at 0.6x
    is not an error and at 0.8x is. (mean1 moves by < 1 % with two weaker 1s among 32.)"""
    k1, k0 = first(1), first(0)
    k1b, k0b = first(1, k1 + 1), first(0, k0 + 1)
    r = run(tmp_path, "thr.raw", 100e6, extra=(k0, k0b),
            scale={k1: 0.6, k1b: 0.8, k0: 0.6, k0b: 0.8})
    assert sorted(r["k"][r["err"]]) == sorted([k1, k0b])


def test_disabled_bit(tmp_path):
    """en = 0 (read at clk rising edge k) on data-1 bits: no pulse is right, a pulse on one
    of them is an error; ones counts d*e."""
    rate = 100e6
    en = [1] * 72
    off = [k for k in range(40, 70) if BITS[k] == 1][:5]
    for k in off:
        en[k] = 0
    r = run(tmp_path, "en_ok.raw", rate, en=en)
    assert (r["errors"], r["ones"]) == (0, ONES - 5)
    r = run(tmp_path, "en_bad.raw", rate, en=en, extra=(off[2],))
    assert r["errors"] == 1
    assert list(r["k"][r["err"]]) == [off[2]]


@pytest.mark.parametrize("rate, delay", [(100e6, 300e-12), (1e9, 150e-12)])
def test_energy_only_before_the_discharge(tmp_path, rate, delay):
    """Pulses after the charge's rising edge (the F6 fault: a kick, no discharge step), at
    the full -45 dBm/MHz level: every 1 is an error. At 100 Mpps the kick (centred 300 ps
    after clk rising edge, +-260 ps) ends long before clk falls, so no energy follows the
    discharge. At 1 Gpps its tail still crosses clk falling edge (0.25 ns), so each 1 bit
    has more than half the mean 1-bit energy after it and only the floor (after-discharge
    line peak < -56 dBm/MHz) catches it."""
    r = run(tmp_path, "kick.raw", rate, p=pulse(rate, delay=delay), at="rise")
    assert r["errors"] == r["ones"] == ONES
    assert r["floor_psd"] < -56
    if rate == 1e9:
        e1 = r["energy"][r["x"] == 1]
        assert np.all(e1 > 0) and np.all(e1 > 0.5 * e1.mean())


def test_too_weak_train(tmp_path):
    """Right timing, line peak -60 dBm/MHz (< -56): every expected 1 is an error."""
    r = run(tmp_path, "weak.raw", 100e6, p=pulse(100e6, dbm=-60.0))
    assert r["errors"] == r["ones"] == ONES
    assert r["floor_psd"] == pytest.approx(-60.0, abs=0.1)
    r = run(tmp_path, "ok.raw", 100e6, p=pulse(100e6, dbm=-55.0))       # just above: fine
    assert r["errors"] == 0


def test_cli_total_over_files(tmp_path):
    """CLI: rate_mpps, ones, errors, floor_psd per file in file order, then bit_errors =
    the total (0 + 1 + 32)."""
    files = [make_raw(tmp_path, "a.raw", 100e6, BITS, pulse(100e6)),
             make_raw(tmp_path, "b.raw", 1e9, BITS, pulse(1e9), missing=(first(1),)),
             make_raw(tmp_path, "c.raw", 1e9, BITS, pulse(1e9, dbm=-60.0), binary=False)]
    rc, out, err = run_cli("hatpulse.func", *files)
    assert rc == 0, err
    got = parse(out)
    assert [k for k, _ in got] == ["rate_mpps", "ones", "errors", "floor_psd"] * 3 + ["bit_errors"]
    assert [v for k, v in got if k == "errors"] == [0, 1, ONES]
    assert [v for k, v in got if k == "rate_mpps"] == pytest.approx([100, 1000, 1000])
    assert got[-1] == ("bit_errors", 1 + ONES)


@pytest.mark.parametrize("how", ["cut_data", "noise"])
def test_garbled_input_fails(tmp_path, how):
    good = make_raw(tmp_path, "g.raw", 1e9, BITS, pulse(1e9))
    bad = damage(good, how)
    rc, out, err = run_cli("hatpulse.func", good, bad)
    assert rc != 0 and out == "" and "g.raw." + how in err


@pytest.mark.parametrize("case, what", [
    ("all_disabled", "no expected 1 bits"),
    ("flat_clk", "no clock edges"),
    ("missing_file", "cannot read"),
])
def test_refuses(tmp_path, case, what):
    """No expected 1 bits, no clock or no file: an error exit, never bit_errors = 0."""
    vecs = transient(1e9, BITS, pulse(1e9), en=[0] * 72 if case == "all_disabled" else None)
    if case == "flat_clk":
        vecs["v(clk)"] = np.full_like(vecs["time"], 1.2)
    path = write_raw(tmp_path / (case + ".raw"), vecs)
    if case == "missing_file":
        path = str(tmp_path / "nosuch.raw")
    else:
        with pytest.raises(PsdError, match=what):
            func.check_file(path)
    rc, out, err = run_cli("hatpulse.func", path)
    assert rc != 0 and out == "" and what in err and ".raw" in err
