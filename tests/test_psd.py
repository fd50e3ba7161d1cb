"""hatpulse.psd on synthetic transients with closed-form answers (see conftest.py).

Unless stated, a transient has 72 clk rising edges, so the lines use bits 8..69: 62 windows,
two whole periods of the 31-bit pattern (16 ones).
"""

import numpy as np
import pytest
from scipy.optimize import brentq

from conftest import (ORDERS, Blip, Gabor, Monocycle, R, Ringing, analytic_band,
                      analytic_lines, analytic_peak, damage, make_raw, parse,
                      repeat, run_cli, transient, write_raw)
from hatpulse import psd
from hatpulse.raw import RawError, read_tran

FIG_NAMES = ["rate_mpps", "psd_peak", "f_peak_ghz", "bw10_ghz", "f_lo_ghz", "f_hi_ghz",
             "rej_2g_db"]


def bits(order, n=72):
    return repeat(ORDERS[order], n)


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
    fig = psd.analyse_file(make_raw(tmp_path, "m.raw", rate, bits("prbs5_a"), p))
    assert fig["rate_mpps"] == pytest.approx(rate / 1e6, rel=1e-6)
    assert fig["psd_peak"] == pytest.approx(analytic_peak(p, 1 / rate), abs=0.1)


def test_lines_all_match(tmp_path):
    """Every line up to 20 GHz, not only the peak, within 0.1 dB where it is within 30 dB
    of the peak (at 200 Mpps: 100 lines)."""
    p, rate = mono(), 200e6
    path = make_raw(tmp_path, "m.raw", rate, bits("prbs5_a"), p)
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
    a = make_raw(tmp_path, "a.raw", 100e6, bits("prbs5_a"), p)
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
    """The method F4 rejected: lines from the mean of the windows opening on a 1 only."""
    t, out, clk, data, en = psd.signals(read_tran(path))
    tim = psd.Timing(t, clk, data, en)
    k = tim.charged(tim.tb)
    k = k[tim.x[k] == 1]
    tau, n_max = psd.line_grid(tim.tb)
    c = np.fft.fft(psd.windows_mean(t, out, tim.rise[k + 1], tau)) / len(tau)
    return float(psd.dbm(np.max(psd.line_power(tim.tb * np.abs(c[1:n_max + 1]), tim.tb))))


@pytest.mark.parametrize("order", ["prbs5_a", "prbs5_b", "block"])
def test_tail_longer_than_tb(tmp_path, order):
    """F4: a damped 5 GHz ring (tau 0.5 ns) starting at the discharge, 0.25 ns into a 1 ns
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
    fa = make_raw(tmp_path, "lowfirst.raw", rate, bits("prbs5_a"), pa)
    fb = make_raw(tmp_path, "highfirst.raw", rate, bits("prbs5_b"), pb)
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


@pytest.mark.parametrize("order", ["prbs5_a", "alternating"])
def test_band_monocycle(tmp_path, order):
    """Band of a 5.5 GHz monocycle at 100 Mpps, with a clock-feedthrough blip after every
    clk rising edge whatever the data, in a PRBS5 order and in 1010... (where a window
    opened one bit off holds no pulse): f_lo, f_hi within 50 MHz of the analytic -10 dB
    points f_pk*u (u^2*exp(1-u^2) = 0.1), rej_2g_db within 0.1 dB of 10*log10(1/(u2^2
    exp(1-u2^2))), u2 = 2 GHz/f_pk. Teeth: a pulse twice as long moves the edges by more
    than 50 MHz, and adding the 0-window mean instead of subtracting it (a swapped sign)
    keeps twice the blip and misses by more than 50 MHz."""
    p, rate, f_pk = mono(), 100e6, 5.5e9
    blip = Blip(20e-12, 0.3 * p.A, 40e-12)
    b = bits(order) if order in ORDERS else [1, 0] * 36
    path = make_raw(tmp_path, "band.raw", rate, b, p, common=blip)
    fig = psd.analyse_file(path)
    u_lo, u_hi = u_edges()
    f_lo, f_hi = f_pk * u_lo / 1e9, f_pk * u_hi / 1e9
    assert fig["f_lo_ghz"] == pytest.approx(f_lo, abs=0.05)
    assert fig["f_hi_ghz"] == pytest.approx(f_hi, abs=0.05)
    assert fig["bw10_ghz"] == pytest.approx(f_hi - f_lo, abs=0.1)
    assert fig["f_peak_ghz"] == pytest.approx(f_pk / 1e9, abs=0.05)
    u2 = 2e9 / f_pk
    assert fig["rej_2g_db"] == pytest.approx(-10 * np.log10(u2**2 * np.exp(1 - u2**2)), abs=0.1)
    # the closed form agrees with a numeric search on G(f)
    ab = analytic_band(p)
    assert ab["f_lo"] / 1e9 == pytest.approx(f_lo, abs=0.002)
    assert ab["f_hi"] / 1e9 == pytest.approx(f_hi, abs=0.002)
    # teeth: factor 2 in time scale
    assert abs(f_lo / 2 - f_lo) > 0.05 and abs(f_hi / 2 - f_hi) > 0.05
    # teeth: the sign of the 0-window mean
    t, out, clk, data, en = psd.signals(read_tran(path))
    tim = psd.Timing(t, clk, data, en)
    k = tim.charged(tim.t_high + psd.BAND_TAIL)
    tau = np.arange(int(np.ceil((tim.t_high + psd.BAND_TAIL) / psd.DT)) + 1) * psd.DT
    m1 = psd.windows_mean(t, out, tim.rise[k[tim.x[k] == 1] + 1], tau)
    m0 = psd.windows_mean(t, out, tim.rise[k[tim.x[k] == 0] + 1], tau)
    good, wrong = psd.band(m1 - m0, psd.DT), psd.band(m1 + m0, psd.DT)
    assert good["f_lo"] / 1e9 == pytest.approx(fig["f_lo_ghz"], abs=1e-9)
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


@pytest.mark.xfail(strict=True, reason=(
    "F4 band method at 1 Gpps: band windows (Tb/4 + 3 ns = 3.25 Tb) hold the next bits' "
    "pulses; mean(after 1) - mean(after 0) keeps them weighted by the pattern's conditional "
    "share of ones (1/2 vs 8/15 for PRBS5), a ripple that moves the edges of this "
    "monocycle by 60-260 MHz; with PRBS7 the shift is 20-60 MHz."))
def test_band_monocycle_1gpps_prbs5(tmp_path):
    """The same band check as test_band_monocycle at 1 Gpps with PRBS5."""
    p = mono()
    fig = psd.analyse_file(make_raw(tmp_path, "b1g.raw", 1e9, bits("prbs5_a"), p))
    u_lo, u_hi = u_edges()
    assert fig["f_lo_ghz"] == pytest.approx(5.5 * u_lo, abs=0.05)
    assert fig["f_hi_ghz"] == pytest.approx(5.5 * u_hi, abs=0.05)


# ---------------------------------------------------------------- 7. delayed pulse

def test_band_delayed_pulse_50mpps(tmp_path):
    """50 Mpps, clk high 5 ns: the pulse (6 GHz Gabor, s = 100 ps) comes at the discharge,
    5 ns after the charge's rising edge, and a 1 % unipolar blip (the gate feedthrough) at
    the rising edge, on 1 bits only. The band (window Tb/4 + 3 ns = 8 ns) is that of the
    delayed pulse within 50 MHz; a fixed 3 ns window would hold only the blip, whose band
    starts at DC (checked on the tool's own averaged pulse)."""
    rate = 50e6
    tb = 1 / rate
    pulse = Gabor(6e9, 100e-12, 0.1, 0.7e-9)
    blip = Blip(30e-12, 0.001, -tb / 4 + 50e-12)            # at the charge's rising edge
    path = make_raw(tmp_path, "d.raw", rate, bits("prbs5_a"), pulse + blip)
    fig = psd.analyse_file(path)
    want = analytic_band(pulse)
    both = analytic_band(pulse + blip)
    assert abs(both["f_lo"] - want["f_lo"]) < 20e6 and abs(both["f_hi"] - want["f_hi"]) < 20e6
    assert fig["f_lo_ghz"] == pytest.approx(want["f_lo"] / 1e9, abs=0.05)
    assert fig["f_hi_ghz"] == pytest.approx(want["f_hi"] / 1e9, abs=0.05)
    assert fig["f_peak_ghz"] == pytest.approx(6.0, abs=0.05)
    t, out, clk, data, en = psd.signals(read_tran(path))
    tim = psd.Timing(t, clk, data, en)
    assert tim.t_high == pytest.approx(5e-9, rel=1e-3)
    g, dt = psd.mean_pulse(t, out, tim)
    assert len(g) * dt == pytest.approx(8e-9, rel=1e-3)
    first3 = psd.band(g[:int(3e-9 / dt)], dt)
    assert first3["f_lo"] == 0.0 and abs(first3["f_peak"] - 6e9) > 3e9


# ---------------------------------------------------------------- start-up

def test_first_8_bits_dropped(tmp_path):
    """A start-up burst (ten times the pulse, 3 GHz) on out during reset, before the window
    of bit 8 opens at clk rising edge 9: every figure is the same as without it."""
    rate, p = 1e9, mono()
    vecs = transient(rate, bits("prbs5_a"), p)
    clean = psd.analyse_file(write(tmp_path, "clean.raw", vecs))
    t = vecs["time"]
    burst = (t < 9.0e-9) * 10 * p.A * np.sin(2 * np.pi * 3e9 * t)     # r_9 = 9.5 ns
    vecs["v(out)"] = vecs["v(out)"] + burst
    fig = psd.analyse_file(write(tmp_path, "burst.raw", vecs))
    for k in FIG_NAMES:
        assert fig[k] == pytest.approx(clean[k], abs=1e-6), k
    assert fig["psd_peak"] == pytest.approx(analytic_peak(p, 1 / rate), abs=0.1)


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
