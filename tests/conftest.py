"""Test helpers: pulses with closed-form spectra, synthetic macro-pin transients, and an
ngspice-format raw writer (binary and ascii), so the tools run on files with known answers.

A transient has the macro's pins as the PSD tool reads them: clk (1.2 V, 20 ps edges, high
for Tb/4), data and en (changing at clk falling edges), and out = the sum of one pulse per
expected 1 bit after the two reset bits, placed at the discharge: the clk falling edge one
cycle after the bit is sampled. The time grid is non-uniform like ngspice's: fine on edges
and pulses, coarse elsewhere.
"""

import os
import subprocess
import sys

import numpy as np

VDD = 1.2
EDGE = 20e-12          # clk / data edge, 0-100 %
R = 50.0
MAIN = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")


# ---------------------------------------------------------------- pulses, closed forms

class Pulse:
    """g(u), u = time after the reference edge; G(f) its Fourier transform (V*s)."""
    support = (0.0, 0.0)

    def __add__(self, other):
        return Sum(self, other)

    def __mul__(self, k):
        return Scaled(self, k)


class Sum(Pulse):
    def __init__(self, a, b):
        self.a, self.b = a, b
        self.support = (min(a.support[0], b.support[0]), max(a.support[1], b.support[1]))

    def __call__(self, u):
        return self.a(u) + self.b(u)

    def G(self, f):
        return self.a.G(f) + self.b.G(f)


class Scaled(Pulse):
    def __init__(self, a, k):
        self.a, self.k = a, k
        self.support = a.support

    def __call__(self, u):
        return self.k * self.a(u)

    def G(self, f):
        return self.k * self.a.G(f)


class Monocycle(Pulse):
    """Gaussian monocycle g = A*(v/s)*exp(-v^2/2s^2), v = u - d, of energy E into 50 ohm.

    E = (A^2/R) * integral (v/s)^2 exp(-v^2/s^2) dv = A^2*s*sqrt(pi)/(2R).
    FT{exp(-v^2/2s^2)} = s*sqrt(2pi)*exp(-2pi^2 s^2 f^2); FT{v*h(v)} = (j/2pi) dH/df, so
    G(f) = -j*A*2pi*s^2*sqrt(2pi)*f*exp(-2pi^2 s^2 f^2)*exp(-j2pi f d);
    |G|^2 peaks at f_pk = 1/(2pi s) and |G|^2/|G(f_pk)|^2 = (f/f_pk)^2*exp(1 - (f/f_pk)^2).
    """

    def __init__(self, f_pk, energy, delay):
        self.s = 1.0 / (2 * np.pi * f_pk)
        self.f_pk, self.d = f_pk, delay
        self.A = np.sqrt(2 * R * energy / (self.s * np.sqrt(np.pi)))
        self.support = (delay - 9 * self.s, delay + 9 * self.s)

    def __call__(self, u):
        v = u - self.d
        return self.A * (v / self.s) * np.exp(-v**2 / (2 * self.s**2))

    def G(self, f):
        s = self.s
        return (-1j * self.A * 2 * np.pi * s**2 * np.sqrt(2 * np.pi) * f
                * np.exp(-2 * np.pi**2 * s**2 * f**2) * np.exp(-2j * np.pi * f * self.d))


class Ringing(Pulse):
    """Damped sine g = A*exp(-v/tau)*sin(2pi f0 v) for v = u - d >= 0 (cut at 14 tau):
    G(f) = A*w0/((1/tau + jw)^2 + w0^2)*exp(-jw d), w = 2pi f, w0 = 2pi f0."""

    def __init__(self, f0, tau, amp, delay):
        self.f0, self.tau, self.A, self.d = f0, tau, amp, delay
        self.support = (delay, delay + 14 * tau)

    def __call__(self, u):
        v = u - self.d
        on = (v >= 0) & (v <= 14 * self.tau)
        return np.where(on, self.A * np.exp(-np.clip(v, 0, None) / self.tau)
                        * np.sin(2 * np.pi * self.f0 * v), 0.0)

    def G(self, f):
        w, w0 = 2 * np.pi * f, 2 * np.pi * self.f0
        return self.A * w0 / ((1 / self.tau + 1j * w)**2 + w0**2) * np.exp(-1j * w * self.d)


class Gabor(Pulse):
    """Gaussian-windowed cosine g = A*exp(-v^2/2s^2)*cos(2pi f0 v), v = u - d:
    G(f) = A*s*sqrt(2pi)/2*[exp(-2pi^2 s^2 (f-f0)^2) + exp(-2pi^2 s^2 (f+f0)^2)]*exp(-j2pi f d)."""

    def __init__(self, f0, s, amp, delay):
        self.f0, self.s, self.A, self.d = f0, s, amp, delay
        self.support = (delay - 7 * s, delay + 7 * s)

    def __call__(self, u):
        v = u - self.d
        return self.A * np.exp(-v**2 / (2 * self.s**2)) * np.cos(2 * np.pi * self.f0 * v)

    def G(self, f):
        s, k = self.s, 2 * np.pi**2 * self.s**2
        return (self.A * s * np.sqrt(2 * np.pi) / 2
                * (np.exp(-k * (f - self.f0)**2) + np.exp(-k * (f + self.f0)**2))
                * np.exp(-2j * np.pi * f * self.d))


class Blip(Pulse):
    """Unipolar Gaussian g = A*exp(-v^2/2s^2), v = u - d:
    G(f) = A*s*sqrt(2pi)*exp(-2pi^2 s^2 f^2)*exp(-j2pi f d)."""

    def __init__(self, s, amp, delay):
        self.s, self.A, self.d = s, amp, delay
        self.support = (delay - 8 * s, delay + 8 * s)

    def __call__(self, u):
        return self.A * np.exp(-(u - self.d)**2 / (2 * self.s**2))

    def G(self, f):
        return (self.A * self.s * np.sqrt(2 * np.pi) * np.exp(-2 * np.pi**2 * self.s**2 * f**2)
                * np.exp(-2j * np.pi * f * self.d))


# ---------------------------------------------------------------- analytic answers

def analytic_lines(pulse, tb, f_max=20e9):
    """OOK lines at p = 0.5, written out here, not taken from the tool:
    P_n = (2p^2/Tb^2 + 2p(1-p)*1 MHz/Tb)*|G(n/Tb)|^2/50 ohm, in dBm/MHz; returns (f_n, dBm)."""
    p = 0.5
    f = np.arange(1, int(np.floor(f_max * tb + 1e-9)) + 1) / tb
    pw = (2 * p**2 / tb**2 + 2 * p * (1 - p) * 1e6 / tb) * np.abs(pulse.G(f))**2 / R
    return f, 10 * np.log10(pw / 1e-3)


def analytic_peak(pulse, tb):
    return float(np.max(analytic_lines(pulse, tb)[1]))


def analytic_band(pulse, f_top=60e9, df=1e6):
    """-10 dB span around the maximum of |G|^2 on a 1 MHz grid from the closed form."""
    f = np.arange(0, f_top, df)
    s = np.abs(pulse.G(f))**2
    i = int(np.argmax(s))
    ok = s >= 0.1 * s[i]
    lo = i
    while lo > 0 and ok[lo - 1]:
        lo -= 1
    hi = i
    while ok[hi + 1]:
        hi += 1
    return {"f_peak": f[i], "f_lo": f[lo], "f_hi": f[hi],
            "rej_2g_db": 10 * np.log10(s[i] / np.abs(pulse.G(np.array([2e9])))[0]**2)}


def amplitude_for(pulse, tb, dbm):
    """Scale factor that puts pulse's analytic line peak at `dbm` dBm/MHz."""
    return 10 ** ((dbm - analytic_peak(pulse, tb)) / 20)


# ---------------------------------------------------------------- bit patterns

def prbs5(taps=(5, 3)):
    """One period (31 bits) of the maximal-length sequence x^5 + x^taps[1] + 1, seed 1."""
    state = [1, 0, 0, 0, 0]
    out = []
    for _ in range(31):
        out.append(state[-1])
        fb = state[taps[0] - 1] ^ state[taps[1] - 1]
        state = [fb] + state[:-1]
    assert sum(out) == 16
    return out


ORDERS = {
    "prbs5_a": prbs5((5, 3)),
    "prbs5_b": prbs5((5, 2)),
    "block": [1] * 16 + [0] * 15,          # the same 16 ones of 31, all first
}


def repeat(period, n):
    return [period[k % len(period)] for k in range(n)]


def lead_in(rate):
    """Bits dropped at the start, written out here, not taken from the tool: those sampled
    in the first 8 ns, but at least the 2 reset bits plus one."""
    return max(3, int(np.ceil(8e-9 * rate - 1e-3)))


def pattern(period, rate, periods=2):
    """Bits as the stimulus generator lays them out: the lead-in of `rate` (the period's
    last bits), whole periods, then 2 zeros. The analysed bits are lead_in(rate) ..
    lead_in(rate) + periods*len(period) - 1."""
    nl = lead_in(rate)
    return list(period[-nl:]) + list(period) * periods + [0, 0]


# ---------------------------------------------------------------- transients

N_RESET = 2     # bits sampled while the flop is held in reset: no pulse


def transient(rate, bits, pulse, en=None, at="fall", common=None, extra=(), missing=(),
              scale=None, n_edges=None, fine=2e-12, rng=None):
    """Macro-pin waveforms as a dict name -> array (time first).

    bits[k] is sampled at clk rising edge k (r_k = T0 + k*Tb, edge midpoints), k = 0 ..
    n_edges - 1 (default: every bit given); for each k >= N_RESET with bits[k]*en[k] = 1
    (or k in `extra`, and not in `missing`), pulse(t - t_ref) is added with t_ref = the
    clk falling edge of cycle k+1 (at="fall", the discharge) or rising edge k+1 (at="rise",
    the charge start). `common` is added after every clk rising edge whatever the data;
    scale = {k: factor} scales bit k's pulse. rng (0 or 1), when given, is held on v(rng).
    The file ends 0.9*Tb after the last rising edge.
    """
    tb = 1.0 / rate
    th = tb / 4
    t0 = tb / 2
    n = len(bits) if n_edges is None else n_edges
    bits = np.asarray(bits[:n], dtype=float)
    en = np.ones(n) if en is None else np.asarray(en[:n], dtype=float)
    r = t0 + tb * np.arange(n + 1)               # rising edge midpoints (r[n] is past the end)
    fa = r + th                                  # falling edge midpoints
    t_end = r[n - 1] + 0.9 * tb
    x = bits * en
    fire = [k for k in range(N_RESET, n - 1)
            if (x[k] == 1 or k in extra) and k not in missing]
    ref = {"fall": fa, "rise": r}[at]

    # time grid: coarse, plus the edge corners, plus fine spans on edges and pulses
    parts = [np.arange(0.0, t_end, tb / 40), [t_end]]
    for e in np.concatenate((r, fa)):
        parts.append(e + np.arange(-30e-12, 30e-12 + 1e-15, 1e-12))
        parts.append([e - EDGE / 2, e + EDGE / 2])
    spans = [(ref[k + 1] + pulse.support[0], ref[k + 1] + pulse.support[1]) for k in fire]
    if common is not None:
        spans += [(r[k] + common.support[0], r[k] + common.support[1]) for k in range(n)]
    for a, b in spans:
        parts.append(np.arange(a, b, fine))
    t = np.unique(np.concatenate(parts))
    t = t[(t >= 0) & (t <= t_end)]

    def pwl(levels, edges):
        """Logic waveform: level[k] from edge k to edge k+1, 20 ps linear ramps."""
        v = np.full_like(t, levels[0])
        for k in range(1, len(levels)):
            if levels[k] != levels[k - 1]:
                ramp = np.clip((t - (edges[k] - EDGE / 2)) / EDGE, 0, 1)
                v += (levels[k] - levels[k - 1]) * ramp
        return v

    clk = np.zeros_like(t)
    for k in range(n + 1):
        clk += VDD * (np.clip((t - (r[k] - EDGE / 2)) / EDGE, 0, 1)
                      - np.clip((t - (fa[k] - EDGE / 2)) / EDGE, 0, 1))
    # data/en hold bit k from falling edge k-1 to falling edge k (stable at r_k)
    edges_d = np.concatenate(([-1.0], fa[:n - 1]))
    data = pwl(VDD * bits, edges_d)
    env = pwl(VDD * en, edges_d)
    out = np.zeros_like(t)
    for k in fire:
        a, b = ref[k + 1] + pulse.support[0], ref[k + 1] + pulse.support[1]
        i, j = np.searchsorted(t, [a, b])
        out[i:j] += (scale or {}).get(k, 1.0) * pulse(t[i:j] - ref[k + 1])
    if common is not None:
        for k in range(n):
            a, b = r[k] + common.support[0], r[k] + common.support[1]
            i, j = np.searchsorted(t, [a, b])
            out[i:j] += common(t[i:j] - r[k])
    vecs = {"time": t, "v(out)": out, "v(clk)": clk, "v(data)": data, "v(en)": env}
    if rng is not None:
        vecs["v(rng)"] = np.full_like(t, VDD * rng)
    return vecs


# ---------------------------------------------------------------- raw writer

def write_raw(path, vecs, binary=True, title="hatpulse test transient"):
    """Write vecs (dict name -> real array, scale 'time' first) as an ngspice raw file."""
    names = list(vecs)
    cols = np.column_stack([np.asarray(vecs[n], dtype=float) for n in names])
    head = ["Title: %s" % title, "Date: Thu Jan  1 00:00:00  1970",
            "Plotname: Transient Analysis", "Flags: real",
            "No. Variables: %d" % len(names), "No. Points: %d" % len(cols), "Variables:"]
    for i, n in enumerate(names):
        kind = "time" if n == "time" else ("current" if n.startswith("i(") else "voltage")
        head.append("\t%d\t%s\t%s" % (i, n, kind))
    with open(path, "wb") as fh:
        if binary:
            fh.write(("\n".join(head) + "\nBinary:\n").encode())
            fh.write(cols.astype("<f8").tobytes())
        else:
            fh.write(("\n".join(head) + "\nValues:\n").encode())
            lines = []
            for i, row in enumerate(cols):
                lines.append(" %d\t%.15e\n" % (i, row[0]))
                lines.extend("\t%.15e\n" % v for v in row[1:])
                lines.append("\n")
            fh.write("".join(lines).encode())
    return str(path)


def make_raw(tmp_path, name, *args, binary=True, **kw):
    """transient(*args, **kw) written to tmp_path/name; returns the path."""
    return write_raw(tmp_path / name, transient(*args, **kw), binary=binary)


def run_cli(module, *args):
    """python3 -m module args... in the repository: (returncode, stdout, stderr)."""
    p = subprocess.run([sys.executable, "-m", module] + [str(a) for a in args],
                       cwd=MAIN, capture_output=True, text=True)
    return p.returncode, p.stdout, p.stderr


def parse(stdout):
    """`name = number` lines as a list of (name, float), in printed order."""
    out = []
    for line in stdout.splitlines():
        k, sep, v = line.partition("=")
        assert sep, "line not in `name = number` form: %r" % line
        out.append((k.strip(), float(v.split()[0])))
    return out


# ---------------------------------------------------------------- damaged files

DAMAGE = ("cut_header", "cut_data", "cut_tail", "header", "noise", "nan", "dropline",
          "trailing")


def damage(path, how):
    """Write a damaged copy of raw file `path` next to it and return its path.

    cut_header / cut_data / cut_tail: truncated inside the variable list, at 55 % of the
    file, or 3 bytes short; header: 12 bytes of the variable list overwritten; noise: 256
    bytes of the data overwritten with random bytes (seed 1); nan: a value made NaN; dropline:
    one line (ascii) or 8 bytes (binary) taken out of the data; trailing: junk appended.
    """
    buf = bytearray(open(path, "rb").read())
    binary = b"\nBinary:\n" in buf
    d0 = buf.index(b"\nBinary:\n" if binary else b"\nValues:\n") + 9    # data start
    mid = (d0 + len(buf)) // 2
    v0 = buf.index(b"Variables:\n") + 11
    rng = np.random.default_rng(1)
    if how == "cut_header":
        buf = buf[:v0 + 20]
    elif how == "cut_data":
        buf = buf[:int(0.55 * len(buf))]
    elif how == "cut_tail":
        buf = buf[:-3]
    elif how == "header":
        buf[v0 + 2:v0 + 14] = b"#%&@!?~^*x=q"
    elif how == "noise":
        buf[mid:mid + 256] = rng.integers(0, 256, 256, dtype=np.uint8).tobytes()
    elif how == "nan":
        if binary:
            buf[mid - mid % 8:mid - mid % 8 + 64] = b"\xff" * 64   # not 8-aligned to a value: any
        else:
            i = buf.index(b"\t", mid) + 1
            j = buf.index(b"\n", i)
            buf[i:j] = b"nan"
    elif how == "dropline":
        if binary:
            del buf[mid:mid + 8]
        else:
            i = buf.index(b"\n", mid) + 1
            j = buf.index(b"\n", i) + 1
            del buf[i:j]
    elif how == "trailing":
        buf += b"\x00\x13garbage after the data\n"
    else:
        raise AssertionError(how)
    out = str(path) + "." + how
    open(out, "wb").write(bytes(buf))
    return out
