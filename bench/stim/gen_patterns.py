#!/usr/bin/env python3
"""Stimulus generator of the Hatpulse benches: rate-independent PWL/PULSE pattern files."""

import argparse
import math
import pathlib
import sys

NRESET = 2         # rst_i low for the first cycles: these bits emit nothing
LEAD_TIME = 8e-9   # s, the analysis drops the bits sampled this early (hatpulse.psd)
NFLUSH = 2         # zero bits after the pattern: the last 1 bit is emitted one cycle after it
NFUNC_OFF = 16     # func_prbs5: PRBS bits that follow the period with en = 0

# Fine-step windows of each emitted pulse, in s from the ideal clk edge that starts (kick) or
# ends (discharge) its charge window. At tt the kick comes 0.4 to 1.5 ns after the rising edge
# and the pulse is 60 dB down 1.8 ns after the falling edge. The ends leave room for the slow
# corners' longer logic and driver delay and for the drawn core.
KICK_WINDOW = (0.0, 1.8e-9)
DISCHARGE_WINDOW = (-0.1e-9, 3.0e-9)
WINDOW_RAMP = 50e-12
GRID_MAX_RATE = 500    # Mpps; above it the windows cover every cycle, so no grid is written

# Fine-step window of the tau bench, which reads vs and the window's gate where the charge
# ends and the kick where it starts: from the ideal clk rising edge that starts the charge to
# CHARGE_END after the falling edge that ends it. The gate rises 0.4 to 0.6 ns after that
# edge at tt and 0.9 ns at ss_hot in range 1 (tau bench, extracted core).
CHARGE_END = 1.5e-9

HERE = pathlib.Path(__file__).resolve().parent

# Pattern files: name -> (pattern, rates in Mpps, nodes). A full file (nodes None) drives
# clk_i, rst_i, data_i and en_i. A companion drives only its own data node and its own en
# node where en moves, so that a deck can switch data between patterns sharing one clk and
# rst. A file whose rates are all at most GRID_MAX_RATE also drives a step grid node for each
# rate (grid_0100_i, or grid5_0200_i beside data5_i). The lead-in of a file is that of its
# rates, which must agree.
FILES = {
    # energy, and the clk, rst and en of psd
    "prbs7": ("prbs7", (1000,), None),
    # psd, with the lead-in of each rate
    "prbs5_lead8_data": ("prbs5", (1000,), ("data5_lead8_i", None)),
    "prbs5_lead4_data": ("prbs5", (500,), ("data5_lead4_i", None)),
    "prbs5_data": ("prbs5", (250, 200, 100, 50), ("data5_i", None)),
    # func
    "func_prbs5": ("func_prbs5", (1000,), None),
    "func_prbs5_lead4_data": ("func_prbs5", (500,), ("data_func_lead4_i", "en_func_lead4_i")),
    "func_prbs5_lead3_data": ("func_prbs5", (100, 50), ("data_func_lead3_i", "en_func_lead3_i")),
    # mc: every 4-bit history once, far shorter than a PRBS5 period
    "debruijn4": ("debruijn4", (100,), None),
    # tau: one charge of an empty bank at every rate, read by the deck itself
    "single": ("single", (500,), None),
}

# Files that also drive a charge-window grid (charge_grid_1000_i) at each rate the tau bench
# runs them at. The windows hold one charge, so 1 Gpps has one too.
CHARGE_GRIDS = {"single": (1000, 500, 100, 50)}


def lead_bits(tb):
    """Lead-in bits at bit period tb: those sampled in the first LEAD_TIME, at least
    NRESET + 1. The same rule as hatpulse.psd.lead_bits."""
    return max(NRESET + 1, math.ceil(LEAD_TIME / tb - 1e-3))


def lead_of(name):
    """The lead-in of file `name`, from the rates it runs at."""
    leads = {lead_bits(1e-6 / rate) for rate in FILES[name][1]}
    if len(leads) != 1:
        raise ValueError("%s: its rates need lead-ins of %s bits" % (name, sorted(leads)))
    return leads.pop()


def lfsr(order, taps, seed=None):
    """One period of a maximal Fibonacci LFSR, seed all ones by default.

    taps: exponents of the feedback polynomial other than 0, e.g. (7, 6) for
    x^7 + x^6 + 1. The register bit i (1-based) holds the state delayed by i; the
    output is register bit `order`, the feedback is the XOR of the tapped bits.
    """
    state = [1] * order if seed is None else list(seed)
    if len(state) != order or not any(state):
        raise ValueError("seed must have %d bits and not be all zero" % order)
    out = []
    for _ in range((1 << order) - 1):
        out.append(state[order - 1])
        fb = 0
        for t in taps:
            fb ^= state[t - 1]
        state = [fb] + state[:-1]
    if state != ([1] * order if seed is None else list(seed)):
        raise ValueError("taps %r do not give a maximal sequence" % (taps,))
    return out


def prbs7():
    return lfsr(7, (7, 6))


def prbs5():
    return lfsr(5, (5, 3))


def debruijn(order):
    """Binary de Bruijn sequence of `order`, in which every word of `order` bits occurs once
    in a cycle: the Lyndon words whose length divides order, in lexicographic order, joined
    (Fredricksen, Kessler and Maiorana). Lyndon words come from Duval's successor rule."""
    if order < 1:
        raise ValueError("order %r" % (order,))
    out = []
    word = [0]
    while word:
        if order % len(word) == 0:
            out += word
        n = len(word)
        while len(word) < order:
            word.append(word[-n])
        while word and word[-1] == 1:
            word.pop()
        if word:
            word[-1] = 1
    return out


def period_of(kind):
    """One period of a periodic pattern."""
    periods = {"prbs7": prbs7, "prbs5": prbs5, "debruijn4": lambda: debruijn(4)}
    if kind not in periods:
        raise ValueError("pattern %r has no period" % kind)
    return periods[kind]()


def pattern(kind, lead):
    """(bits, en) of pattern `kind` with `lead` lead-in bits, one entry a bit period.

    The lead-in of a periodic pattern is the last bits of its period, so the windows left
    after it are one whole period.
    """
    if kind in ("prbs7", "prbs5", "debruijn4"):
        period = period_of(kind)
        bits = period[-lead:] + period + [0] * NFLUSH
        return bits, [1] * len(bits)
    if kind == "func_prbs5":
        period = prbs5()
        more = (period + period)[:NFUNC_OFF]               # the PRBS goes on past its period
        bits = period[-lead:] + period + more + [0] * NFLUSH
        return bits, [1] * (lead + len(period)) + [0] * (NFUNC_OFF + NFLUSH)
    if kind == "single":
        # one 1 bit after reset and idle bits: the tau bench charges an empty bank once
        bits = [0] * lead + [1] + [0] * 3
        return bits, [1] * len(bits)
    raise ValueError("unknown pattern %r" % kind)


def patterns():
    """name -> (bits, en) of every file the generator writes."""
    return {name: pattern(FILES[name][0], lead_of(name)) for name in FILES}


def emitted(bits, en):
    """Bits that emit a pulse: data and en high, after the reset bits."""
    if len(en) != len(bits):
        raise ValueError("bits and en differ in length")
    return [k for k in range(NRESET, len(bits)) if bits[k] and en[k]]


def windows(bits, en, tb):
    """Fine-step windows (start, end) in s after t0 at bit period tb, merged where they
    touch, in rising order.

    Bit k charges in cycle k+1: its kick follows the rising edge t0 + (k+1)*tb and its
    discharge the falling edge t0 + (k+5/4)*tb.
    """
    for start, end in (KICK_WINDOW, DISCHARGE_WINDOW):
        if not end - start > 2 * WINDOW_RAMP > 0:
            raise ValueError("window (%g, %g) s shorter than its two %g s ramps"
                             % (start, end, WINDOW_RAMP))
    if not tb > 0:
        raise ValueError("bit period %r s" % tb)
    return merged((edge * tb + start, edge * tb + end)
                  for k in emitted(bits, en)
                  for edge, (start, end) in ((k + 1.0, KICK_WINDOW), (k + 1.25, DISCHARGE_WINDOW)))


def charge_windows(bits, en, tb):
    """Charge windows (start, end) in s after t0 at bit period tb: for each emitted bit k,
    from the rising edge t0 + (k+1)*tb to CHARGE_END after the falling edge t0 + (k+5/4)*tb,
    merged where they touch."""
    if not tb > 0:
        raise ValueError("bit period %r s" % tb)
    return merged(((k + 1.0) * tb, (k + 1.25) * tb + CHARGE_END) for k in emitted(bits, en))


def merged(spans):
    """Spans (start, end) in rising order of start, joined where they touch or their ramps
    would overlap."""
    found = []
    for a, b in spans:
        if found and a <= found[-1][1] + 2 * WINDOW_RAMP:
            found[-1] = (found[-1][0], max(found[-1][1], b))
        else:
            found.append((a, b))
    return found


def grid_node(data_node, rate):
    """The grid node of a file at `rate`, named after its data node."""
    if not (data_node.startswith("data") and data_node.endswith("_i")):
        raise ValueError("data node %r is not data..._i" % data_node)
    return "grid%s_%04d_i" % (data_node[len("data"):-len("_i")], rate)


def gridded(name):
    """Whether file `name` gets a step grid: every rate it runs at is at most GRID_MAX_RATE."""
    return max(FILES[name][1]) <= GRID_MAX_RATE


def grid_lines(node, bits, en, rate):
    """B source at `node`: 1 inside every fine-step window at `rate`, 0 outside, 50 ps ramps.

    A pwl() of time - t0. A B source sets no breakpoints, so the windows' edges cost no steps
    of their own, and a table lookup is cheap. pwl() takes literal points only, so the table
    is written for one rate.
    """
    if rate > GRID_MAX_RATE:
        raise ValueError("no step grid above %d Mpps (%r)" % (GRID_MAX_RATE, rate))
    return window_source(node, windows(bits, en, 1e-6 / rate))


def window_source(node, found):
    """B source at `node` that is 1 inside the windows `found` and 0 outside."""
    if not found:
        return ["B%s %s 0 V = 0" % (node, node)]
    points = ["-1, 0"]
    for a, b in found:
        r = WINDOW_RAMP
        points += ["%.7g, 0" % a, "%.7g, 1" % (a + r), "%.7g, 1" % (b - r), "%.7g, 0" % b]
    points.append("1, 0")
    lines = ["B%s %s 0 V = pwl(time - t0," % (node, node)]
    for i in range(0, len(points), 6):
        more = "," if i + 6 < len(points) else ")"
        lines.append("+ " + ", ".join(points[i:i + 6]) + more)
    return lines


def grid_block(name, data_node, bits, en):
    out = []
    for rate in FILES[name][1]:
        out.append("* grid at %d Mpps: the fine-step windows of the emitted pulses (kick and"
                   " discharge)" % rate)
        out += grid_lines(grid_node(data_node, rate), bits, en, rate)
    return out


def charge_grid_node(rate):
    return "charge_grid_%04d_i" % rate


def charge_grid_block(name, bits, en):
    out = []
    for rate in CHARGE_GRIDS.get(name, ()):
        out.append("* charge grid at %d Mpps: from the charge's start to past the gate's rise"
                   % rate)
        out += window_source(charge_grid_node(rate), charge_windows(bits, en, 1e-6 / rate))
    return out


def lvl(b):
    return "{vdd}" if b else "0"


def pwl_at_falling_edges(name, node, seq):
    """PWL for a signal whose value for bit k holds around clk rising edge k and that
    changes at the clk falling edge of cycle k-1, t0 + (k - 3/4)*tb (50 % point)."""
    pts = ["0 %s" % lvl(seq[0])]
    for k in range(len(seq) - 1):
        if seq[k + 1] != seq[k]:
            tc = "t0+%.2f*tb" % (k + 0.25)
            pts.append("{%s-0.5*tr} %s" % (tc, lvl(seq[k])))
            pts.append("{%s+0.5*tr} %s" % (tc, lvl(seq[k + 1])))
    return pwl_lines(name, node, pts)


def pwl_lines(name, node, pts, per_line=4):
    lines = ["%s %s 0 PWL(" % (name, node)]
    for i in range(0, len(pts), per_line):
        lines.append("+ " + "  ".join(pts[i:i + per_line]))
    lines.append("+ )")
    return lines


def header(name, bits, en, lead):
    rates = ", ".join("%d" % r for r in FILES[name][1])
    ones = sum(b & e for b, e in zip(bits[NRESET:], en[NRESET:]))
    return [
        "* Generated by bench/stim/gen_patterns.py; do not edit by hand: edit the generator",
        "* and run it again. Needs .param tb, tr, t0 and vdd in the deck; tstop = t0 + nbits*tb.",
        "* Lead-in of %d bits, for %s Mpps; pulses expected (data*en = 1 after reset): %d."
        % (lead, rates, ones),
        "*@ nreset %d" % NRESET,
        "*@ nlead %d" % lead,
        "*@ bits " + "".join(str(b) for b in bits),
        "*@ en " + "".join(str(e) for e in en),
        ".param nbits_%s=%d" % (name, len(bits)),
        "",
    ]


def render(name, bits, en, lead):
    if len(en) != len(bits):
        raise ValueError("bits and en differ in length")
    out = ["* %s.inc: stimulus pattern '%s', %d bit periods." % (name, name, len(bits))]
    out += header(name, bits, en, lead)
    grids = [grid_node("data_i", rate) for rate in FILES[name][1]] if gridded(name) else []
    grids += [charge_grid_node(rate) for rate in CHARGE_GRIDS.get(name, ())]
    out += [
        "* Drives the ideal nodes clk_i, data_i, en_i, rst_i (buffer them with hp_srcbuf)%s"
        % (",\n* and %s (step grids of hp_stepgrid)." % ", ".join(grids) if grids else "."),
        "* clk: rises at t0 + k*tb and falls at t0 + (k + 1/4)*tb (50 % points)",
        "Vclk_i clk_i 0 PULSE(0 {vdd} {t0-0.5*tr} {tr} {tr} {0.25*tb-tr} {tb})",
        "* rst_i: low for cycles 0 and 1, released at the clk falling edge of cycle 1",
        "Vrst_i rst_i 0 PWL(0 0 {t0+1.25*tb-0.5*tr} 0 {t0+1.25*tb+0.5*tr} {vdd})",
        "* data: bit k held from the falling edge of cycle k-1 to that of cycle k",
    ]
    out += pwl_at_falling_edges("Vdata_i", "data_i", bits)
    out.append("* en: changes at clk falling edges, like data")
    out += pwl_at_falling_edges("Ven_i", "en_i", en)
    if gridded(name):
        out += grid_block(name, "data_i", bits, en)
    out += charge_grid_block(name, bits, en)
    return "\n".join(out) + "\n"


def render_companion(name, bits, en, lead, data_node, en_node):
    out = ["* %s.inc: the data side of pattern '%s', %d bit periods."
           % (name, FILES[name][0], len(bits))]
    out += header(name, bits, en, lead)
    nodes = [data_node] + ([en_node] if en_node else [])
    if gridded(name):
        nodes += [grid_node(data_node, rate) for rate in FILES[name][1]]
    shared = "clk_i and rst_i" if en_node else "clk_i, en_i and rst_i"
    out.append("* Drives %s; shares %s with a full pattern file%s."
               % (" and ".join([", ".join(nodes[:-1]), nodes[-1]] if len(nodes) > 1 else nodes),
                  shared, "" if en_node else " (en = 1)"))
    out += pwl_at_falling_edges("V" + data_node, data_node, bits)
    if en_node:
        out += pwl_at_falling_edges("V" + en_node, en_node, en)
    if gridded(name):
        out += grid_block(name, data_node, bits, en)
    return "\n".join(out) + "\n"


def texts():
    """file name -> text, every file the generator writes."""
    found = {}
    for name, (bits, en) in patterns().items():
        lead = lead_of(name)
        nodes = FILES[name][2]
        if nodes is None:
            found[name + ".inc"] = render(name, bits, en, lead)
        elif name in CHARGE_GRIDS:
            raise ValueError("%s: charge grids are written into full pattern files only" % name)
        else:
            if nodes[1] is None and not all(en):
                raise ValueError("%s: en moves but has no node of its own" % name)
            found[name + ".inc"] = render_companion(name, bits, en, lead, *nodes)
    return found


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--check", action="store_true",
                    help="fail if a file on disk differs from what the generator writes")
    ap.add_argument("--out", default=str(HERE), help="output folder (default: beside this script)")
    args = ap.parse_args(argv)
    outdir = pathlib.Path(args.out)
    bad = []
    for fname, text in texts().items():
        path = outdir / fname
        if args.check:
            if not path.is_file() or path.read_text() != text:
                bad.append(str(path))
        else:
            path.write_text(text)
    if bad:
        print("out of date or missing: " + ", ".join(bad), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
