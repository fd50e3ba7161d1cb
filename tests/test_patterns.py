"""The benches' stimulus generator (bench/stim/gen_patterns.py): known sequences and timing."""

import importlib.util
import pathlib
import re

import pytest

from conftest import Blip, transient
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
    assert seen == {("prbs7", r) for r in (1000, 500, 250)} | \
        {("prbs5", r) for r in (200, 100, 50)} | \
        {("func_prbs5", r) for r in (1000, 500, 100, 50)} | \
        {("single", 500)}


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
    period = gen.prbs7() if kind == "prbs7" else gen.prbs5()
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


def test_companions_drive_their_own_nodes():
    """A companion file drives only its data node (and en node where en moves), never
    clk_i, rst_i, data_i or en_i, so that it can sit beside a full pattern file."""
    for name, (kind, rates, nodes) in gen.FILES.items():
        text = (ROOT / f"bench/stim/{name}.inc").read_text()
        sources = [line.split()[:2] for line in text.splitlines() if line.startswith("V")]
        if nodes is None:
            assert sorted(node for _, node in sources) == ["clk_i", "data_i", "en_i", "rst_i"]
        else:
            assert [node for _, node in sources] == [n for n in nodes if n]
