"""Run a bench's own .control block on a stand-in circuit and read its printed figures."""

import re
import shutil
import subprocess


def control_block(bench):
    text = open(bench).read()
    start, end = text.index(".control"), text.index(".endc") + len(".endc")
    return text[start:end]


def run_deck(tmp_path, deck, names):
    """Figures among names that the deck prints as 'name = value'; a failed measure prints none."""
    assert shutil.which("ngspice"), "ngspice not found: this check cannot run"
    path = tmp_path / "measure.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match and match.group(1) in names:
            figures[match.group(1)] = float(match.group(2))
    return figures
