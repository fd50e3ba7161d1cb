"""Bit-error count of the func bench, on one-bit windows placed on the pulse."""

import sys

import numpy as np

from .psd import (MIN_WINDOWS, NAMES, PULSE_SPAN, R_LOAD, PsdError, Timing, arg_parser, dbm,
                  isolated_pulse, line_grid, line_power, signals)
from .raw import RawError, read_tran

FLOOR_DBM = -56.0     # dBm/MHz, the lowest PSD peak the specification allows
SILENT_DBM = -999.0   # floor_psd reported for a windowed pulse of exactly zero
NEAR = 0.01           # placements within 1 % of the most energy are equally good
SMOOTH = 100e-12      # s, about half a period of the pulse's carrier: averaged over it, the
                      # energy has no zeros, so its median cannot slide along a flat stretch
RANGE_LOW = 1 / 3     # v(rng) below this share of clk's swing is range 0, above 2/3 range 1

# Latest latency accepted, by range: the latest that func read over the five corners, plus
# 10 %, rounded up to 10 ps. Range 0 read 303 ps (ff_cold, 1 Gpps) to 664 ps (ss_cold,
# 100 Mpps) and range 1 406 ps (ff_cold, 500 Mpps) to 934 ps (ss_cold, 50 Mpps), in `signoff
# sim signoff/hatpulse.toml func --corner C` at tt, ss_cold, ss_hot, ff_cold and ff_hot on
# the extracted core. The range-0 bound sits 63 ps under the earliest pulse at 1 Gpps half a
# clock late.
LATENCY_MAX = {0: 740e-12, 1: 1030e-12}


def integral(t, y, a, b):
    """Integral of y dt from a to b (arrays), trapezoidal on the data's own points."""
    c = np.concatenate(([0.0], np.cumsum(0.5 * (y[1:] + y[:-1]) * np.diff(t))))
    return np.interp(b, t, c) - np.interp(a, t, c)


def latency(h, dt, t_high):
    """Where the isolated pulse h (step dt, from the charge's clk rising edge) lies after its
    discharge edge t_high: the time by which half of its energy from that edge on has
    arrived, with the energy averaged over SMOOTH. 0 when h holds nothing after the
    discharge edge."""
    i0 = int(round(t_high / dt))
    e = h[i0:]**2
    if not np.sum(e) > 1e-12 * np.sum(h**2):
        return 0.0

    # sample i of the averaged energy is centred on sample i - m//2 of e
    m = 2 * int(round(SMOOTH / dt / 2)) + 1
    c = np.concatenate(([0.0], np.cumsum(np.convolve(e, np.ones(m) / m))))
    j = max(1, int(np.searchsorted(c, 0.5 * c[-1])))
    frac = (0.5 * c[-1] - c[j - 1]) / (c[j] - c[j - 1])
    return max(0.0, (i0 + j - 1.5 + frac - m // 2) * dt - t_high)


def placement(h, dt, t_high, tb):
    """Start of the bits' windows after the discharge edge: the middle of the Tb-long
    placements, starting from the discharge edge up to the next bit's, that hold within NEAR
    of the most of h's energy. 0 when h holds nothing after the discharge edge."""
    n = int(round(tb / dt))
    start = int(round(t_high / dt)) + np.arange(n + 1)
    c = np.concatenate(([0.0], np.cumsum(h**2)))
    e = c[start + n] - c[start]
    best = float(np.max(e))
    if not best > 1e-12 * c[-1]:
        return 0.0

    # the run of near-best placements around the best one
    near = e >= (1 - NEAR) * best
    lo = hi = int(np.argmax(e))
    while lo > 0 and near[lo - 1]:
        lo -= 1
    while hi < n and near[hi + 1]:
        hi += 1
    return 0.5 * (lo + hi) * dt


def held_range(rng, clk):
    """0 or 1, the range that v(rng) holds through the whole transient."""
    lo, hi = float(np.min(clk)), float(np.max(clk))
    share = (np.asarray(rng) - lo) / (hi - lo)
    if np.all(share < RANGE_LOW):
        return 0
    if np.all(share > 1 - RANGE_LOW):
        return 1
    raise PsdError("rng is not held at one level (%.3g to %.3g V against clk's %.3g to %.3g V)"
                   % (np.min(rng), np.max(rng), lo, hi))


def check(t, out, tim, rng):
    """Bit-error check of one transient in range rng: dict of rate_mpps, ones, errors,
    floor_psd, latency_ps, late, offset (the placement, s), and per-bit arrays k, x, energy,
    err.

    Bit k's energy is that of v(out) into R_LOAD over one bit period from its discharge
    edge (the clk falling edge of cycle k+1) plus the placement. A 1 bit below half the mean
    1-bit energy, or a 0 bit above it, is an error. Every expected 1 is an error when the
    windowed pulse's line peak lies below FLOOR_DBM, or when the pulse's latency passes the
    range's LATENCY_MAX: the pulses then come on a later clock edge. The placement never
    passes LATENCY_MAX either.
    """
    late_max = LATENCY_MAX[rng]

    # latency and placement of the isolated pulse; it must reach the next bit's window
    h, _, dt = isolated_pulse(t, out, tim, tim.t_high + max(PULSE_SPAN, 2 * tim.tb))
    lat = latency(h, dt, tim.t_high)
    late = lat > late_max
    offset = min(placement(h, dt, tim.t_high, tim.tb), late_max)

    k = np.arange(tim.n_lead, len(tim.rise) - 1)
    k = k[np.isfinite(tim.fall[k + 1])]
    k = k[tim.fall[k + 1] + offset + tim.tb <= tim.t_end]
    if len(k) < MIN_WINDOWS:
        raise PsdError("%d checkable bits after the first %d, need %d"
                       % (len(k), tim.n_lead, MIN_WINDOWS))
    x = tim.x[k]
    if not np.any(x == 1):
        raise PsdError("no expected 1 bits among %d checked" % len(k))
    if not np.any(x == 0):
        raise PsdError("no expected 0 bits among %d checked: the floor needs both" % len(k))

    # bit energies
    a = tim.fall[k + 1] + offset
    e = integral(t, out**2 / R_LOAD, a, a + tim.tb)
    mean1 = float(np.mean(e[x == 1]))
    if not np.isfinite(mean1):
        raise PsdError("non-finite 1-bit energy")
    err = np.where(x == 1, e <= 0.5 * mean1, e > 0.5 * mean1)

    # floor: the lines of the isolated pulse within its window
    n = int(round(tim.tb / dt))
    i0 = int(round((tim.t_high + offset) / dt))
    _, n_max = line_grid(tim.tb)
    g_abs = dt * np.abs(np.fft.fft(h[i0:i0 + n])[1:n_max + 1])
    p_pk = float(np.max(line_power(g_abs, tim.tb)))
    floor_psd = float(dbm(p_pk)) if p_pk > 0 else SILENT_DBM
    if floor_psd < FLOOR_DBM or late:
        err = err | (x == 1)
    return {"rate_mpps": 1e-6 / tim.tb, "ones": int(np.sum(x == 1)),
            "errors": int(np.sum(err)), "floor_psd": max(floor_psd, SILENT_DBM),
            "latency_ps": lat * 1e12, "late": bool(late), "offset": offset,
            "k": k, "x": x, "energy": e, "err": err}


def check_file(path, names=None):
    """check() of the one transient plot in the raw file at path; errors name the file."""
    plot = read_tran(path)
    try:
        t, out, clk, data, en = signals(plot, names)
        tim = Timing(t, clk, data, en)
        return check(t, out, tim, held_range(plot[(names or {}).get("rng") or "v(rng)"], clk))
    except PsdError as exc:
        raise PsdError("%s: %s" % (path, exc)) from None


def main(argv=None):
    ap = arg_parser("hatpulse.func", "bit-error count of the func bench")
    ap.add_argument("--rng", default=None, help="vector name of the rng pin (default v(rng))")
    a = ap.parse_args(argv)
    names = {k: getattr(a, k) for k in list(NAMES) + ["rng"]}
    try:
        res = [check_file(p, names) for p in a.raw]       # all checked before any is printed
    except (RawError, PsdError) as exc:
        print("hatpulse.func: error: %s" % exc, file=sys.stderr)
        return 1
    for r in res:
        print("rate_mpps = %.3f" % r["rate_mpps"])
        print("ones = %d" % r["ones"])
        print("errors = %d" % r["errors"])
        print("floor_psd = %.4f" % r["floor_psd"])
        print("latency_ps = %.1f" % r["latency_ps"])
    print("bit_errors = %d" % sum(r["errors"] for r in res))
    return 0


if __name__ == "__main__":
    sys.exit(main())
