#!/usr/bin/env python3
"""Generate the benches' stimulus: rate-independent PWL/PULSE sources.

Writes prbs5.inc, prbs7.inc and func_prbs5.inc beside this script. Each file drives
the ideal nodes clk_i, data_i, en_i and rst_i (levels 0 / {vdd}); a deck buffers them
into the macro pins with hp_srcbuf (sources.spice). Every time is an expression of the
deck's parameters, so one file serves every rate and `alterparam tb=...` + `reset`
re-times it:
  tb  bit period; tr  edge time of the ideal sources (0-100 %); t0  first clk rising
  edge (50 % point, t0 >= tr/2).
Timing, bit k = 0 .. nbits-1:
  clk   rises (50 %) at t0 + k*tb, falls (50 %) at t0 + (k + 1/4)*tb: high for exactly
        tb/4 between 50 % points (PULSE, pw = tb/4 - tr).
  data  bit k is stable from t0 + (k - 3/4)*tb to t0 + (k + 1/4)*tb: it changes only at
        clk falling edges, so it has 3/4 tb of setup and 1/4 tb of hold at clk rising.
  en    changes at clk falling edges, like data.
  rst_i low for cycles 0 and 1 (the flop is held at 0 there), released at the falling edge
        of cycle 1, t0 + 1.25*tb. Bits 0 and 1 are lead-in bits, dropped by the analysis.
A deck sets tstop = t0 + nbits_<name>*tb; the window of the last pattern bit (opened at
the clk rising edge after it is sampled) ends one flush bit before tstop.
Decks loop over rates with `alterparam tb=...`, `reset`, `tran`: ngspice-45 re-evaluates
every brace expression here, and a `.csparam tstop=...` defined from tb, at each reset.

Sequences (fixed; LFSR in Fibonacci form, seed all ones, output = the bit shifted out):
  PRBS7: x^7 + x^6 + 1, period 127.  PRBS5: x^5 + x^3 + 1, period 31.
Patterns (and prbs5_data.inc, the data of prbs5 alone on node data5_i):
  prbs7       8 lead-in bits (the last 8 of the period) + one period (127) + 2 zeros; en = 1.
  prbs5       8 lead-in + one period (31) + 2 zeros; en = 1.
  func_prbs5  8 lead-in + one PRBS5 period with en = 1, then the next 16 PRBS5 bits with
              en = 0 (data still moving), then 2 zeros with en = 0.
  single      4 zeros, one 1, 3 zeros; en = 1 (one charge of an empty bank).
Each file carries its bits and enables as comment lines '*@ bits ...' and '*@ en ...'
(one character a bit, bit 0 first), '*@ nlead 8' and '*@ nreset 2' for the analysis,
and '.param nbits_<name>=N'.

Run: python3 bench/stim/gen_patterns.py   (or --check to compare the files on disk)
"""

import argparse
import pathlib
import sys

NLEAD = 8   # lead-in bits: the periodic tails before the analysed period; dropped by psd
NFLUSH = 2  # zero bits after the pattern: the last 1 bit is emitted one cycle after it
NRESET = 2  # rst_i low for the first cycles (inside the lead-in)

HERE = pathlib.Path(__file__).resolve().parent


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


def patterns():
    """name -> (bits, en), one entry a bit period."""
    p7, p5 = prbs7(), prbs5()
    pats = {}
    bits = p7[-NLEAD:] + p7 + [0] * NFLUSH
    pats["prbs7"] = (bits, [1] * len(bits))
    bits = p5[-NLEAD:] + p5 + [0] * NFLUSH
    pats["prbs5"] = (bits, [1] * len(bits))
    more = (p5 + p5)[:16]  # the PRBS continues past its period
    bits = p5[-NLEAD:] + p5 + more + [0] * NFLUSH
    en = [1] * (NLEAD + len(p5)) + [0] * (len(more) + NFLUSH)
    pats["func_prbs5"] = (bits, en)
    # one isolated 1 bit after reset and idle bits: the tau bench charges an empty bank once
    bits = [0] * 4 + [1] + [0] * 3
    pats["single"] = (bits, [1] * len(bits))
    return pats


# Data-only companions: the data source of a pattern on its own node, so that a deck that
# includes a full pattern file can switch its data between two patterns that share clk, en
# and rst (the psd bench: PRBS7 at the top two rates, PRBS5 below).
DATA_ONLY = {"prbs5_data": ("prbs5", "data5_i")}


def lvl(b):
    return "{vdd}" if b else "0"


def pwl_at_falling_edges(node, seq):
    """PWL for a signal whose value for bit k holds around clk rising edge k and that
    changes at the clk falling edge of cycle k-1, t0 + (k - 3/4)*tb (50 % point)."""
    pts = ["0 %s" % lvl(seq[0])]
    for k in range(len(seq) - 1):
        if seq[k + 1] != seq[k]:
            tc = "t0+%.2f*tb" % (k + 0.25)
            pts.append("{%s-0.5*tr} %s" % (tc, lvl(seq[k])))
            pts.append("{%s+0.5*tr} %s" % (tc, lvl(seq[k + 1])))
    return pwl_lines("V" + node, node, pts)


def pwl_lines(name, node, pts, per_line=4):
    lines = ["%s %s 0 PWL(" % (name, node)]
    for i in range(0, len(pts), per_line):
        lines.append("+ " + "  ".join(pts[i:i + per_line]))
    lines.append("+ )")
    return lines


def render(name, bits, en):
    n = len(bits)
    if len(en) != n:
        raise ValueError("bits and en differ in length")
    ones = sum(b & e for b, e in zip(bits[NRESET:], en[NRESET:]))
    out = [
        "* %s.inc: stimulus pattern '%s', %d bit periods." % (name, name, n),
        "* Generated by bench/stim/gen_patterns.py; do not edit by hand: edit the generator",
        "* and run it again. Needs .param tb, tr, t0 and vdd in the deck; tstop = t0 + nbits*tb.",
        "* Drives the ideal nodes clk_i, data_i, en_i, rst_i (buffer them with hp_srcbuf).",
        "* Pulses expected (data*en = 1 after reset): %d." % ones,
        "*@ nreset %d" % NRESET,
        "*@ nlead %d" % NLEAD,
        "*@ bits " + "".join(str(b) for b in bits),
        "*@ en " + "".join(str(e) for e in en),
        ".param nbits_%s=%d" % (name, n),
        "",
        "* clk: rises at t0 + k*tb and falls at t0 + (k + 1/4)*tb (50 % points)",
        "Vclk_i clk_i 0 PULSE(0 {vdd} {t0-0.5*tr} {tr} {tr} {0.25*tb-tr} {tb})",
        "* rst_i: low for cycles 0 and 1, released at the clk falling edge of cycle 1",
        "Vrst_i rst_i 0 PWL(0 0 {t0+1.25*tb-0.5*tr} 0 {t0+1.25*tb+0.5*tr} {vdd})",
        "* data: bit k held from the falling edge of cycle k-1 to that of cycle k",
    ]
    out += pwl_at_falling_edges("data_i", bits)
    out.append("* en: changes at clk falling edges, like data")
    out += pwl_at_falling_edges("en_i", en)
    return "\n".join(out) + "\n"


def render_data_only(name, base, node, bits):
    out = [
        "* %s.inc: the data source of pattern '%s' alone, on node %s." % (name, base, node),
        "* Generated by bench/stim/gen_patterns.py; do not edit by hand: edit the generator",
        "* and run it again. Shares clk_i, en_i and rst_i with a full pattern file (en = 1",
        "* throughout, same reset); needs .param tb, tr, t0 and vdd in the deck.",
        "*@ bits " + "".join(str(b) for b in bits),
        ".param nbits_%s=%d" % (name, len(bits)),
        "",
    ]
    out += pwl_at_falling_edges(node, bits)
    return "\n".join(out) + "\n"


def texts():
    """file name -> text, every file the generator writes."""
    pats = patterns()
    found = {name + ".inc": render(name, bits, en) for name, (bits, en) in pats.items()}
    for name, (base, node) in DATA_ONLY.items():
        found[name + ".inc"] = render_data_only(name, base, node, pats[base][0])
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
