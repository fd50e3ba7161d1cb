"""hatpulse.func: the func bench's bit-error count on synthetic transients.

Unless stated: range 0, PRBS5 order laid out as the stimulus generator does (the lead-in of
the rate, two periods, 2 zeros), so the 62 bits of two whole periods (32 expected ones) are
checked; each 1 bit's pulse is a 5.5 GHz monocycle 250 ps after its discharge edge, scaled so
its line peak is -45 dBm/MHz at the run's rate.
"""

import numpy as np
import pytest
from scipy.optimize import brentq
from scipy.special import erfc

from conftest import (ORDERS, Monocycle, amplitude_for, damage, lead_in, make_raw, parse,
                      pattern, run_cli, transient, write_raw)
from hatpulse import func
from hatpulse.psd import PsdError

ONES = 32

# Earliest and latest latency of the extracted circuit by range, read by func over the five
# corners (ff_cold 1 Gpps and ss_cold 100 Mpps in range 0, ff_cold 500 Mpps and ss_cold
# 50 Mpps in range 1).
ON_TIME = {0: (303e-12, 664e-12), 1: (406e-12, 934e-12)}
RATES = {0: (100e6, 1e9), 1: (50e6, 500e6)}


def bits(rate):
    return pattern(ORDERS["prbs5_a"], rate)


def checked(rate):
    return range(lead_in(rate), lead_in(rate) + 62)


def pulse(rate, dbm=-45.0, delay=250e-12):
    p = Monocycle(5.5e9, 1e-15, delay)
    return p * amplitude_for(p, 1 / rate, dbm)


def first(rate, value, start=12, after=None):
    """First checked bit, start bits or more into the checked ones, whose pattern bit is
    `value` (and whose next bit is `after`, if given)."""
    b = bits(rate)
    return next(k for k in checked(rate)[start:]
                if b[k] == value and (after is None or b[k + 1] == after))


def run(tmp_path, name, rate, **kw):
    kw.setdefault("p", pulse(rate))
    kw.setdefault("rng", 0)
    p = kw.pop("p")
    return func.check_file(make_raw(tmp_path, name, rate, kw.pop("bits", bits(rate)), p, **kw))


def expected_placement(centre, rate):
    """Window start the measure must place for a monocycle centred `centre` after the
    discharge edge, written out from its closed form: the placements [w, w + Tb], w from 0 to
    Tb, that hold 99 % of its energy run from max(0, centre + v - Tb) to min(centre - v, Tb),
    where a one-sided tail beyond v holds 1 %: for energy density (u/s)^2 exp(-u^2/s^2), the
    tail beyond a*s is a*exp(-a^2)/sqrt(pi) + erfc(a)/2."""
    s = 1 / (2 * np.pi * 5.5e9)
    a = brentq(lambda a: a * np.exp(-a**2) / np.sqrt(np.pi) + erfc(a) / 2 - 0.01, 0.5, 5)
    v = a * s
    return 0.5 * (max(0.0, centre + v - 1 / rate) + min(centre - v, 1 / rate))


def assert_all_ones_wrong(r, rate):
    """Late: every expected 1 checked is an error, the 0 bits none. The windows start at the
    bound, so at 1 Gpps the last bit's window can pass the end of the run and drop out."""
    assert r["late"]
    assert len(r["k"]) >= 61 and r["ones"] >= ONES - 1
    assert r["errors"] == r["ones"]
    assert list(r["k"][r["err"]]) == [k for k in r["k"] if bits(rate)[k] == 1]


@pytest.mark.parametrize("rate", [100e6, 1e9])
def test_right_pulses_no_errors(tmp_path, rate):
    """The right train: 0 errors, 32 ones, floor_psd = the analytic line peak (0.1 dB), the
    latency the monocycle's centre (its energy is symmetric about it) within 1 ps, and the
    windows placed as the closed form within 4 ps (about 90 ps)."""
    r = run(tmp_path, "ok.raw", rate)
    assert (r["errors"], r["ones"]) == (0, ONES)
    assert list(r["k"]) == list(checked(rate))
    assert r["rate_mpps"] == pytest.approx(rate / 1e6, rel=1e-6)
    assert r["floor_psd"] == pytest.approx(-45.0, abs=0.1)
    assert r["latency_ps"] == pytest.approx(250, abs=1)
    assert r["offset"] == pytest.approx(expected_placement(250e-12, rate), abs=4e-12)
    assert not r["late"]


@pytest.mark.parametrize("rate", [100e6, 1e9])
def test_missing_pulse_on_a_one(tmp_path, rate):
    k1 = first(rate, 1)
    r = run(tmp_path, "miss.raw", rate, missing=(k1,))
    assert r["errors"] == 1
    assert list(r["k"][r["err"]]) == [k1]


@pytest.mark.parametrize("rate", [100e6, 1e9])
def test_extra_pulse_on_a_zero(tmp_path, rate):
    k0 = first(rate, 0)
    r = run(tmp_path, "extra.raw", rate, extra=(k0,))
    assert r["errors"] == 1
    assert list(r["k"][r["err"]]) == [k0]


def test_half_energy_threshold(tmp_path):
    """The threshold is half the mean 1-bit energy, on both sides: a 1 bit at 0.6x amplitude
    (0.36x energy) is an error and at 0.8x (0.64x) is not; an extra pulse on a 0 bit at 0.6x
    is not an error and at 0.8x is. (mean1 moves by < 1 % with two weaker 1s among 32.)"""
    rate = 100e6
    k1, k0 = first(rate, 1), first(rate, 0)
    k1b, k0b = first(rate, 1, k1 + 1 - lead_in(rate)), first(rate, 0, k0 + 1 - lead_in(rate))
    r = run(tmp_path, "thr.raw", rate, extra=(k0, k0b),
            scale={k1: 0.6, k1b: 0.8, k0: 0.6, k0b: 0.8})
    assert sorted(r["k"][r["err"]]) == sorted([k1, k0b])


def test_disabled_bit(tmp_path):
    """en = 0 (read at clk rising edge k) on data-1 bits: no pulse is right, a pulse on one
    of them is an error; ones counts d*e."""
    rate = 100e6
    b = bits(rate)
    en = [1] * len(b)
    off = [k for k in checked(rate)[30:] if b[k] == 1][:5]
    for k in off:
        en[k] = 0
    r = run(tmp_path, "en_ok.raw", rate, en=en)
    assert (r["errors"], r["ones"]) == (0, ONES - 5)
    r = run(tmp_path, "en_bad.raw", rate, en=en, extra=(off[2],))
    assert r["errors"] == 1
    assert list(r["k"][r["err"]]) == [off[2]]


@pytest.mark.parametrize("rate, delay", [(100e6, 300e-12), (1e9, 150e-12)])
def test_energy_only_before_the_discharge(tmp_path, rate, delay):
    """Pulses after the charge's rising edge (a kick, no discharge step), at the full
    -45 dBm/MHz level: every 1 is an error, and so is every 0 followed by a 1, whose window
    (one bit period from its discharge edge) holds the next bit's kick. The windowed pulse
    is only the kick's tail past the discharge edge (none at 100 Mpps), so the latency is
    under 10 ps and its line peak lies below -56 dBm/MHz. At 1 Gpps a 1 followed by a 1 holds the
    next kick too, more than half the mean 1-bit energy: only the floor catches it."""
    r = run(tmp_path, "kick.raw", rate, p=pulse(rate, delay=delay), at="rise")
    b = bits(rate)
    zero_one = [k for k in checked(rate) if b[k] == 0 and b[k + 1] == 1]
    assert len(zero_one) == 16
    assert r["ones"] == ONES
    assert r["errors"] == ONES + len(zero_one)
    assert sorted(r["k"][r["err"]]) == sorted([k for k in checked(rate) if b[k] == 1]
                                               + zero_one)
    assert r["floor_psd"] < -56
    assert r["latency_ps"] < 10
    if rate == 1e9:
        one_one = [i for i, k in enumerate(r["k"]) if b[k] == 1 and b[k + 1] == 1]
        e1 = r["energy"][r["x"] == 1]
        assert np.all(r["energy"][one_one] > 0.5 * e1.mean())


@pytest.mark.parametrize("rng, rate", [(r, f) for r in RATES for f in RATES[r]])
@pytest.mark.parametrize("end", [0, 1])
def test_on_time_over_the_corners(tmp_path, rng, rate, end):
    """The earliest and the latest latency of the circuit over the corners, at each rate of
    the bench in its range: 0 errors, latency the pulse's centre within 1 ps."""
    centre = ON_TIME[rng][end]
    r = run(tmp_path, "corner.raw", rate, p=pulse(rate, delay=centre), rng=rng)
    assert (r["errors"], r["ones"]) == (0, ONES)
    assert r["latency_ps"] == pytest.approx(centre * 1e12, abs=1)
    assert not r["late"]


@pytest.mark.parametrize("rng, rate", [(r, f) for r in RATES for f in RATES[r]])
def test_half_a_clock_late(tmp_path, rng, rate):
    """The earliest pulse of the range, half a clock late, at each rate of the bench in its
    range: every expected 1 is an error, the 0 bits none."""
    centre = ON_TIME[rng][0] + 0.5 / rate
    r = run(tmp_path, "half.raw", rate, p=pulse(rate, delay=centre), rng=rng)
    assert r["latency_ps"] == pytest.approx(centre * 1e12, abs=1)
    assert_all_ones_wrong(r, rate)


@pytest.mark.parametrize("rate", [100e6, 1e9])
def test_discharge_on_the_wrong_clock_edge(tmp_path, rate):
    """The discharge on the next clk rising edge, 0.75 Tb after the right one, with the
    earliest latency of range 0 after it: every expected 1 is an error."""
    centre = 0.75 / rate + ON_TIME[0][0]
    r = run(tmp_path, "edge.raw", rate, p=pulse(rate, delay=centre))
    assert r["latency_ps"] == pytest.approx(centre * 1e12, abs=1)
    assert_all_ones_wrong(r, rate)


@pytest.mark.parametrize("rng, rate", [(r, f) for r in RATES for f in RATES[r]])
def test_late_but_whole(tmp_path, rng, rate):
    """Every pulse late but whole, centred 20 ps inside the range's bound, at -52 dBm/MHz:
    0 errors, floor_psd the analytic line peak (0.1 dB). The same pulse 20 ps past the bound
    makes every expected 1 an error."""
    bound = func.LATENCY_MAX[rng]
    r = run(tmp_path, "inside.raw", rate, p=pulse(rate, dbm=-52.0, delay=bound - 20e-12),
            rng=rng)
    assert (r["errors"], r["ones"]) == (0, ONES)
    assert r["floor_psd"] == pytest.approx(-52.0, abs=0.1)
    assert r["latency_ps"] == pytest.approx((bound - 20e-12) * 1e12, abs=1)
    assert not r["late"]
    r = run(tmp_path, "past.raw", rate, p=pulse(rate, dbm=-52.0, delay=bound + 20e-12),
            rng=rng)
    assert_all_ones_wrong(r, rate)


@pytest.mark.parametrize("rate, centre", [(1e9, 0.85e-9), (100e6, 8.5e-9)])
def test_whole_but_later_than_the_circuit(tmp_path, rate, centre):
    """Pulses that the measure once accepted as late but whole, 0.85 ns after the discharge
    edge at 1 Gpps and 8.5 ns at 100 Mpps, lie past every latency the circuit reads over the
    corners: every expected 1 is an error."""
    r = run(tmp_path, "late.raw", rate, p=pulse(rate, dbm=-52.0, delay=centre))
    assert r["latency_ps"] == pytest.approx(centre * 1e12, abs=1)
    assert_all_ones_wrong(r, rate)


def test_range_read_from_its_pin(tmp_path):
    """The latest range-1 pulse counts with v(rng) high and is late with v(rng) low, where
    range 0's bound holds."""
    rate, centre = 500e6, ON_TIME[1][1]
    assert centre > func.LATENCY_MAX[0]
    r = run(tmp_path, "r1.raw", rate, p=pulse(rate, delay=centre), rng=1)
    assert r["errors"] == 0
    r = run(tmp_path, "r0.raw", rate, p=pulse(rate, delay=centre), rng=0)
    assert_all_ones_wrong(r, rate)


@pytest.mark.parametrize("big", ["first", "second"])
def test_placement_takes_the_larger_pulse(big):
    """Two monocycles 1.2 ns apart at 1 Gpps, one of four times the other's energy, in both
    orders: the windows are placed on the larger (the closed form within 4 ps), and the
    latency lies inside it."""
    rate, dt, t_high = 1e9, 2e-12, 250e-12
    u = np.arange(int(round(3e-9 / dt))) * dt - t_high
    scale = {"first": (2.0, 1.0), "second": (1.0, 2.0)}[big]
    centres = (250e-12, 1450e-12)
    h = sum(k * Monocycle(5.5e9, 1e-15, c)(u) for k, c in zip(scale, centres))
    centre = centres[0] if big == "first" else centres[1]
    offset = func.placement(h, dt, t_high, 1 / rate)
    assert offset == pytest.approx(expected_placement(centre, rate), abs=4e-12)
    lat = func.latency(h, dt, t_high)
    assert abs(lat - centre) < 100e-12


@pytest.mark.parametrize("rate", [100e6, 1e9])
def test_wrong_bit(tmp_path, rate):
    """A pulse in the wrong bit: one 1 bit's pulse emitted a bit late, into the next bit,
    a 0, makes exactly those two bits errors. Every pulse emitted a bit late puts the
    latency (its centre, within 1 ps) past the bound: every expected 1 is an error, the 0
    bits none."""
    k1 = first(rate, 1, after=0)
    r = run(tmp_path, "moved.raw", rate, missing=(k1,), extra=(k1 + 1,))
    assert sorted(r["k"][r["err"]]) == [k1, k1 + 1]
    centre = 250e-12 + 1 / rate
    r = run(tmp_path, "late.raw", rate, p=pulse(rate, delay=centre))
    assert r["latency_ps"] == pytest.approx(centre * 1e12, abs=1)
    assert_all_ones_wrong(r, rate)


def test_too_weak_train(tmp_path):
    """Right timing, line peak -60 dBm/MHz (< -56): every expected 1 is an error."""
    r = run(tmp_path, "weak.raw", 100e6, p=pulse(100e6, dbm=-60.0))
    assert r["errors"] == r["ones"] == ONES
    assert r["floor_psd"] == pytest.approx(-60.0, abs=0.1)
    r = run(tmp_path, "ok.raw", 100e6, p=pulse(100e6, dbm=-55.0))       # just above: fine
    assert r["errors"] == 0


def test_cli_total_over_files(tmp_path):
    """CLI: rate_mpps, ones, errors, floor_psd, latency_ps per file in file order, then
    bit_errors = the total (0 + 1 + 32 + 0)."""
    files = [make_raw(tmp_path, "a.raw", 100e6, bits(100e6), pulse(100e6), rng=0),
             make_raw(tmp_path, "b.raw", 1e9, bits(1e9), pulse(1e9), rng=0,
                      missing=(first(1e9, 1),)),
             make_raw(tmp_path, "c.raw", 1e9, bits(1e9), pulse(1e9, dbm=-60.0), rng=0,
                      binary=False),
             make_raw(tmp_path, "d.raw", 500e6, bits(500e6), pulse(500e6, delay=0.9e-9),
                      rng=1)]
    rc, out, err = run_cli("hatpulse.func", *files)
    assert rc == 0, err
    got = parse(out)
    assert [k for k, _ in got] == (["rate_mpps", "ones", "errors", "floor_psd", "latency_ps"] * 4
                                   + ["bit_errors"])
    assert [v for k, v in got if k == "errors"] == [0, 1, ONES, 0]
    assert [v for k, v in got if k == "rate_mpps"] == pytest.approx([100, 1000, 1000, 500])
    assert [v for k, v in got if k == "latency_ps"] == pytest.approx([250, 250, 250, 900],
                                                                      abs=1)
    assert got[-1] == ("bit_errors", 1 + ONES)


@pytest.mark.parametrize("how", ["cut_data", "noise"])
def test_garbled_input_fails(tmp_path, how):
    good = make_raw(tmp_path, "g.raw", 1e9, bits(1e9), pulse(1e9), rng=0)
    bad = damage(good, how)
    rc, out, err = run_cli("hatpulse.func", good, bad)
    assert rc != 0 and out == "" and "g.raw." + how in err


@pytest.mark.parametrize("case, what", [
    ("no_rng", "no vector 'v(rng)'"),
    ("rng_midway", "rng is not held at one level"),
    ("rng_switches", "rng is not held at one level"),
])
def test_range_pin_refused(tmp_path, case, what):
    """No v(rng), v(rng) at half the supply, or v(rng) that changes during the run: an
    error exit naming the file, never bit_errors = 0."""
    vecs = transient(1e9, bits(1e9), pulse(1e9), rng=0)
    if case == "no_rng":
        del vecs["v(rng)"]
    elif case == "rng_midway":
        vecs["v(rng)"] = np.full_like(vecs["time"], 0.6)
    else:
        vecs["v(rng)"] = np.where(vecs["time"] > 30e-9, 1.2, 0.0)
    path = write_raw(tmp_path / (case + ".raw"), vecs)
    rc, out, err = run_cli("hatpulse.func", path)
    assert rc != 0 and out == "" and what in err and case + ".raw" in err


@pytest.mark.parametrize("case, what", [
    ("all_disabled", "need 1 and 0 bits"),
    ("flat_clk", "no clock edges"),
    ("missing_file", "cannot read"),
])
def test_refuses(tmp_path, case, what):
    """No expected 1 bits, no clock or no file: an error exit, never bit_errors = 0."""
    b = bits(1e9)
    vecs = transient(1e9, b, pulse(1e9), en=[0] * len(b) if case == "all_disabled" else None,
                     rng=0)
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
