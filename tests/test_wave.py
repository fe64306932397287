"""Tests of meas/vsine_meas/wave.py, the reader of ngspice wrdata files."""

import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "meas"))

from vsine_meas.wave import MeasError, read_wave  # noqa: E402


def case(name):
    return os.path.join(CASES, name)


def run_ngspice(deck, folder):
    exe = shutil.which("ngspice")
    assert exe, "ngspice is needed for the format checks against ngspice itself"
    r = subprocess.run([exe, "-b", case(deck)], cwd=folder, capture_output=True, text=True,
                       timeout=120)
    assert r.returncode == 0, r.stdout + r.stderr


def test_reads_columns_by_name():
    w = read_wave(case("tran_ok.dat"), required=("i3", "vcoil", "iavdd", "idvdd", "ven"))
    assert w.names == ["time", "i3", "vcoil", "iavdd", "idvdd", "ven"]
    assert w.scale_name == "time"
    assert len(w) == 5
    np.testing.assert_array_equal(w.scale, [0.0, 1e-10, 3.5e-10, 1.35e-9, 5.35e-9])
    assert w["vcoil"][4] == pytest.approx(0.2, rel=1e-12)
    assert w["i3"][4] == pytest.approx(-7e-8, rel=1e-12)          # sign kept
    assert w["ven"][2] == pytest.approx(0.6, rel=1e-12)
    assert w["idvdd"][3] == pytest.approx(5.2e-6, rel=1e-12)      # columns not shifted


def test_non_uniform_time_step_kept():
    w = read_wave(case("tran_ok.dat"))
    dt = np.diff(w.scale)
    assert dt.min() == pytest.approx(1e-10) and dt.max() == pytest.approx(4e-9)


def test_expected_scale():
    read_wave(case("tran_ok.dat"), scale="time")
    with pytest.raises(MeasError, match="expected 'frequency'"):
        read_wave(case("tran_ok.dat"), scale="frequency")


def test_complex_vector_pair_becomes_re_im(tmp_path):
    # ngspice writes a complex vector as two columns of one name: real, then imaginary
    p = tmp_path / "lg.dat"
    p.write_text(" frequency       lg              lg             \n"
                 " 1.00000000e+03  9.99999605e+00 -6.28318283e-03 \n"
                 " 1.00000000e+06  7.16956800e+00 -4.50477243e+00 \n")
    w = read_wave(p, scale="frequency", min_points=2)
    assert w.names == ["frequency", "lg_re", "lg_im"]
    assert w["lg_re"].tolist() == [9.99999605, 7.169568]
    assert w["lg_im"].tolist() == [-6.28318283e-3, -4.50477243]


def test_missing_file():
    with pytest.raises(MeasError, match="no such file"):
        read_wave(case("does_not_exist.dat"))


def test_missing_column():
    with pytest.raises(MeasError, match="missing column.*vout"):
        read_wave(case("tran_ok.dat"), required=("i3", "vout"))
    w = read_wave(case("tran_ok.dat"))
    with pytest.raises(MeasError, match="no column 'V\\(coil\\)'"):
        w["V(coil)"]


@pytest.mark.parametrize("name, message", [
    ("tran_nonnumeric.dat", "line 4 is not numeric"),
    ("tran_nonmonotonic.dat", "does not rise at line 4"),
    ("tran_repeated_time.dat", "does not rise at line 4"),
    ("tran_ragged.dat", "line 3 has 2 values"),
    ("tran_truncated.dat", "line 4\\) does not end"),
    ("tran_cut_value.dat", "line 4: value '-2.0000' is not written as the others"),
    ("tran_nan.dat", "line 3 holds a non-finite value"),
    ("tran_short.dat", "2 data rows, at least 3"),
    ("tran_header_only.dat", "0 data rows"),
    ("tran_empty.dat", "empty file"),
    ("tran_no_vecnames.dat", "wr_vecnames"),
    ("tran_no_singlescale.dat", "wr_singlescale"),
])
def test_garbled_files_fail(name, message):
    with pytest.raises(MeasError, match=message):
        read_wave(case(name))


def test_too_few_points_is_counted():
    read_wave(case("tran_ok.dat"), min_points=5)
    with pytest.raises(MeasError, match="5 data rows, at least 6"):
        read_wave(case("tran_ok.dat"), min_points=6)


def test_ngspice_transient_as_written(tmp_path):
    run_ngspice("rc_tran.sp", tmp_path)
    w = read_wave(tmp_path / "rc_tran.dat", required=("vo", "v(in)", "i(V1)", "v(en)"),
                  scale="time")
    assert w.names == ["time", "vo", "v(in)", "i(V1)", "v(en)"]
    t = w.scale
    assert t[-1] == pytest.approx(5e-6)
    np.testing.assert_allclose(w["v(in)"], np.sin(2 * np.pi * 2e6 * t), atol=1e-6)
    # the source current flows out of the + node: i(V1) = -(v(in) - vo)/1k
    np.testing.assert_allclose(w["i(V1)"], -(w["v(in)"] - w["vo"]) / 1e3, atol=1e-9)
    assert np.ptp(np.diff(t)) > 0          # ngspice's step is not uniform here


def test_ngspice_ac_both_forms(tmp_path):
    run_ngspice("rc_ac.sp", tmp_path)
    a = read_wave(tmp_path / "lg_split.dat", scale="frequency")
    b = read_wave(tmp_path / "lg_complex.dat", scale="frequency")
    assert a.names == b.names == ["frequency", "lg_re", "lg_im"]
    np.testing.assert_array_equal(a["lg_re"], b["lg_re"])
    np.testing.assert_array_equal(a["lg_im"], b["lg_im"])
    f = a.scale
    T = 10 / (1 + 1j * f * 2 * np.pi * 1e3 * 100e-12)
    np.testing.assert_allclose(a["lg_re"] + 1j * a["lg_im"], T, rtol=1e-6, atol=1e-9)
