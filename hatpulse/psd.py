"""PSD tool: line PSD peak and -10 dB band of the Hatpulse output from one ngspice transient."""

import argparse
import sys

import numpy as np

from .raw import RawError, read_tran

R_LOAD = 50.0        # ohm, antenna port
B_REF = 1e6          # Hz, PSD reference bandwidth (dBm/MHz)
P_ONE = 0.5          # share of ones the line formula assumes
N_RESET = 2          # first bits, sampled while rst_n is low: they emit nothing
LEAD_TIME = 8e-9     # s, bits sampled this early are dropped (reset, settling, tails)
MIN_WINDOWS = 16     # fewest usable windows accepted
PULSE_SPAN = 8e-9    # s, the isolated pulse reaches at least this far past the discharge edge
LINE_TOL_DB = 0.5    # isolated pulse against the lines, within the band
COND_MAX = 1e6       # worst condition number of the regression's design
F_MAX = 20e9         # lines and the resampling grid cover up to here
DT = 2e-12           # resampling step: Nyquist 250 GHz, far above F_MAX
DF_MAX = 10e6        # band grid spacing, at most
F_REJ = 2e9          # the rejection frequency
MIN_SWING = 0.1      # V, clk swing below this has no edges
EDGE_TOL = 0.1       # every rising-edge spacing within 10 % of Tb

NAMES = {"out": "v(out)", "clk": "v(clk)", "data": "v(data)", "en": "v(en)"}
FIGURES = ("rate_mpps", "psd_peak", "f_peak_ghz", "bw10_ghz", "f_lo_ghz", "f_hi_ghz",
           "rej_2g_db")


class PsdError(ValueError):
    """The transient cannot give the figure asked for."""


# ---------------------------------------------------------------- timing

def lead_bits(tb):
    """Bits dropped at the start of a transient of bit period tb.

    The stimulus generator writes the same number of lead-in bits (the last bits of the
    pattern's period), so that the windows left are whole periods.
    """
    return max(N_RESET + 1, int(np.ceil(LEAD_TIME / tb - 1e-3)))    # rounding-safe ceil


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
    x[k]: expected pulse of bit k = data*en at rise[k], 0 for the reset bits;
    tb, t_high: medians; n_lead: bits dropped; t_end.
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
        self.x[:N_RESET] = 0.0                             # the flop is held at 0 in reset
        self.n_lead = lead_bits(self.tb)
        self.t_end = float(t[-1])

    def charged(self, length):
        """Bits k >= n_lead whose window [rise[k+1], rise[k+1] + length] lies in the data."""
        k = np.arange(self.n_lead, len(self.rise) - 1)
        return k[self.rise[k + 1] + length <= self.t_end]


def windows_mean(t, v, starts, tau):
    """Mean over windows of v(start + tau), by linear interpolation onto tau."""
    acc = np.zeros_like(tau)
    for s in starts:
        acc += np.interp(s + tau, t, v)
    return acc / len(starts)


# ---------------------------------------------------------------- lines

def line_power(g_abs, tb, p=P_ONE):
    """OOK line power P_n (W) for pulse spectrum |G(f_n)| (V*s) at period tb, eq. 1 of the
    limited monocycle precharge paper: P_n = (2p^2/Tb^2 + 2p(1-p)*B/Tb)*|G(f_n)|^2/R."""
    return (2 * p**2 / tb**2 + 2 * p * (1 - p) * B_REF / tb) * g_abs**2 / R_LOAD


def dbm(p_watt):
    """Power in dBm (dBm/MHz for a line's power in W per B_REF)."""
    return 10 * np.log10(p_watt / 1e-3)


def line_grid(tb):
    """Uniform periodic grid of one Tb, fine enough for F_MAX: (tau, n_max)."""
    n = int(np.ceil(tb / DT - 1e-6))                       # rounding-safe ceil
    return np.arange(n) * (tb / n), int(np.floor(F_MAX * tb + 1e-9))


def lines(t, out, tim):
    """Lines at f_n = n/Tb, n = 1..n_max: returns (f_n, |G(f_n)|, P_n in W, p_m, windows).

    Windows of one Tb open at each clk rising edge that starts a bit's charge. Their periodic
    mean m(tau) = p_m*sum_j g(tau + j*Tb) holds every pulse's tail whatever the bit order,
    so |G(n/Tb)| = Tb*|c_n|/p_m from its Fourier coefficients c_n (p_m: share of ones).
    """
    k = tim.charged(tim.tb)
    if len(k) < MIN_WINDOWS:
        raise PsdError("%d full windows after the first %d bits, need %d"
                       % (len(k), tim.n_lead, MIN_WINDOWS))
    p_m = float(np.mean(tim.x[k]))
    if p_m == 0:
        raise PsdError("no 1 bits in the %d windows used" % len(k))
    tau, n_max = line_grid(tim.tb)
    m = windows_mean(t, out, tim.rise[k + 1], tau)
    c = np.fft.fft(m) / len(tau)
    n = np.arange(1, n_max + 1)
    g_abs = tim.tb * np.abs(c[n]) / p_m
    return n / tim.tb, g_abs, line_power(g_abs, tim.tb), p_m, len(k)


# ---------------------------------------------------------------- isolated pulse

def isolated_pulse(t, out, tim, span):
    """Pulse of one 1 bit by least squares on the known bits: (h, p, dt).

    h starts at the clk rising edge that opens the bit's charge and is at least `span`
    long, in whole bit periods; p is the part of every window that does not follow the
    data. With h cut into Tb-long pieces h_j, the window of bit m holds
        y_m(tau) = sum_j x_(m-j)*h_j(tau) + p(tau),
    one regression whose design is the same for every tau.
    """
    k = tim.charged(tim.tb)
    nseg = int(np.ceil(span / tim.tb - 1e-6))
    need = max(MIN_WINDOWS, 2 * (nseg + 1))
    if len(k) < need:
        raise PsdError("%d windows for a pulse of %d bit periods, need %d"
                       % (len(k), nseg, need))
    ones = int(np.sum(tim.x[k]))
    if ones == 0 or ones == len(k):
        raise PsdError("need 1 and 0 bits for the pulse regression: %d ones, %d zeros"
                       % (ones, len(k) - ones))

    # design: bits m, m-1, ... and a constant
    lag = k[:, None] - np.arange(nseg)[None, :]
    bits = np.where(lag >= 0, tim.x[np.maximum(lag, 0)], 0.0)
    design = np.column_stack((bits, np.ones(len(k))))
    sv = np.linalg.svd(design, compute_uv=False)
    with np.errstate(divide="ignore"):
        cond = sv[0] / sv[-1]
    if not cond <= COND_MAX:
        raise PsdError("singular regression: this bit pattern cannot tell a pulse of %d bit "
                       "periods from the part that does not follow the data (condition "
                       "number %.3g)" % (nseg, cond))

    tau, _ = line_grid(tim.tb)
    y = np.array([np.interp(s + tau, t, out) for s in tim.rise[k + 1]])
    coef = np.linalg.lstsq(design, y, rcond=None)[0]
    return coef[:nseg].ravel(), coef[nseg], float(tau[1] - tau[0])


def line_check(h, dt, tb, f_n, g_n, f_lo, f_hi):
    """Worst difference (dB) of |H(f_n)| against the lines |G(f_n)| within [f_lo, f_hi].

    A pulse longer than h, or output that does not follow the bits, puts into the lines
    what h lacks; past LINE_TOL_DB this is an error, not a band.
    """
    n = int(round(tb / dt))
    fold = h.reshape(-1, n).sum(axis=0)                    # H(n/Tb) is that of the folded h
    h_abs = dt * np.abs(np.fft.fft(fold))[1:len(f_n) + 1]
    inside = (f_n >= f_lo) & (f_n <= f_hi)
    if not np.any(inside):
        raise PsdError("no line within the -10 dB band (%.3f to %.3f GHz) to check the "
                       "pulse against" % (f_lo / 1e9, f_hi / 1e9))
    with np.errstate(divide="ignore", invalid="ignore"):
        dev = 20 * np.log10(h_abs[inside] / g_n[inside])
    dev = np.where(np.isfinite(dev), dev, np.inf)
    i = int(np.argmax(np.abs(dev)))
    if not abs(dev[i]) <= LINE_TOL_DB:
        raise PsdError("the isolated pulse misses the line at %.3f GHz by %+.2f dB (limit "
                       "%.1f dB): a pulse longer than the %.1f ns regressed, or output that "
                       "does not follow the bits" % (f_n[inside][i] / 1e9, dev[i],
                                                      LINE_TOL_DB, len(h) * dt * 1e9))
    return float(dev[i])


# ---------------------------------------------------------------- band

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
    """All figures of one transient plot, as a dict (FIGURES and line_dev_db); raises PsdError."""
    t, out, clk, data, en = signals(plot, names)
    tim = Timing(t, clk, data, en)
    f_n, g_n, p_n, p_m, nwin = lines(t, out, tim)
    h, _, dt = isolated_pulse(t, out, tim, tim.t_high + PULSE_SPAN)
    b = band(h, dt)
    dev = line_check(h, dt, tim.tb, f_n, g_n, b["f_lo"], b["f_hi"])
    fig = {"rate_mpps": 1e-6 / tim.tb,
           "psd_peak": float(dbm(np.max(p_n))),
           "f_peak_ghz": b["f_peak"] / 1e9, "bw10_ghz": b["bw10"] / 1e9,
           "f_lo_ghz": b["f_lo"] / 1e9, "f_hi_ghz": b["f_hi"] / 1e9,
           "rej_2g_db": b["rej_2g_db"], "line_dev_db": dev}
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
