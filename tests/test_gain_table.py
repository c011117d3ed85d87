import pytest

from docent.errors import MeasureError
from docent.gain_table import read, tables


def write_runs(spec, corners, skip=None):
    for corner in corners:
        for code in range(6):
            ac = spec / "ac" / f"{corner}_code_{code}"
            ac.mkdir(parents=True)
            (ac / "run.log").write_text(f"noise line\ngain_err_db = {0.01 * (code + 1)}\n")
            fine = spec / "fine" / f"{corner}_code_{code}"
            fine.mkdir(parents=True)
            lines = [f"gain_err_db_f{f} = {0.02 * f + (0.001 if corner == 'ss_hot' else 0)}" for f in range(1, 6)
                     if (corner, code, f) != skip]
            lines.append(f"bw_khz = {30 + code - (5 if corner == 'ss_hot' else 0)}")
            (fine / "run.log").write_text("\n".join(lines) + "\n")


def test_table_takes_the_worst_corner(tmp_path):
    write_runs(tmp_path, ["tt", "ss_hot"])
    text = tables(*read(tmp_path))
    assert "| 5 (x32) | 0.060 (tt) | 0.021 (ss_hot)" in text
    assert "| 0 (x1) | 25.0 | ss_hot |" in text
    assert "Corners read: ss_hot, tt." in text


def test_missing_figure_fails(tmp_path):
    write_runs(tmp_path, ["tt"], skip=("tt", 3, 2))
    with pytest.raises(MeasureError, match="code 3: no figure for 2"):
        read(tmp_path)


def test_missing_run_fails(tmp_path):
    write_runs(tmp_path, ["tt"])
    (tmp_path / "fine" / "tt_code_4" / "run.log").unlink()
    with pytest.raises(MeasureError, match="no run at tt, code 4"):
        read(tmp_path)
