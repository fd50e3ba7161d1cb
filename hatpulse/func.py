"""Bit-error count of the func bench (F6): a 1 bit counts only by energy after the discharge.

For each bit k after the first N_DROP (sampled at clk rising edge k: data d_k, en e_k,
expected pulse x_k = d_k*e_k):
    E_k = integral of v(out)^2 / R dt, from the discharge (the clk falling edge of cycle
          k+1) to the next charge (clk rising edge k+2);
    mean1 = mean of E_k over x_k = 1;
    error if x_k = 1 and E_k <= mean1/2, or x_k = 0 and E_k > mean1/2.
Floor: the mean after-discharge pulse (windows from clk falling edge k+1 to clk rising
edge k+2, mean over 1 bits - mean over 0 bits), zero-padded to Tb, gives the lines at n/Tb
through the same OOK formula (p = 0.5); if its peak line (floor_psd) is below FLOOR_DBM,
every expected 1 is an error.

CLI: python3 -m hatpulse.func [--out N --clk N --data N --en N] A.raw [B.raw ...]
prints per file rate_mpps, ones, errors, floor_psd, then bit_errors over all files.
"""

import sys

import numpy as np

from .psd import (MIN_WINDOWS, N_DROP, NAMES, R_LOAD, PsdError, Timing, arg_parser, dbm,
                  line_grid, line_power, signals, windows_mean)
from .raw import RawError, read_tran

FLOOR_DBM = -56.0     # dBm/MHz, the lowest PSD peak the specification allows
SILENT_DBM = -999.0   # floor_psd reported for an after-discharge pulse of exactly zero


def integral(t, y, a, b):
    """Integral of y dt from a to b (arrays), trapezoidal on the data's own points."""
    c = np.concatenate(([0.0], np.cumsum(0.5 * (y[1:] + y[:-1]) * np.diff(t))))
    return np.interp(b, t, c) - np.interp(a, t, c)


def check(t, out, tim):
    """Bit-error check of one transient: dict of rate_mpps, ones, errors, floor_psd, and
    per-bit arrays k, x, energy, err."""
    k = np.arange(N_DROP, len(tim.rise) - 2)               # bits with clk rising edge k+2
    k = k[np.isfinite(tim.fall[k + 1])]
    if len(k) < MIN_WINDOWS:
        raise PsdError("%d checkable bits after the first %d, need %d"
                       % (len(k), N_DROP, MIN_WINDOWS))
    x = tim.x[k]
    if not np.any(x == 1):
        raise PsdError("no expected 1 bits among %d checked" % len(k))
    if not np.any(x == 0):
        raise PsdError("no expected 0 bits among %d checked: the floor needs both" % len(k))
    a, b = tim.fall[k + 1], tim.rise[k + 2]                # discharge .. next charge
    e = integral(t, out**2 / R_LOAD, a, b)                 # E_k, J
    mean1 = float(np.mean(e[x == 1]))
    if not np.isfinite(mean1):
        raise PsdError("non-finite 1-bit energy")
    err = np.where(x == 1, e <= 0.5 * mean1, e > 0.5 * mean1)

    # floor: the mean after-discharge pulse through the line formula
    tau, n_max = line_grid(tim.tb)                         # one Tb, uniform
    na = min(int(np.floor(np.min(b - a) / (tau[1] - tau[0]))) + 1, len(tau))
    h = np.zeros_like(tau)
    h[:na] = (windows_mean(t, out, a[x == 1], tau[:na])
              - windows_mean(t, out, a[x == 0], tau[:na]))
    g_abs = (tau[1] - tau[0]) * np.abs(np.fft.fft(h)[1:n_max + 1])   # |G(n/Tb)|, padded to Tb
    p_pk = float(np.max(line_power(g_abs, tim.tb)))
    floor_psd = float(dbm(p_pk)) if p_pk > 0 else SILENT_DBM
    if floor_psd < FLOOR_DBM:
        err = err | (x == 1)                               # every expected 1 fails
    return {"rate_mpps": 1e-6 / tim.tb, "ones": int(np.sum(x == 1)),
            "errors": int(np.sum(err)), "floor_psd": max(floor_psd, SILENT_DBM),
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
    print("bit_errors = %d" % sum(r["errors"] for r in res))
    return 0


if __name__ == "__main__":
    sys.exit(main())
