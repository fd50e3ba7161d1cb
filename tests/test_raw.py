"""hatpulse.raw against ngspice's own output, and on truncated or garbled files."""

import os
import shutil
import subprocess

import numpy as np
import pytest

from conftest import DAMAGE, Blip, damage, transient, write_raw
from hatpulse.raw import RawError, read_raw, read_tran

DECK = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "rc_write.sp")


@pytest.fixture(scope="module")
def ngspice_files(tmp_path_factory):
    """Run tests/cases/rc_write.sp with ngspice (it must be installed: no skip)."""
    d = tmp_path_factory.mktemp("rc")
    assert shutil.which("ngspice"), "ngspice not found: this check cannot run"
    p = subprocess.run(["ngspice", "-b", DECK], cwd=d, capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    return d


def test_ngspice_transient_binary_ascii_and_analytic(ngspice_files):
    """Both formats read the same vectors; v(out) is the RC step 1 - exp(-(t - 1 ns)/1 ns)."""
    b = read_tran(ngspice_files / "rc_tran_bin.raw")
    a = read_tran(ngspice_files / "rc_tran_asc.raw")
    assert b.names == a.names == ["time", "v(in)", "v(out)", "i(v1)"]
    assert len(b["time"]) > 1000
    for n in b.names:
        assert np.allclose(a[n], b[n], rtol=1e-13, atol=1e-25), n
    t, v = b["time"], b["out"]
    on = t > 1.5e-9
    ideal = 1 - np.exp(-(t[on] - 1.0005e-9) / 1e-9)
    assert np.max(np.abs(v[on] - ideal)) < 2e-3
    assert np.max(np.abs(v[t < 0.99e-9])) < 1e-9
    # current into the source's + node: -(1 V - v(out))/1 kohm after the step
    assert np.allclose(b["i(v1)"][on], -(1 - v[on]) / 1e3, rtol=1e-6, atol=1e-12)


def test_ngspice_complex_ac(ngspice_files):
    """Complex plots (re, im pairs) in both formats: v(out) = 1/(1 + j*2*pi*f*RC)."""
    b = read_raw(ngspice_files / "rc_ac_bin.raw")[0]
    a = read_raw(ngspice_files / "rc_ac_asc.raw")[0]
    assert "complex" in b.flags and b.names[0] == "frequency"
    f = b.scale.real
    assert f[0] == pytest.approx(1e6) and f[-1] == pytest.approx(1e11)
    ideal = 1 / (1 + 2j * np.pi * f * 1e-9)
    assert np.allclose(b["v(out)"], ideal, rtol=1e-6, atol=1e-12)
    assert np.allclose(a["out"], b["out"], rtol=1e-13, atol=1e-25)


def test_ngspice_two_plots_and_names(ngspice_files):
    """An appended file holds two plots; read_tran picks the transient; names are found
    with or without v(...) and in any case; a missing name is an error naming the file."""
    path = ngspice_files / "rc_both.raw"
    plots = read_raw(path)
    assert [p.name for p in plots] == ["transient analysis", "ac analysis"]
    tr = read_tran(path)
    assert tr is not None and tr.is_transient
    for name in ("out", "v(out)", "V(OUT)", " Out "):
        assert np.array_equal(tr[name], tr.data["v(out)"])
    assert "i(v1)" in tr and "nosuch" not in tr
    with pytest.raises(RawError, match=r"rc_both\.raw.*no vector 'v\(nosuch\)'"):
        tr["v(nosuch)"]


def test_two_transients_are_refused(ngspice_files, tmp_path):
    """read_tran needs exactly one transient plot: two appended ones are an error."""
    src = open(ngspice_files / "rc_tran_bin.raw", "rb").read()
    path = tmp_path / "two.raw"
    path.write_bytes(src + src)
    assert len(read_raw(path)) == 2
    with pytest.raises(RawError, match=r"two\.raw: 2 transient plots"):
        read_tran(path)


@pytest.mark.parametrize("binary", [True, False], ids=["binary", "ascii"])
def test_writer_round_trip(tmp_path, binary):
    """The test helper's writer, read back exactly (ascii to 15 digits)."""
    vecs = transient(1e9, [1, 0] * 20, Blip(5e-12, 0.0, 0.0), n_edges=20)
    vecs["v(out)"] = np.sin(vecs["time"] * 1e9)
    path = write_raw(tmp_path / "rt.raw", vecs, binary=binary)
    p = read_tran(path)
    for n, v in vecs.items():
        assert np.allclose(p[n], v, rtol=1e-14, atol=1e-30), n


@pytest.mark.parametrize("how", DAMAGE)
@pytest.mark.parametrize("source", ["rc_tran_bin.raw", "rc_tran_asc.raw"])
def test_damaged_ngspice_files_fail(ngspice_files, source, how):
    """Every truncation or garbling of a real ngspice file raises RawError naming the file."""
    bad = damage(ngspice_files / source, how)
    with pytest.raises(RawError) as exc:
        read_raw(bad)
    assert os.path.basename(bad) in str(exc.value)
    assert isinstance(exc.value, ValueError)


@pytest.mark.parametrize("content, what", [
    (None, "cannot read"),
    (b"", "empty file"),
    (open(DECK, "rb").read(), "not an ngspice raw file"),
], ids=["missing", "empty", "deck"])
def test_not_a_raw_file(tmp_path, content, what):
    path = tmp_path / "x.raw"
    if content is not None:
        path.write_bytes(content)
    with pytest.raises(RawError, match=r"x\.raw: " + what):
        read_raw(path)
