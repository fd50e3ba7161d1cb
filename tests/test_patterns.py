"""The benches' stimulus generator (bench/stim/gen_patterns.py): known sequences and timing."""

import importlib.util
import pathlib
import re

import pytest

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
