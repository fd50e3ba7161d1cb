"""hatpulse.func: the func bench's bit-error count on synthetic transients.

Unless stated: PRBS5 order laid out as the stimulus generator does (the lead-in of the rate,
two periods, 2 zeros), so the 62 bits of two whole periods (32 expected ones) are checked;
each 1 bit's pulse is a 5.5 GHz monocycle 250 ps after its discharge edge, scaled so its
line peak is -45 dBm/MHz at the run's rate.
"""

import numpy as np
import pytest
from scipy.optimize import brentq
from scipy.special import erfc

from conftest import (ORDERS, Monocycle, amplitude_for, damage, lead_in, make_raw, parse,
                      pattern, run_cli, transient, write_raw)
from hatpulse import func, psd
from hatpulse.psd import PsdError
from hatpulse.raw import read_tran

ONES = 32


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
    p = kw.pop("p")
    return func.check_file(make_raw(tmp_path, name, rate, kw.pop("bits", bits(rate)), p, **kw))


def replaced_floor(path):
    """The floor this measure replaced, written out: the mean pulse from the discharge edge
    to the next clk rising edge (1 bits - 0 bits), zero-padded to Tb, through the line
    formula; its peak line in dBm/MHz."""
    t, out, clk, data, en = psd.signals(read_tran(path))
    tim = psd.Timing(t, clk, data, en)
    k = np.arange(tim.n_lead, len(tim.rise) - 2)
    x = tim.x[k]
    tau, n_max = psd.line_grid(tim.tb)
    na = int(np.floor(np.min(tim.rise[k + 2] - tim.fall[k + 1]) / (tau[1] - tau[0]))) + 1
    h = np.zeros_like(tau)
    h[:na] = (psd.windows_mean(t, out, tim.fall[k + 1][x == 1], tau[:na])
              - psd.windows_mean(t, out, tim.fall[k + 1][x == 0], tau[:na]))
    g_abs = (tau[1] - tau[0]) * np.abs(np.fft.fft(h)[1:n_max + 1])
    with np.errstate(divide="ignore"):
        return float(psd.dbm(np.max(psd.line_power(g_abs, tim.tb))))


def expected_latency(centre, rate):
    """Latency the measure must find for a monocycle centred `centre` after the discharge
    edge, written out from its closed form: the placements [lat, lat + Tb], lat from 0 to
    Tb, that hold 99 % of its energy run from max(0, centre + v - Tb) to min(centre - v,
    Tb), where a one-sided tail beyond v holds 1 %: for energy density (u/s)^2
    exp(-u^2/s^2), the tail beyond a*s is a*exp(-a^2)/sqrt(pi) + erfc(a)/2."""
    s = 1 / (2 * np.pi * 5.5e9)
    a = brentq(lambda a: a * np.exp(-a**2) / np.sqrt(np.pi) + erfc(a) / 2 - 0.01, 0.5, 5)
    v = a * s
    return 0.5 * (max(0.0, centre + v - 1 / rate) + min(centre - v, 1 / rate))


@pytest.mark.parametrize("rate", [100e6, 1e9])
def test_right_pulses_no_errors(tmp_path, rate):
    """The right train: 0 errors, 32 ones, floor_psd = the analytic line peak (0.1 dB), the
    latency that of the closed form within 4 ps (about 90 ps)."""
    r = run(tmp_path, "ok.raw", rate)
    assert (r["errors"], r["ones"]) == (0, ONES)
    assert list(r["k"]) == list(checked(rate))
    assert r["rate_mpps"] == pytest.approx(rate / 1e6, rel=1e-6)
    assert r["floor_psd"] == pytest.approx(-45.0, abs=0.1)
    assert r["latency_ps"] == pytest.approx(expected_latency(250e-12, rate) * 1e12, abs=4)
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
    0 and its line peak lies below -56 dBm/MHz. At 1 Gpps a 1 followed by a 1 holds the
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


@pytest.mark.parametrize("rate, centre", [(1e9, 0.85e-9), (100e6, 8.5e-9)])
def test_late_but_whole(tmp_path, rate, centre):
    """Every pulse late but whole, at -52 dBm/MHz: at 1 Gpps centred 0.85 ns after its
    discharge edge (the slow corners' driver latency), at 100 Mpps 8.5 ns after it, past
    the next charge start. 0 errors, floor_psd the analytic line peak (0.1 dB), latency that
    of the closed form within 4 ps and below half a bit. Teeth: the replaced floor, on
    windows from the discharge edge to the next clk rising edge, reads below -56 dBm/MHz,
    which made every 1 an error."""
    p = pulse(rate, dbm=-52.0, delay=centre)
    path = make_raw(tmp_path, "late.raw", rate, bits(rate), p)
    r = func.check_file(path)
    assert (r["errors"], r["ones"]) == (0, ONES)
    assert r["floor_psd"] == pytest.approx(-52.0, abs=0.1)
    assert r["latency_ps"] == pytest.approx(expected_latency(centre, rate) * 1e12, abs=4)
    assert r["latency_ps"] < 0.5e12 / rate and not r["late"]
    assert replaced_floor(path) < -56
    assert replaced_floor(make_raw(tmp_path, "ok.raw", rate, bits(rate),
                                   pulse(rate, dbm=-52.0))) == pytest.approx(-52.0, abs=0.1)


@pytest.mark.parametrize("rate", [100e6, 1e9])
def test_wrong_bit(tmp_path, rate):
    """A pulse in the wrong bit: one 1 bit's pulse emitted a bit late, into the next bit,
    a 0, makes exactly those two bits errors. Every pulse emitted a bit late puts the
    latency past half a bit (the closed form's, within 4 ps): every expected 1 is an
    error, the 0 bits none."""
    k1 = first(rate, 1, after=0)
    r = run(tmp_path, "moved.raw", rate, missing=(k1,), extra=(k1 + 1,))
    assert sorted(r["k"][r["err"]]) == [k1, k1 + 1]
    centre = 250e-12 + 1 / rate
    r = run(tmp_path, "late.raw", rate, p=pulse(rate, delay=centre))
    assert r["late"]
    assert r["latency_ps"] == pytest.approx(expected_latency(centre, rate) * 1e12, abs=4)
    assert r["latency_ps"] > 0.5e12 / rate
    assert (r["errors"], r["ones"]) == (ONES, ONES)
    assert list(r["k"][r["err"]]) == [k for k in r["k"] if bits(rate)[k] == 1]


def test_too_weak_train(tmp_path):
    """Right timing, line peak -60 dBm/MHz (< -56): every expected 1 is an error."""
    r = run(tmp_path, "weak.raw", 100e6, p=pulse(100e6, dbm=-60.0))
    assert r["errors"] == r["ones"] == ONES
    assert r["floor_psd"] == pytest.approx(-60.0, abs=0.1)
    r = run(tmp_path, "ok.raw", 100e6, p=pulse(100e6, dbm=-55.0))       # just above: fine
    assert r["errors"] == 0


def test_cli_total_over_files(tmp_path):
    """CLI: rate_mpps, ones, errors, floor_psd, latency_ps per file in file order, then
    bit_errors = the total (0 + 1 + 32)."""
    files = [make_raw(tmp_path, "a.raw", 100e6, bits(100e6), pulse(100e6)),
             make_raw(tmp_path, "b.raw", 1e9, bits(1e9), pulse(1e9),
                      missing=(first(1e9, 1),)),
             make_raw(tmp_path, "c.raw", 1e9, bits(1e9), pulse(1e9, dbm=-60.0), binary=False)]
    rc, out, err = run_cli("hatpulse.func", *files)
    assert rc == 0, err
    got = parse(out)
    assert [k for k, _ in got] == (["rate_mpps", "ones", "errors", "floor_psd", "latency_ps"] * 3
                                   + ["bit_errors"])
    assert [v for k, v in got if k == "errors"] == [0, 1, ONES]
    assert [v for k, v in got if k == "rate_mpps"] == pytest.approx([100, 1000, 1000])
    assert got[-1] == ("bit_errors", 1 + ONES)


@pytest.mark.parametrize("how", ["cut_data", "noise"])
def test_garbled_input_fails(tmp_path, how):
    good = make_raw(tmp_path, "g.raw", 1e9, bits(1e9), pulse(1e9))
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
    b = bits(1e9)
    vecs = transient(1e9, b, pulse(1e9), en=[0] * len(b) if case == "all_disabled" else None)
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
