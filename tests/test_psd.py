"""hatpulse.psd on synthetic transients with closed-form answers (see conftest.py).

Unless stated, a transient is laid out as the stimulus generator does: the lead-in of its
rate (8 bits at 1 Gpps, 3 at 200 Mpps and below), two whole periods of the 31-bit pattern
(16 ones each), then 2 zeros, so the lines use 62 windows.
"""

import numpy as np
import pytest
from scipy.optimize import brentq

from conftest import (ORDERS, Blip, Gabor, Monocycle, R, Ringing, analytic_band,
                      analytic_lines, analytic_peak, damage, lead_in, make_raw, parse,
                      pattern, run_cli, transient, write_raw)
from hatpulse import psd
from hatpulse.raw import RawError, read_tran

FIG_NAMES = ["rate_mpps", "psd_peak", "f_peak_ghz", "bw10_ghz", "f_lo_ghz", "f_hi_ghz",
             "rej_2g_db"]


def bits(order, rate=1e9):
    return pattern(ORDERS[order], rate)


def mono(energy=1e-15):
    """Monocycle peaking at 5.5 GHz, centred 250 ps after the discharge edge."""
    return Monocycle(5.5e9, energy, 250e-12)


def write(tmp_path, name, vecs):
    return write_raw(tmp_path / name, vecs)


# ---------------------------------------------------------------- 1. known energy

def test_monocycle_closed_form_is_right():
    """The closed form used below: Parseval gives back the energy, and the sampled pulse's
    own FFT agrees with G(f) (magnitude and peak at 1/(2*pi*s))."""
    p = mono(2e-15)
    f = np.linspace(0, 60e9, 600001)
    e_f = 2 * np.trapezoid(np.abs(p.G(f))**2, f) / R              # one-sided Parseval
    assert e_f == pytest.approx(2e-15, rel=1e-6)
    dt = 0.1e-12
    u = np.arange(0, 1e-9, dt)
    e_t = np.trapezoid(p(u)**2, u) / R
    assert e_t == pytest.approx(2e-15, rel=1e-6)
    fk = np.array([2e9, 5.5e9, 9e9])
    num = dt * np.array([np.sum(p(u) * np.exp(-2j * np.pi * x * u)) for x in fk])
    assert np.allclose(num, p.G(fk), rtol=1e-6)


@pytest.mark.parametrize("rate", [100e6, 1e9])
def test_monocycle_lines(tmp_path, rate):
    """psd_peak of a Gaussian monocycle of known energy (1 fJ) within 0.1 dB of the analytic
    line formula at n/Tb; the printed rate is the clock's."""
    p = mono()
    fig = psd.analyse_file(make_raw(tmp_path, "m.raw", rate, bits("prbs5_a", rate), p))
    assert fig["rate_mpps"] == pytest.approx(rate / 1e6, rel=1e-6)
    assert fig["psd_peak"] == pytest.approx(analytic_peak(p, 1 / rate), abs=0.1)


def test_lines_all_match(tmp_path):
    """Every line up to 20 GHz, not only the peak, within 0.1 dB where it is within 30 dB
    of the peak (at 200 Mpps: 100 lines)."""
    p, rate = mono(), 200e6
    path = make_raw(tmp_path, "m.raw", rate, bits("prbs5_a", rate), p)
    t, out, clk, data, en = psd.signals(read_tran(path))
    f_n, g_n, p_n, p_m, nwin = psd.lines(t, out, psd.Timing(t, clk, data, en))
    f_a, l_a = analytic_lines(p, 1 / rate)
    assert nwin == 62 and p_m == pytest.approx(32 / 62)
    assert np.allclose(f_n, f_a)
    big = l_a > l_a.max() - 30
    assert np.max(np.abs(psd.dbm(p_n[big]) - l_a[big])) < 0.1


def test_cli_form_and_spread_two_rates(tmp_path):
    """CLI prints `name = number` per file in file order, then spread_db; the spread of the
    same pulse at 100 Mpps and 1 Gpps is the analytic difference, in both file orders."""
    p = mono()
    a = make_raw(tmp_path, "a.raw", 100e6, bits("prbs5_a", 100e6), p)
    b = make_raw(tmp_path, "b.raw", 1e9, bits("prbs5_a"), p)
    want = abs(analytic_peak(p, 1e-8) - analytic_peak(p, 1e-9))
    assert want > 15
    for files in ([a, b], [b, a]):
        rc, out, err = run_cli("hatpulse.psd", *files)
        assert rc == 0, err
        got = parse(out)
        assert [k for k, _ in got] == FIG_NAMES * 2 + ["spread_db"]
        rates = [v for k, v in got if k == "rate_mpps"]
        assert rates == pytest.approx([100 if f == a else 1000 for f in files], rel=1e-6)
        assert got[-1][1] == pytest.approx(want, abs=0.1)
    rc, out, err = run_cli("hatpulse.psd", a)
    assert rc == 0 and [k for k, _ in parse(out)] == FIG_NAMES       # no spread for one file


# ---------------------------------------------------------------- 2. bit order

def test_two_bit_orders_same_peak(tmp_path):
    """The same monocycles in two PRBS5 orders (16 ones of 31 each): the same psd_peak
    within 0.1 dB, and both at the analytic value."""
    p, rate = mono(), 1e9
    peaks = [psd.analyse_file(make_raw(tmp_path, o + ".raw", rate, bits(o), p))["psd_peak"]
             for o in ("prbs5_a", "prbs5_b")]
    assert ORDERS["prbs5_a"] != ORDERS["prbs5_b"]
    assert abs(peaks[0] - peaks[1]) < 0.1
    assert peaks[0] == pytest.approx(analytic_peak(p, 1 / rate), abs=0.1)


# ---------------------------------------------------------------- 3. tail longer than Tb

def ones_only_peak(path):
    """A rejected method: lines from the mean of the windows opening on a 1 only."""
    t, out, clk, data, en = psd.signals(read_tran(path))
    tim = psd.Timing(t, clk, data, en)
    k = tim.charged(tim.tb)
    k = k[tim.x[k] == 1]
    tau, n_max = psd.line_grid(tim.tb)
    c = np.fft.fft(psd.windows_mean(t, out, tim.rise[k + 1], tau)) / len(tau)
    return float(psd.dbm(np.max(psd.line_power(tim.tb * np.abs(c[1:n_max + 1]), tim.tb))))


@pytest.mark.parametrize("order", ["prbs5_a", "prbs5_b", "block"])
def test_tail_longer_than_tb(tmp_path, order):
    """A damped 5 GHz ring (tau 0.5 ns) starting at the discharge, 0.25 ns into a 1 ns
    window, still at 5 % after 1.5 Tb. The periodic mean of all windows / p_m holds every
    tail, so psd_peak equals the analytic line within 0.1 dB in every bit order. A method
    averaging only the windows that open on a 1 sees head + tail weighted by how often a 1
    follows a 1; it misses by more than 0.1 dB (checked here, so the test has teeth)."""
    rate = 1e9
    p = Ringing(5e9, 0.5e-9, 0.05, 20e-12)
    assert np.exp(-1.5e-9 / p.tau) > 0.04
    path = make_raw(tmp_path, order + ".raw", rate, bits(order), p)
    want = analytic_peak(p, 1 / rate)
    assert psd.analyse_file(path)["psd_peak"] == pytest.approx(want, abs=0.1)
    assert abs(ones_only_peak(path) - want) > 0.1


# ---------------------------------------------------------------- 4. worst line

def two_lobes(low_first, gain_db):
    """Gabor lobes at 3.1 and 7.9 GHz; the named one 3 dB above the other, all x gain."""
    g = 10 ** (gain_db / 20)
    a_lo, a_hi = (1.0, 10 ** (-3 / 20)) if low_first else (10 ** (-3 / 20), 1.0)
    return (Gabor(3.1e9, 0.25e-9, 0.05 * g * a_lo, 1.6e-9)
            + Gabor(7.9e9, 0.25e-9, 0.05 * g * a_hi, 1.6e-9))


def test_worst_line_both_orders(tmp_path):
    """Two unequal spectral lobes, 3 dB apart, the larger one first or last in frequency:
    psd_peak is the larger lobe's line (a wrong pick is 3 dB off), and the band peak is at
    that lobe; spread_db of the two files (2 dB apart by construction + lobe shapes) is the
    analytic difference in both file orders."""
    rate, tb = 200e6, 5e-9
    pa, pb = two_lobes(True, 0.0), two_lobes(False, 2.0)
    fa = make_raw(tmp_path, "lowfirst.raw", rate, bits("prbs5_a", rate), pa)
    fb = make_raw(tmp_path, "highfirst.raw", rate, bits("prbs5_b", rate), pb)
    for path, p, f_dom in ((fa, pa, 3.1), (fb, pb, 7.9)):
        fig = psd.analyse_file(path)
        f_a, l_a = analytic_lines(p, tb)
        assert abs(f_a[np.argmax(l_a)] / 1e9 - f_dom) < 0.15
        assert fig["psd_peak"] == pytest.approx(l_a.max(), abs=0.1)
        assert fig["f_peak_ghz"] == pytest.approx(f_dom, abs=0.05)
    want = abs(analytic_peak(pa, tb) - analytic_peak(pb, tb))
    assert want > 1
    spreads = []
    for files in ([fa, fb], [fb, fa]):
        rc, out, err = run_cli("hatpulse.psd", *files)
        assert rc == 0, err
        spreads.append(dict(parse(out))["spread_db"])
    assert spreads[0] == spreads[1] == pytest.approx(want, abs=0.1)


# ---------------------------------------------------------------- 5. bad files

@pytest.mark.parametrize("how", ["cut_data", "cut_tail", "noise", "header"])
@pytest.mark.parametrize("binary", [True, False], ids=["binary", "ascii"])
def test_bad_raw_files_fail(tmp_path, binary, how):
    """Truncated or garbled raw files: the API raises RawError naming the file; the CLI
    exits non-zero, names the file on stderr and prints no figure, even for the good file
    given with it."""
    good = make_raw(tmp_path, "good.raw", 1e9, bits("prbs5_a"), mono(), binary=binary)
    bad = damage(good, how)
    with pytest.raises(RawError, match="good.raw." + how):
        psd.analyse_file(bad)
    rc, out, err = run_cli("hatpulse.psd", good, bad)
    assert rc != 0 and out == ""
    assert "good.raw." + how in err


# ---------------------------------------------------------------- 6. band, known answers

def u_edges():
    """|G|^2/|G_pk|^2 = u^2*exp(1 - u^2), u = f/f_pk, for the monocycle: -10 dB at its roots."""
    h = lambda u: u**2 * np.exp(1 - u**2) - 0.1
    return brentq(h, 1e-3, 1.0), brentq(h, 1.0, 5.0)


def replaced_band_pulse(path):
    """The band estimator this tool replaced, written out: mean window after a 1 - mean
    window after a 0, windows from the charge's clk rising edge to 3 ns past the discharge
    edge. Returns (pulse, step)."""
    t, out, clk, data, en = psd.signals(read_tran(path))
    tim = psd.Timing(t, clk, data, en)
    length = tim.t_high + 3e-9
    k = tim.charged(length)
    tau = np.arange(int(np.ceil(length / psd.DT)) + 1) * psd.DT
    m1 = psd.windows_mean(t, out, tim.rise[k[tim.x[k] == 1] + 1], tau)
    m0 = psd.windows_mean(t, out, tim.rise[k[tim.x[k] == 0] + 1], tau)
    return m1 - m0, psd.DT


def regressed(path):
    """(h, p, dt, Timing) of the tool's pulse regression on the file at path."""
    t, out, clk, data, en = psd.signals(read_tran(path))
    tim = psd.Timing(t, clk, data, en)
    return psd.isolated_pulse(t, out, tim, tim.t_high + psd.PULSE_SPAN) + (tim,)


def assert_monocycle_band(fig, f_pk=5.5e9):
    """f_lo, f_hi within 50 MHz of the analytic -10 dB points f_pk*u (u^2*exp(1-u^2) =
    0.1), rej_2g_db within 0.1 dB of 10*log10(1/(u2^2 exp(1-u2^2))), u2 = 2 GHz/f_pk."""
    u_lo, u_hi = u_edges()
    f_lo, f_hi = f_pk * u_lo / 1e9, f_pk * u_hi / 1e9
    assert fig["f_lo_ghz"] == pytest.approx(f_lo, abs=0.05)
    assert fig["f_hi_ghz"] == pytest.approx(f_hi, abs=0.05)
    assert fig["bw10_ghz"] == pytest.approx(f_hi - f_lo, abs=0.1)
    assert fig["f_peak_ghz"] == pytest.approx(f_pk / 1e9, abs=0.05)
    u2 = 2e9 / f_pk
    assert fig["rej_2g_db"] == pytest.approx(-10 * np.log10(u2**2 * np.exp(1 - u2**2)), abs=0.1)


def assert_twice_as_long_caught(tmp_path, rate, b, **kw):
    """The tool on the monocycle at twice the time scale (peak at 2.75 GHz): its edges are
    those of that pulse within 50 MHz, each more than 50 MHz off the 5.5 GHz pulse's, so
    assert_monocycle_band refuses it."""
    u_lo, u_hi = u_edges()
    wide = Monocycle(5.5e9 / 2, 1e-15, 250e-12)
    fig = psd.analyse_file(make_raw(tmp_path, "wide.raw", rate, b, wide, **kw))
    assert fig["f_lo_ghz"] == pytest.approx(2.75 * u_lo, abs=0.05)
    assert fig["f_hi_ghz"] == pytest.approx(2.75 * u_hi, abs=0.05)
    assert abs(fig["f_lo_ghz"] - 5.5 * u_lo) > 0.05 and abs(fig["f_hi_ghz"] - 5.5 * u_hi) > 0.05
    with pytest.raises(AssertionError):
        assert_monocycle_band(fig)


def test_band_monocycle_twice_as_long(tmp_path):
    """The band check of test_band_monocycle without the blip, at 100 Mpps in PRBS5: the
    5.5 GHz monocycle passes assert_monocycle_band and the same pulse at twice the time
    scale does not."""
    rate = 100e6
    b = bits("prbs5_a", rate)
    assert_monocycle_band(psd.analyse_file(make_raw(tmp_path, "band.raw", rate, b, mono())))
    assert_twice_as_long_caught(tmp_path, rate, b)


@pytest.mark.parametrize("order", [
    pytest.param("prbs5_a", marks=pytest.mark.xfail(strict=True, raises=psd.PsdError, reason=(
        "the blip comes after every clk rising edge whatever the data, so the lines hold "
        "it (divided by the share of ones) while the isolated pulse does not: they differ "
        "by 19 dB at 2.3 GHz, and the tool refuses the band"))),
    pytest.param("alternating", marks=pytest.mark.xfail(strict=True, raises=psd.PsdError, reason=(
        "1010... cannot tell a pulse of two bit periods (the regression's length at "
        "100 Mpps) from the part of the output that does not follow the data: singular "
        "regression, refused"))),
])
def test_band_monocycle(tmp_path, order):
    """Band of a 5.5 GHz monocycle at 100 Mpps, with a clock-feedthrough blip after every
    clk rising edge whatever the data, in a PRBS5 order and in 1010... (where a window
    opened one bit off holds no pulse): the band figures of assert_monocycle_band. Teeth: the
    tool run on a pulse twice as long finds edges more than 50 MHz off, and putting the
    periodic term back into the pulse keeps the blip and misses by more than 50 MHz."""
    p, rate, f_pk = mono(), 100e6, 5.5e9
    blip = Blip(20e-12, 0.3 * p.A, 40e-12)
    b = bits(order, rate) if order in ORDERS else [1, 0] * 36
    path = make_raw(tmp_path, "band.raw", rate, b, p, common=blip)
    fig = psd.analyse_file(path)
    assert_monocycle_band(fig, f_pk)
    u_lo, u_hi = u_edges()
    f_lo, f_hi = f_pk * u_lo / 1e9, f_pk * u_hi / 1e9
    # the closed form agrees with a numeric search on G(f)
    ab = analytic_band(p)
    assert ab["f_lo"] / 1e9 == pytest.approx(f_lo, abs=0.002)
    assert ab["f_hi"] / 1e9 == pytest.approx(f_hi, abs=0.002)
    # teeth: factor 2 in time scale
    assert_twice_as_long_caught(tmp_path, rate, b, common=blip)
    # teeth: the periodic term put back
    h, periodic, dt, tim = regressed(path)
    wrong = h.copy()
    wrong[:len(periodic)] += periodic
    wrong = psd.band(wrong, dt)
    assert max(abs(wrong["f_lo"] / 1e9 - f_lo), abs(wrong["f_hi"] / 1e9 - f_hi)) > 0.05


def test_band_edges_interpolated():
    """band() on a sampled pulse: edges between grid points are interpolated in dB, so a
    pulse of 1.003x the time scale moves the edges by 1/1.003, not by whole grid steps."""
    dt = psd.DT
    u = np.arange(0, 3e-9, dt)
    e = [psd.band(Monocycle(5.5e9 / s, 1e-15, 1e-9)(u), dt) for s in (1.0, 1.003)]
    for key in ("f_lo", "f_hi", "f_peak"):
        assert e[1][key] == pytest.approx(e[0][key] / 1.003, rel=3e-3)
    assert e[0]["f_lo"] / 1e9 == pytest.approx(5.5 * u_edges()[0], abs=0.005)
    assert e[0]["f_hi"] / 1e9 == pytest.approx(5.5 * u_edges()[1], abs=0.005)
    assert (e[0]["f_hi"] - e[1]["f_hi"]) == pytest.approx(e[0]["f_hi"] * 0.003 / 1.003, rel=0.05)


def test_band_monocycle_1gpps_prbs5(tmp_path):
    """The same band check as test_band_monocycle at 1 Gpps with PRBS5 (no blip). Teeth:
    the replaced estimator, whose windows (Tb/4 + 3 ns) hold the next bits' pulses weighted
    by the pattern's conditional share of ones, misses f_hi by more than 50 MHz."""
    p = mono()
    path = make_raw(tmp_path, "b1g.raw", 1e9, bits("prbs5_a"), p)
    fig = psd.analyse_file(path)
    u_lo, u_hi = u_edges()
    assert fig["f_lo_ghz"] == pytest.approx(5.5 * u_lo, abs=0.05)
    assert fig["f_hi_ghz"] == pytest.approx(5.5 * u_hi, abs=0.05)
    old = psd.band(*replaced_band_pulse(path))
    assert abs(old["f_hi"] / 1e9 - 5.5 * u_hi) > 0.05


@pytest.mark.parametrize("rate", [1e9, 500e6])
def test_band_correlated_bits(tmp_path, rate):
    """PRBS5 data with en held low for blocks of bits (8 on, 8 off, 8 on, 7 off in each
    period), at the top rates: every band figure of assert_monocycle_band, psd_peak within
    0.1 dB of the analytic line and the pulse within 0.01 dB of the lines. Teeth: the
    replaced estimator misses f_lo by more than 0.25 GHz here."""
    p = mono()
    b = bits("prbs5_a", rate)
    nl = lead_in(rate)
    block = [1] * 8 + [0] * 8 + [1] * 8 + [0] * 7
    en = [block[(k - nl) % 31] for k in range(len(b))]
    path = make_raw(tmp_path, "c.raw", rate, b, p, en=en)
    fig = psd.analyse_file(path)
    assert_monocycle_band(fig)
    assert fig["psd_peak"] == pytest.approx(analytic_peak(p, 1 / rate), abs=0.1)
    assert abs(fig["line_dev_db"]) < 0.01
    old = psd.band(*replaced_band_pulse(path))
    assert abs(old["f_lo"] / 1e9 - 5.5 * u_edges()[0]) > 0.25


# ---------------------------------------------------------------- 7. delayed pulse

def test_band_delayed_pulse_50mpps(tmp_path):
    """50 Mpps, clk high 5 ns: the pulse (6 GHz Gabor, s = 100 ps) comes at the discharge,
    5 ns after the charge's rising edge, and a 1 % unipolar blip (the gate feedthrough) at
    the rising edge, on 1 bits only. The band of the regressed pulse (one bit period, 20 ns,
    from the charge's rising edge) is that of the delayed pulse within 50 MHz; its first
    3 ns hold only the blip, whose band starts at DC."""
    rate = 50e6
    tb = 1 / rate
    pulse = Gabor(6e9, 100e-12, 0.1, 0.7e-9)
    blip = Blip(30e-12, 0.001, -tb / 4 + 50e-12)            # at the charge's rising edge
    path = make_raw(tmp_path, "d.raw", rate, bits("prbs5_a", rate), pulse + blip)
    fig = psd.analyse_file(path)
    want = analytic_band(pulse)
    both = analytic_band(pulse + blip)
    assert abs(both["f_lo"] - want["f_lo"]) < 20e6 and abs(both["f_hi"] - want["f_hi"]) < 20e6
    assert fig["f_lo_ghz"] == pytest.approx(want["f_lo"] / 1e9, abs=0.05)
    assert fig["f_hi_ghz"] == pytest.approx(want["f_hi"] / 1e9, abs=0.05)
    assert fig["f_peak_ghz"] == pytest.approx(6.0, abs=0.05)
    h, periodic, dt, tim = regressed(path)
    assert tim.t_high == pytest.approx(5e-9, rel=1e-3)
    assert len(h) * dt == pytest.approx(20e-9, rel=1e-3)
    first3 = psd.band(h[:int(3e-9 / dt)], dt)
    assert first3["f_lo"] == 0.0 and abs(first3["f_peak"] - 6e9) > 3e9


@pytest.mark.parametrize("rate", [1e9, 100e6])
def test_band_pulse_6ns_after_discharge(tmp_path, rate):
    """The monocycle 6 ns after the discharge edge: at 1 Gpps it overlaps the windows of the
    next six bits, at 100 Mpps it lies 8.5 ns into its own window. Every band figure of
    assert_monocycle_band and psd_peak within 0.1 dB of the analytic line. Teeth: the
    replaced estimator, whose windows end 3 ns after the discharge, misses the band by
    more than 1 GHz or finds no pulse at all."""
    p = Monocycle(5.5e9, 1e-15, 6e-9)
    path = make_raw(tmp_path, "late.raw", rate, bits("prbs5_a", rate), p)
    fig = psd.analyse_file(path)
    assert_monocycle_band(fig)
    assert fig["psd_peak"] == pytest.approx(analytic_peak(p, 1 / rate), abs=0.1)
    try:
        old = psd.band(*replaced_band_pulse(path))
    except psd.PsdError as exc:
        assert "pulse is zero" in str(exc)
    else:
        assert abs(old["f_lo"] / 1e9 - fig["f_lo_ghz"]) > 1.0


@pytest.mark.parametrize("rate, delay", [(1e9, 10e-9), (100e6, 19e-9)])
def test_pulse_past_the_regression_fails(tmp_path, rate, delay):
    """A pulse later than the regressed span (9 ns from the charge's rising edge at 1 Gpps,
    20 ns at 100 Mpps) is missing from the isolated pulse but not from the lines: an error
    naming the line and the miss, never a band from what is left."""
    p = Monocycle(5.5e9, 1e-15, delay)
    path = make_raw(tmp_path, "past.raw", rate, bits("prbs5_a", rate), p)
    with pytest.raises(psd.PsdError, match=r"past\.raw: the isolated pulse misses the line at "
                       r"[\d.]+ GHz by -[\d.]+ dB"):
        psd.analyse_file(path)
    rc, out, err = run_cli("hatpulse.psd", path)
    assert rc != 0 and out == "" and "misses the line" in err


def test_periodic_part_kept_out_of_the_pulse(tmp_path):
    """The regression's periodic term takes what follows every clk rising edge whatever the
    data: with the blip of test_band_monocycle (0.3 of the pulse's amplitude) h is the
    monocycle and p the blip, each within 1 % of the blip's peak, at every point. Teeth:
    the blip is 30 times that bound."""
    p, rate = mono(), 100e6
    blip = Blip(20e-12, 0.3 * p.A, 40e-12)
    path = make_raw(tmp_path, "sep.raw", rate, bits("prbs5_a", rate), p, common=blip)
    h, periodic, dt, tim = regressed(path)
    u = np.arange(len(h)) * dt
    tol = 0.01 * blip.A
    assert np.max(np.abs(h - p(u - tim.t_high))) < tol
    v = u[:len(periodic)]
    assert np.max(np.abs(periodic - blip(v) - blip(v - tim.tb))) < tol      # wraps round
    assert np.max(np.abs(h - p(u - tim.t_high) - blip(u))) > 0.5 * blip.A


def test_reset_bits_emit_nothing(tmp_path):
    """Data reads 1 at the two reset bits, where the flop is held at 0 and no pulse comes:
    the tool expects none there (x = 0, though they are regressors of the first analysed
    windows at 250 Mpps), and the regression gives back a 5 GHz ring of 0.5 ns decay
    within 0.2 % of its amplitude at every point."""
    rate = 250e6
    p = Ringing(5e9, 0.5e-9, 0.05, 20e-12)
    b = [1, 1] + bits("prbs5_a", rate)[2:]
    path = make_raw(tmp_path, "reset.raw", rate, b, p)
    h, periodic, dt, tim = regressed(path)
    assert list(tim.x[:4]) == [0, 0] + b[2:4]
    u = np.arange(len(h)) * dt
    assert np.max(np.abs(h - p(u - tim.t_high))) < 0.002 * p.A


# ---------------------------------------------------------------- lead-in

def test_lead_in_by_time():
    """The bits dropped: those sampled in the first 8 ns, at least the 2 reset bits plus
    one, at every rate the benches run."""
    want = {1000e6: 8, 500e6: 4, 250e6: 3, 200e6: 3, 100e6: 3, 50e6: 3}
    for rate, n in want.items():
        assert psd.lead_bits(1 / rate) == n == lead_in(rate)
    assert psd.lead_bits(1 / 1000.01e6) == 8 and psd.lead_bits(1 / 999.99e6) == 8


@pytest.mark.parametrize("rate", [1e9, 50e6])
def test_lead_in_dropped(tmp_path, rate):
    """A start-up burst (ten times the pulse, 3 GHz) on out up to 0.5 ns before the first
    analysed window opens (clk rising edge 9 at 1 Gpps, 4 at 50 Mpps): every figure is the
    same as without it. Teeth: the same burst 1 ns later, inside that window, moves
    psd_peak."""
    p = mono()
    vecs = transient(rate, bits("prbs5_a", rate), p)
    clean = psd.analyse_file(write(tmp_path, "clean.raw", vecs))
    t = vecs["time"]
    first = (lead_in(rate) + 1 + 0.5) / rate                    # r_k = (k + 1/2)*Tb
    line_db = []
    for name, end in (("burst.raw", first - 0.5e-9), ("inside.raw", first + 0.5e-9)):
        burst = (t < end) * 10 * p.A * np.sin(2 * np.pi * 3e9 * t)
        path = write(tmp_path, name, dict(vecs, **{"v(out)": vecs["v(out)"] + burst}))
        tt, out, clk, data, en = psd.signals(read_tran(path))
        line_db.append(psd.dbm(psd.lines(tt, out, psd.Timing(tt, clk, data, en))[2]))
        if name == "burst.raw":
            fig = psd.analyse_file(path)
            for k in FIG_NAMES:
                assert fig[k] == pytest.approx(clean[k], abs=1e-6), k
    assert fig["psd_peak"] == pytest.approx(analytic_peak(p, 1 / rate), abs=0.1)
    assert np.max(np.abs(line_db[1] - line_db[0])) > 0.1


# ---------------------------------------------------------------- errors

@pytest.mark.parametrize("case, what", [
    ("flat_clk", "no clock edges"),
    ("no_ones", "no 1 bits"),
    ("short", "need 16"),
    ("all_ones", "need 1 and 0 bits"),
    ("irregular", "not periodic"),
    ("no_pulse", "averaged pulse is zero"),
])
def test_psd_refuses(tmp_path, case, what):
    """What the tool cannot compute is an error naming the file, never a figure."""
    p, n = mono(), 72
    b = bits("prbs5_a")
    if case == "no_ones":
        b = [0] * n
    if case == "all_ones":
        b = [1] * n
    if case == "short":
        n = 20
    vecs = transient(1e9, b, p if case != "no_pulse" else Blip(5e-12, 0.0, 0.0), n_edges=n)
    if case == "flat_clk":
        vecs["v(clk)"] = np.zeros_like(vecs["time"])
    if case == "irregular":
        t = vecs["time"]
        vecs["v(clk)"] = np.where((t > 30e-9) & (t < 31.9e-9), 0.0, vecs["v(clk)"])
    path = write(tmp_path, case + ".raw", vecs)
    with pytest.raises(psd.PsdError, match=case + r"\.raw: .*" + what):
        psd.analyse_file(path)
    rc, out, err = run_cli("hatpulse.psd", path)
    assert rc != 0 and out == "" and what in err


@pytest.mark.parametrize("case, what", [
    ("few_windows", "17 windows for a pulse of 9 bit periods, need 20"),
    ("alternating", "singular regression"),
])
def test_regression_refuses(tmp_path, case, what):
    """An ill-posed pulse regression at 1 Gpps (a 9-bit pulse, 10 unknowns) is an error
    naming the file: 17 windows, enough for the lines but fewer than twice the unknowns,
    or 1010..., where the bit one period back is 1 - the bit."""
    b = bits("prbs5_a")[:27] if case == "few_windows" else [1, 0] * 36
    path = make_raw(tmp_path, case + ".raw", 1e9, b, mono())
    t, out, clk, data, en = psd.signals(read_tran(path))
    assert psd.lines(t, out, psd.Timing(t, clk, data, en))[4] >= psd.MIN_WINDOWS
    with pytest.raises(psd.PsdError, match=case + r"\.raw: .*" + what):
        psd.analyse_file(path)
    rc, out, err = run_cli("hatpulse.psd", path)
    assert rc != 0 and out == "" and what in err


def test_regression_needs_ones(tmp_path):
    """No 1 bit among the windows: the regression itself refuses, before any band."""
    path = make_raw(tmp_path, "zeros.raw", 1e9, [0] * 72, mono())
    t, out, clk, data, en = psd.signals(read_tran(path))
    with pytest.raises(psd.PsdError, match="need 1 and 0 bits for the pulse regression: 0 ones"):
        psd.isolated_pulse(t, out, psd.Timing(t, clk, data, en), 1e-9)


def test_names_options(tmp_path):
    """--out/--clk/--data/--en pick vectors; a named vector that is missing is an error;
    en read at the clk rising edge gates the expected ones (p_m counts d*e)."""
    p = mono()
    vecs = transient(1e9, bits("prbs5_a"), p)
    renamed = {"time": vecs["time"], "v(tx)": vecs["v(out)"], "v(ck)": vecs["v(clk)"],
               "v(d)": vecs["v(data)"]}
    path = write(tmp_path, "names.raw", renamed)
    rc, out, err = run_cli("hatpulse.psd", "--out", "tx", "--clk", "v(ck)", "--data", "d", path)
    assert rc == 0, err
    assert dict(parse(out))["psd_peak"] == pytest.approx(analytic_peak(p, 1e-9), abs=0.1)
    rc, out, err = run_cli("hatpulse.psd", "--out", "tx", "--clk", "ck", "--data", "d",
                           "--en", "en", path)
    assert rc != 0 and out == "" and "no vector 'en'" in err and "names.raw" in err
    rc, out, err = run_cli("hatpulse.psd", path)
    assert rc != 0 and "no vector 'v(out)'" in err
