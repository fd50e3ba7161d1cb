"""Bit-error count of the func bench, on one-bit windows placed at the pulse's measured latency."""

import sys

import numpy as np

from .psd import (MIN_WINDOWS, NAMES, PULSE_SPAN, R_LOAD, PsdError, Timing, arg_parser, dbm,
                  isolated_pulse, line_grid, line_power, signals)
from .raw import RawError, read_tran

FLOOR_DBM = -56.0     # dBm/MHz, the lowest PSD peak the specification allows
SILENT_DBM = -999.0   # floor_psd reported for a windowed pulse of exactly zero
LATE_MAX = 0.5        # bit periods, the latest window start accepted; a later window
                      # would hold more of the next bit's slot than of its own
NEAR = 0.01           # placements within 1 % of the most energy are equally good


def integral(t, y, a, b):
    """Integral of y dt from a to b (arrays), trapezoidal on the data's own points."""
    c = np.concatenate(([0.0], np.cumsum(0.5 * (y[1:] + y[:-1]) * np.diff(t))))
    return np.interp(b, t, c) - np.interp(a, t, c)


def latency(h, dt, t_high, tb):
    """Start of the bit's window after its discharge edge, from the isolated pulse h (step
    dt, from the charge's clk rising edge): the middle of the Tb-long placements, starting
    from the discharge edge up to the next bit's, that hold within NEAR of the most of h's
    energy. 0 when h holds nothing after the discharge edge."""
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


def check(t, out, tim):
    """Bit-error check of one transient: dict of rate_mpps, ones, errors, floor_psd,
    latency_ps, late, and per-bit arrays k, x, energy, err.

    Bit k's energy is that of v(out) into R_LOAD over one bit period from its discharge
    edge (the clk falling edge of cycle k+1) plus the latency. A 1 bit below half the mean
    1-bit energy, or a 0 bit above it, is an error. Every expected 1 is an error when the
    windowed pulse's line peak lies below FLOOR_DBM, or when the latency passes LATE_MAX
    bit periods: the pulses then come a bit late.
    """
    late_max = LATE_MAX * tim.tb
    k = np.arange(tim.n_lead, len(tim.rise) - 1)
    k = k[np.isfinite(tim.fall[k + 1])]
    k = k[tim.fall[k + 1] + late_max + tim.tb <= tim.t_end]
    if len(k) < MIN_WINDOWS:
        raise PsdError("%d checkable bits after the first %d, need %d"
                       % (len(k), tim.n_lead, MIN_WINDOWS))
    x = tim.x[k]
    if not np.any(x == 1):
        raise PsdError("no expected 1 bits among %d checked" % len(k))
    if not np.any(x == 0):
        raise PsdError("no expected 0 bits among %d checked: the floor needs both" % len(k))

    # latency of the isolated pulse; it must reach the next bit's window
    h, _, dt = isolated_pulse(t, out, tim, tim.t_high + max(PULSE_SPAN, 2 * tim.tb))
    lat = latency(h, dt, tim.t_high, tim.tb)
    late = lat > late_max
    lat_used = min(lat, late_max)

    # bit energies
    a = tim.fall[k + 1] + lat_used
    e = integral(t, out**2 / R_LOAD, a, a + tim.tb)
    mean1 = float(np.mean(e[x == 1]))
    if not np.isfinite(mean1):
        raise PsdError("non-finite 1-bit energy")
    err = np.where(x == 1, e <= 0.5 * mean1, e > 0.5 * mean1)

    # floor: the lines of the isolated pulse within its window
    n = int(round(tim.tb / dt))
    i0 = int(round((tim.t_high + lat_used) / dt))
    _, n_max = line_grid(tim.tb)
    g_abs = dt * np.abs(np.fft.fft(h[i0:i0 + n])[1:n_max + 1])
    p_pk = float(np.max(line_power(g_abs, tim.tb)))
    floor_psd = float(dbm(p_pk)) if p_pk > 0 else SILENT_DBM
    if floor_psd < FLOOR_DBM or late:
        err = err | (x == 1)
    return {"rate_mpps": 1e-6 / tim.tb, "ones": int(np.sum(x == 1)),
            "errors": int(np.sum(err)), "floor_psd": max(floor_psd, SILENT_DBM),
            "latency_ps": lat * 1e12, "late": bool(late),
            "k": k, "x": x, "energy": e, "err": err}


def check_file(path, names=None):
    """check() of the one transient plot in the raw file at path; errors name the file."""
    plot = read_tran(path)
    try:
        t, out, clk, data, en = signals(plot, names)
        return check(t, out, Timing(t, clk, data, en))
    except PsdError as exc:
        raise PsdError("%s: %s" % (path, exc)) from None


def main(argv=None):
    ap = arg_parser("hatpulse.func", "bit-error count of the func bench")
    a = ap.parse_args(argv)
    names = {k: getattr(a, k) for k in NAMES}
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
