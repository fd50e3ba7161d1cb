"""PSD tool: discrete-line PSD peak and -10 dB band of the Hatpulse output from one transient.

Timing. Threshold = midpoint of clk's min and max. Bit k is sampled at clk rising edge k
(data and en read there, x_k = d_k*e_k); its charge starts at clk rising edge k+1 and its
discharge (the emitted pulse) at the clk falling edge that follows. Tb = median spacing of
the rising edges; the first N_DROP bits are dropped.

Lines (OOK, eq. 1 of the LMPC paper at p = 0.5). Windows of one Tb open at each rising
edge that starts a bit's charge. Their periodic mean m(tau) = p_m * sum_j g(tau + j*Tb)
holds every pulse's tail, whatever the bit order (p_m: share of ones over the windows).
Its Fourier coefficients c_n give |G(n/Tb)| = Tb*|c_n|/p_m, and
    P_n = (2p^2/Tb^2 + 2p(1-p)*B/Tb) * |G(f_n)|^2 / R,   B = 1 MHz, R = 50 ohm,
    psd_peak = max_n 10*log10(P_n / 1 mW)  [dBm/MHz], n >= 1, f_n <= F_MAX.

Band. g_bar = mean of windows opening on a 1 - mean of windows opening on a 0, each window
from the charge's rising edge to BAND_TAIL after the discharge edge. G(f) by zero-padded
FFT; the band is the contiguous span around the maximum of |G|^2 within 10 dB of it.

CLI: python3 -m hatpulse.psd [--out N --clk N --data N --en N] A.raw [B.raw ...]
prints `name = value` lines per file, then spread_db over the files.
"""

import argparse
import sys

import numpy as np

from .raw import RawError, read_tran

R_LOAD = 50.0        # ohm, antenna port
B_REF = 1e6          # Hz, PSD reference bandwidth (dBm/MHz)
P_ONE = 0.5          # share of ones the line formula assumes
N_DROP = 8           # first bits dropped (reset, start-up)
MIN_WINDOWS = 16     # fewest usable windows accepted
F_MAX = 20e9         # lines and the resampling grid cover up to here
DT = 2e-12           # resampling step: Nyquist 250 GHz, far above F_MAX
DF_MAX = 10e6        # band grid spacing, at most
BAND_TAIL = 3e-9     # band windows run this long after the discharge edge
F_REJ = 2e9          # the rejection frequency
MIN_SWING = 0.1      # V, clk swing below this has no edges
EDGE_TOL = 0.1       # every rising-edge spacing within 10 % of Tb

NAMES = {"out": "v(out)", "clk": "v(clk)", "data": "v(data)", "en": "v(en)"}
FIGURES = ("rate_mpps", "psd_peak", "f_peak_ghz", "bw10_ghz", "f_lo_ghz", "f_hi_ghz",
           "rej_2g_db")


class PsdError(ValueError):
    """The transient cannot give the figure asked for."""


# ---------------------------------------------------------------- timing

def crossings(t, v, level):
    """Rising and falling crossing times of v through level, linear between points."""
    above = v >= level
    i = np.flatnonzero(above[1:] != above[:-1])           # crossing within [t_i, t_i+1]
    tc = t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
    up = above[i + 1]
    return tc[up], tc[~up]


class Timing:
    """Clock edges and expected bits of one transient.

    rise[k]: clk rising edge k (bit k sampled, bit k-1's charge starts);
    fall[k]: the first falling edge after rise[k] (before rise[k+1]), NaN if none;
    x[k]: expected pulse of bit k = data*en at rise[k]; tb, t_high: medians; t_end.
    """

    def __init__(self, t, clk, data, en=None):
        lo, hi = float(np.min(clk)), float(np.max(clk))
        if hi - lo < MIN_SWING:
            raise PsdError("clk swings %.3g V: no clock edges" % (hi - lo))
        level = 0.5 * (lo + hi)                            # midpoint of clk's swing
        rise, fall = crossings(t, clk, level)
        if len(rise) < 2:
            raise PsdError("%d clk rising edge(s): no clock" % len(rise))
        gaps = np.diff(rise)
        self.tb = float(np.median(gaps))                   # bit period
        if np.any(np.abs(gaps - self.tb) > EDGE_TOL * self.tb):
            raise PsdError("clk rising edges are not periodic (spacing %.4g to %.4g s)"
                           % (gaps.min(), gaps.max()))
        nxt = np.append(rise[1:], np.inf)
        j = np.searchsorted(fall, rise)                    # first falling edge after rise[k]
        f = np.append(fall, np.nan)[j]
        self.fall = np.where(f < nxt, f, np.nan)
        self.rise = rise
        high = self.fall - rise
        if not np.any(np.isfinite(high)):
            raise PsdError("no clk falling edge after a rising edge")
        self.t_high = float(np.nanmedian(high))            # charge window, Tb/4 by design
        d = np.interp(rise, t, data) > level               # data at clk rising edge k
        e = np.ones_like(d) if en is None else np.interp(rise, t, en) > level
        self.x = (d & e).astype(float)                     # expected pulse x_k
        self.t_end = float(t[-1])

    def charged(self, length):
        """Bits k >= N_DROP whose window [rise[k+1], rise[k+1] + length] lies in the data."""
        k = np.arange(N_DROP, len(self.rise) - 1)
        return k[self.rise[k + 1] + length <= self.t_end]


def windows_mean(t, v, starts, tau):
    """Mean over windows of v(start + tau), by linear interpolation onto tau."""
    acc = np.zeros_like(tau)
    for s in starts:
        acc += np.interp(s + tau, t, v)
    return acc / len(starts)


# ---------------------------------------------------------------- lines

def line_power(g_abs, tb, p=P_ONE):
    """OOK line power P_n (W) for pulse spectrum |G(f_n)| (V*s) at period tb."""
    return (2 * p**2 / tb**2 + 2 * p * (1 - p) * B_REF / tb) * g_abs**2 / R_LOAD


def dbm(p_watt):
    """Power in dBm (dBm/MHz for a line's power in W per B_REF)."""
    return 10 * np.log10(p_watt / 1e-3)


def line_grid(tb):
    """Uniform periodic grid of one Tb, fine enough for F_MAX: (tau, n_max)."""
    n = int(np.ceil(tb / DT - 1e-6))                       # rounding-safe ceil
    return np.arange(n) * (tb / n), int(np.floor(F_MAX * tb + 1e-9))


def lines(t, out, tim):
    """Lines at f_n = n/Tb, n = 1..n_max: returns (f_n, |G(f_n)|, P_n in W, p_m, windows)."""
    k = tim.charged(tim.tb)
    if len(k) < MIN_WINDOWS:
        raise PsdError("%d full windows after the first %d bits, need %d"
                       % (len(k), N_DROP, MIN_WINDOWS))
    p_m = float(np.mean(tim.x[k]))                         # share of ones over the windows
    if p_m == 0:
        raise PsdError("no 1 bits in the %d windows used" % len(k))
    tau, n_max = line_grid(tim.tb)
    m = windows_mean(t, out, tim.rise[k + 1], tau)         # periodic mean, holds all tails
    c = np.fft.fft(m) / len(tau)                           # Fourier series coefficients c_n
    n = np.arange(1, n_max + 1)
    g_abs = tim.tb * np.abs(c[n]) / p_m                    # |G(n/Tb)| = Tb*|c_n|/p_m
    return n / tim.tb, g_abs, line_power(g_abs, tim.tb), p_m, len(k)


# ---------------------------------------------------------------- band

def mean_pulse(t, out, tim):
    """g_bar = mean window after a 1 - mean window after a 0, from the charge's rising edge
    to BAND_TAIL past the discharge edge; returns (g_bar, dt)."""
    length = tim.t_high + BAND_TAIL
    k = tim.charged(length)
    one, zero = k[tim.x[k] == 1], k[tim.x[k] == 0]
    if len(one) == 0 or len(zero) == 0:
        raise PsdError("band windows need 1 and 0 bits: %d ones, %d zeros"
                       % (len(one), len(zero)))
    tau = np.arange(int(np.ceil(length / DT)) + 1) * DT
    g = windows_mean(t, out, tim.rise[one + 1], tau) - windows_mean(t, out, tim.rise[zero + 1], tau)
    return g, DT


def spectrum(g, dt, df_max=DF_MAX):
    """Zero-padded transform of pulse g (step dt): (f, G(f)) with spacing <= df_max."""
    nfft = 1 << int(np.ceil(np.log2(max(len(g), np.ceil(1.0 / (dt * df_max))))))
    return np.fft.rfftfreq(nfft, dt), dt * np.fft.rfft(g, nfft)


def band(g, dt):
    """-10 dB band of pulse g (step dt): dict of f_peak, f_lo, f_hi, bw10 (Hz), rej_2g_db."""
    f, G = spectrum(g, dt)
    s = np.abs(G)**2
    ipk = int(np.argmax(s))
    if not s[ipk] > 0:
        raise PsdError("averaged pulse is zero: no band")
    lev = 10 * np.log10(np.maximum(s, s[ipk] * 1e-30))     # dB, floored at -300 dB
    target = lev[ipk] - 10
    below = np.flatnonzero(lev < target)
    up = below[below > ipk]
    if len(up) == 0:
        raise PsdError("upper -10 dB edge above %.0f GHz" % (f[-1] / 1e9))
    j = up[0]                                              # first point under, above the peak
    f_hi = f[j - 1] + (lev[j - 1] - target) / (lev[j - 1] - lev[j]) * (f[j] - f[j - 1])
    dn = below[below < ipk]
    if len(dn) == 0:
        f_lo = 0.0                                         # the span reaches DC
    else:
        i = dn[-1]                                         # last point under, below the peak
        f_lo = f[i + 1] - (lev[i + 1] - target) / (lev[i + 1] - lev[i]) * (f[i + 1] - f[i])
    s_rej = np.interp(F_REJ, f, s)
    return {"f_peak": float(f[ipk]), "f_lo": float(f_lo), "f_hi": float(f_hi),
            "bw10": float(f_hi - f_lo), "rej_2g_db": float(10 * np.log10(s[ipk] / s_rej))}


# ---------------------------------------------------------------- one transient

def signals(plot, names=None):
    """(t, out, clk, data, en or None) from a transient plot; en only if present or named."""
    nm = dict(NAMES)
    nm.update({k: v for k, v in (names or {}).items() if v})
    en_named = bool(names and names.get("en"))
    t = plot["time"]
    en = plot[nm["en"]] if (en_named or nm["en"] in plot) else None
    return t, plot[nm["out"]], plot[nm["clk"]], plot[nm["data"]], en


def analyse(plot, names=None):
    """All figures of one transient plot, as a dict (see FIGURES); raises PsdError."""
    t, out, clk, data, en = signals(plot, names)
    tim = Timing(t, clk, data, en)
    f_n, g_n, p_n, p_m, nwin = lines(t, out, tim)
    b = band(*mean_pulse(t, out, tim))
    fig = {"rate_mpps": 1e-6 / tim.tb,
           "psd_peak": float(dbm(np.max(p_n))),
           "f_peak_ghz": b["f_peak"] / 1e9, "bw10_ghz": b["bw10"] / 1e9,
           "f_lo_ghz": b["f_lo"] / 1e9, "f_hi_ghz": b["f_hi"] / 1e9,
           "rej_2g_db": b["rej_2g_db"]}
    bad = [k for k, v in fig.items() if not np.isfinite(v)]
    if bad:
        raise PsdError("non-finite figure(s): %s" % ", ".join(bad))
    return fig


def analyse_file(path, names=None):
    """analyse() of the one transient plot in the raw file at path; errors name the file."""
    plot = read_tran(path)
    try:
        return analyse(plot, names)
    except PsdError as exc:
        raise PsdError("%s: %s" % (path, exc)) from None


# ---------------------------------------------------------------- CLI

def arg_parser(prog, what):
    ap = argparse.ArgumentParser(prog=prog, description=what)
    for k, v in NAMES.items():
        opt = ", read only if present" if k == "en" else ""
        ap.add_argument("--" + k, default=None, help="vector name of the %s pin (default %s%s)"
                        % (k, v, opt))
    ap.add_argument("raw", nargs="+", help="ngspice raw file(s), one transient each")
    return ap


def main(argv=None):
    ap = arg_parser("hatpulse.psd", "PSD peak and -10 dB band from ngspice transients")
    a = ap.parse_args(argv)
    names = {k: getattr(a, k) for k in NAMES}
    try:
        figs = [analyse_file(p, names) for p in a.raw]     # all computed before any is printed
    except (RawError, PsdError) as exc:
        print("hatpulse.psd: error: %s" % exc, file=sys.stderr)
        return 1
    for fig in figs:
        for k in FIGURES:
            print("%s = %.4f" % (k, fig[k]))
    if len(figs) >= 2:
        peaks = [fig["psd_peak"] for fig in figs]
        print("spread_db = %.4f" % (max(peaks) - min(peaks)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
