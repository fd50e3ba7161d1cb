"""The benches' stimulus generator (bench/stim/gen_patterns.py): known sequences and timing."""

import importlib.util
import pathlib
import re

import numpy as np
import pytest

from conftest import Blip, Monocycle, analytic_peak, transient
from hatpulse import psd

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("gen_patterns", ROOT / "bench/stim/gen_patterns.py")
gen = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gen)


def test_prbs_periods_and_weights():
    # maximal sequences: period 2^n - 1 with 2^(n-1) ones
    assert len(gen.prbs7()) == 127 and sum(gen.prbs7()) == 64
    assert len(gen.prbs5()) == 31 and sum(gen.prbs5()) == 16


def test_prbs5_known_start():
    # x^5 + x^3 + 1 from all ones, output taken at the far end of the register: the first 10
    # bits stepped through by hand (feedback = register bits 5 xor 3, shifted in at bit 1)
    assert gen.prbs5()[:10] == [1, 1, 1, 1, 1, 0, 0, 0, 1, 1]


def test_non_maximal_taps_fail():
    with pytest.raises(ValueError):
        gen.lfsr(4, (4, 2))  # x^4 + x^2 + 1 = (x^2 + x + 1)^2: period 6, not 15


def test_debruijn_known_sequences():
    # the Lyndon words of lengths dividing 4, in order: 0 0001 0011 01 0111 1
    assert gen.debruijn(4) == [0, 0, 0, 0, 1, 0, 0, 1, 1, 0, 1, 0, 1, 1, 1, 1]
    assert gen.debruijn(3) == [0, 0, 0, 1, 0, 1, 1, 1]
    assert gen.debruijn(1) == [0, 1]


@pytest.mark.parametrize("order", [2, 3, 4, 5, 6])
def test_debruijn_holds_every_word_once(order):
    seq = gen.debruijn(order)
    assert len(seq) == 2**order and sum(seq) == 2**(order - 1)
    words = {tuple((seq + seq)[i:i + order]) for i in range(len(seq))}
    assert len(words) == 2**order


def test_debruijn_refuses_order_zero():
    with pytest.raises(ValueError):
        gen.debruijn(0)


def test_files_on_disk_are_current():
    assert gen.main(["--check"]) == 0


def test_data_changes_only_at_falling_edges():
    text = (ROOT / "bench/stim/prbs7.inc").read_text()
    block = text[text.index("Vdata_i"):text.index("Ven_i")]
    centres = {float(m) for m in re.findall(r"\{t0\+([\d.]+)\*tb[-+]0\.5\*tr\}", block)}
    assert centres, "no data edges found"
    # every change sits at t0 + (k + 1/4) tb, a clk falling edge, never at a rising one
    assert all(abs(c - round(c - 0.25) - 0.25) < 1e-9 for c in centres)


def test_pattern_lengths_match_params():
    for name, (bits, en) in gen.patterns().items():
        text = (ROOT / f"bench/stim/{name}.inc").read_text()
        assert f".param nbits_{name}={len(bits)}" in text
        assert f"*@ bits {''.join(map(str, bits))}" in text


def test_lead_in_matches_the_tools():
    """Every file's lead-in is the number of bits the PSD tool and the func measure drop at
    each rate it runs at, and is written into the file."""
    want = {1000: 8, 500: 4, 250: 3, 200: 3, 100: 3, 50: 3}
    seen = set()
    for name, (kind, rates, nodes) in gen.FILES.items():
        text = (ROOT / f"bench/stim/{name}.inc").read_text()
        for rate in rates:
            assert gen.lead_of(name) == psd.lead_bits(1e-6 / rate) == want[rate], (name, rate)
            seen.add((kind, rate))
        assert f"*@ nlead {gen.lead_of(name)}\n" in text
        assert f"*@ nreset {psd.N_RESET}\n" in text
    # the rates each pattern runs at on the benches
    assert seen == {("prbs7", 1000)} | \
        {("prbs5", r) for r in (1000, 500, 250, 200, 100, 50)} | \
        {("func_prbs5", r) for r in (1000, 500, 100, 50)} | \
        {("debruijn4", 100), ("single", 500)}


def test_mixed_leads_refused(monkeypatch):
    monkeypatch.setitem(gen.FILES, "prbs7", ("prbs7", (1000, 500), None))
    with pytest.raises(ValueError, match="lead-ins of"):
        gen.lead_of("prbs7")


@pytest.mark.parametrize("name", [n for n in gen.FILES if gen.FILES[n][0] != "single"])
def test_analysed_bits_are_whole_periods(name):
    """After the lead-in (the period's last bits) come exactly one period from its start,
    then the func pattern's 16 disabled bits, then 2 zeros; the tools' windows, read from
    a transient of these bits at the file's rate, are exactly that period."""
    kind, rates, nodes = gen.FILES[name]
    bits, en = gen.patterns()[name]
    period = gen.prbs5() if kind == "func_prbs5" else gen.period_of(kind)
    lead, n = gen.lead_of(name), len(period)
    assert bits[:lead] == period[-lead:]
    assert bits[lead:lead + n] == period
    assert bits[-2:] == [0, 0]
    if kind == "func_prbs5":
        assert en == [1] * (lead + n) + [0] * (16 + 2)
        assert len(bits) == lead + n + 16 + 2
    else:
        assert all(en) and len(bits) == lead + n + 2
    for rate in rates:
        # the synthetic file ends 0.9 Tb after its last clk rising edge; the bench's ends
        # about 0.1 ns (the source buffers' delay) short of one Tb after it
        vecs = transient(rate * 1e6, bits, Blip(5e-12, 0.0, 0.0), en=en)
        tim = psd.Timing(vecs["time"], vecs["v(clk)"], vecs["v(data)"], vecs["v(en)"])
        k = tim.charged(tim.tb)
        if kind == "func_prbs5":
            k = k[tim.x[k] == 1]
            assert list(k) == [j for j in range(lead, lead + n) if period[j - lead]]
        else:
            assert list(k) == list(range(lead, lead + n))


def test_single_lead_in():
    bits, en = gen.patterns()["single"]
    assert bits == [0] * gen.lead_of("single") + [1, 0, 0, 0] and all(en)


def test_mc_pattern_gives_the_psd_tool_a_known_peak():
    """The mc bench's short pattern at 100 Mpps, with a known monocycle on each emitted bit,
    is accepted by the PSD tool (enough windows, a regression that is not singular) and reads
    the analytic line peak."""
    bits, en = gen.patterns()["debruijn4"]
    pulse = Monocycle(5.5e9, 2e-15, 0.3e-9)
    vecs = transient(100e6, bits, pulse, en=en)
    tim = psd.Timing(vecs["time"], vecs["v(clk)"], vecs["v(data)"], vecs["v(en)"])
    assert len(tim.charged(tim.tb)) == psd.MIN_WINDOWS
    fig = psd.analyse(vecs)
    assert fig["psd_peak"] == pytest.approx(analytic_peak(pulse, 10e-9), abs=0.01)
    assert fig["f_peak_ghz"] == pytest.approx(5.5, abs=0.05)


def test_companions_drive_their_own_nodes():
    """A companion file drives only its data node, its en node where en moves, and its grid
    nodes, never clk_i, rst_i, data_i or en_i, so that it can sit beside a full pattern file."""
    for name, (kind, rates, nodes) in gen.FILES.items():
        text = (ROOT / f"bench/stim/{name}.inc").read_text()
        sources = [line.split()[:2] for line in text.splitlines()
                   if line.startswith(("V", "B"))]
        grids = [gen.grid_node(nodes[0] if nodes else "data_i", r) for r in rates] \
            if max(rates) <= gen.GRID_MAX_RATE else []
        grids += [gen.charge_grid_node(r) for r in gen.CHARGE_GRIDS.get(name, ())]
        if nodes is None:
            assert sorted(node for _, node in sources) == \
                sorted(["clk_i", "data_i", "en_i", "rst_i"] + grids)
        else:
            assert [node for _, node in sources] == [n for n in nodes if n] + grids


# ---------------------------------------------------------------- step grid

T0 = 100e-12


def grid_of(name, rate):
    """(x, y) table of the grid source of file `name` at `rate`, x in s after t0."""
    text = (ROOT / f"bench/stim/{name}.inc").read_text()
    node = gen.grid_node(gen.FILES[name][2][0] if gen.FILES[name][2] else "data_i", rate)
    start = text.index("B%s %s 0 V = pwl(time - t0," % (node, node))
    body = text[start:].split("pwl(time - t0,", 1)[1]
    body = body[:body.index(")")].replace("\n+", " ")
    values = [float(v) for v in body.split(",")]
    assert len(values) % 2 == 0, "odd number of table values"
    return np.array(values[0::2]), np.array(values[1::2])


def grid_value(table, t):
    """The grid source's value at times t, as ngspice's pwl() gives it inside the table."""
    xs, ys = table
    return np.interp(t - T0, xs, ys)


def test_grid_of_single_pulse():
    # bit 4 is the one 1 bit: it charges in cycle 5. At 500 Mpps the kick window (10 to
    # 11.8 ns after t0) and the discharge window (10.4 to 13.5 ns) merge into one
    xs, ys = grid_of("single", 500)
    assert np.allclose(xs, [-1, 10e-9, 10.05e-9, 13.45e-9, 13.5e-9, 1], rtol=0, atol=1e-15)
    assert list(ys) == [0, 0, 1, 1, 0, 0]


def charge_grid_of(rate):
    """(x, y) table of the single pattern's charge grid at `rate`, x in s after t0."""
    text = (ROOT / "bench/stim/single.inc").read_text()
    node = gen.charge_grid_node(rate)
    start = text.index("B%s %s 0 V = pwl(time - t0," % (node, node))
    body = text[start:].split("pwl(time - t0,", 1)[1]
    body = body[:body.index(")")].replace("\n+", " ")
    values = [float(v) for v in body.split(",")]
    return np.array(values[0::2]), np.array(values[1::2])


@pytest.mark.parametrize("rate, tb", [(1000, 1e-9), (500, 2e-9), (100, 10e-9), (50, 20e-9)])
def test_charge_grid_of_single_pulse(rate, tb):
    # bit 4 charges in cycle 5: from its rising edge 5 tb after t0 to 1.5 ns past its falling
    # edge, 5.25 tb after t0, with 50 ps ramps
    xs, ys = charge_grid_of(rate)
    a, b = 5 * tb, 5.25 * tb + 1.5e-9
    assert np.allclose(xs, [-1, a, a + 50e-12, b - 50e-12, b, 1], rtol=0, atol=1e-15)
    assert list(ys) == [0, 0, 1, 1, 0, 0]


def test_tau_gate_rise_inside_the_charge_grid():
    # the latest gate rise of the tau bench, 0.9 ns after the falling edge (ss_hot, range 1),
    # lies in the flat top of the grid with room to spare; the charge start is in it too
    for rate in gen.CHARGE_GRIDS["single"]:
        tb = 1e-6 / rate
        table = charge_grid_of(rate)
        t = T0 + np.array([5 * tb + 60e-12, 5.25 * tb + 0.9e-9, 5.25 * tb + 1.4e-9])
        assert np.all(grid_value(table, t) == 1), rate
        assert grid_value(table, np.array([T0 + 5 * tb - 10e-12]))[0] == 0


def test_charge_windows_merge_and_refuse_garbage():
    tb = 1e-9
    # two ones in a row at 1 Gpps: the first window runs past the second one's start
    assert np.allclose(gen.charge_windows([0, 0, 1, 1, 0], [1] * 5, tb),
                       [(3 * tb, 4.25 * tb + 1.5e-9)], rtol=0, atol=1e-18)
    # a disabled bit has no window
    assert gen.charge_windows([0, 0, 1, 0], [1, 1, 0, 1], tb) == []
    with pytest.raises(ValueError, match="bit period"):
        gen.charge_windows([0, 0, 1, 0], [1, 1, 1, 1], -1e-9)
    with pytest.raises(ValueError, match="differ in length"):
        gen.charge_windows([0, 0, 1, 0], [1, 1, 1], tb)


def test_charge_grid_refused_in_a_companion(monkeypatch):
    monkeypatch.setitem(gen.CHARGE_GRIDS, "prbs5_data", (100,))
    with pytest.raises(ValueError, match="full pattern files only"):
        gen.texts()


def test_windows_apart_at_low_rate():
    # at 50 Mpps the same bit has a kick window and a separate discharge window
    tb = 20e-9
    assert np.allclose(gen.windows([0, 0, 1, 0], [1, 1, 1, 1], tb),
                       [(3 * tb, 3 * tb + 1.8e-9), (3.25 * tb - 0.1e-9, 3.25 * tb + 3.0e-9)],
                       rtol=0, atol=1e-18)


def gridded_cases():
    return [(name, rate) for name, (_, rates, _) in gen.FILES.items()
            if max(rates) <= gen.GRID_MAX_RATE for rate in rates]


@pytest.mark.parametrize("name,rate", gridded_cases())
def test_grid_only_around_emitted_pulses(name, rate):
    """The grid is 1 in the kick and discharge window of every emitted pulse and 0 through
    the cycles with no pulse near (0 bits, disabled bits, reset); its times rise, as pwl()
    needs."""
    bits, en = gen.patterns()[name]
    ones = [k for k in range(gen.NRESET, len(bits)) if bits[k] and en[k]]
    assert ones
    table = grid_of(name, rate)
    assert np.all(np.diff(table[0]) > 0)
    tb = 1e-6 / rate
    inside = [T0 + (k + 1) * tb + x for k in ones for x in (0.1e-9, 1.7e-9)] + \
             [T0 + (k + 1.25) * tb + x for k in ones for x in (0.0, 1.5e-9, 2.9e-9)]
    assert np.all(grid_value(table, np.array(inside)) == 1)
    # cycles with no charge of their own and no pulse ending within 3.2 ns
    quiet = [k for k in range(len(bits) - 1) if k not in ones and
             all(not 0 <= (k + 1) * tb - (j + 1.25) * tb < 3.2e-9 for j in ones)]
    t = np.array([T0 + (k + 1) * tb + x for k in quiet for x in (-0.2e-9, -0.1e-9)])
    assert np.all(grid_value(table, t) == 0), (name, rate)
    if rate <= 100:
        assert len(quiet) > len(bits) // 4       # the test has quiet cycles to look at


def test_no_grid_above_the_top_rate():
    for name, (_, rates, _) in gen.FILES.items():
        text = (ROOT / f"bench/stim/{name}.inc").read_text()
        assert ("pwl(time - t0," in text) == (max(rates) <= gen.GRID_MAX_RATE), name


def test_no_pulse_no_grid():
    assert gen.grid_lines("grid_0100_i", [0, 0, 1, 1], [0, 0, 0, 0], 100) == \
        ["Bgrid_0100_i grid_0100_i 0 V = 0"]


def test_garbled_grid_requests_fail(monkeypatch):
    with pytest.raises(ValueError, match="differ in length"):
        gen.windows([0, 0, 1, 1], [1, 1, 1], 10e-9)
    with pytest.raises(ValueError, match="bit period"):
        gen.windows([0, 0, 1, 1], [1, 1, 1, 1], 0.0)
    with pytest.raises(ValueError, match="is not data"):
        gen.grid_node("clk5_i", 100)
    with pytest.raises(ValueError, match="no step grid above"):
        gen.grid_lines("grid_1000_i", [0, 0, 1, 0], [1, 1, 1, 1], 1000)
    monkeypatch.setattr(gen, "KICK_WINDOW", (1.8e-9, 0.0))
    with pytest.raises(ValueError, match="shorter than its two"):
        gen.windows([0, 0, 1, 0], [1, 1, 1, 1], 10e-9)
