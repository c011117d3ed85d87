import os

import pytest

from docent import timetable
from docent.errors import MeasureError


def make_run(root, bench, name, start, end):
    folder = root / "spec" / bench / name
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("* deck\n")
    (folder / "run.log").write_text("log\n")
    os.utime(folder / "run.sp", (start, start))
    os.utime(folder / "run.log", (end, end))


def test_sums_and_longest_in_both_orders(tmp_path):
    make_run(tmp_path, "ac", "tt_code_0", 1000, 1010)
    make_run(tmp_path, "ac", "tt_code_5", 1000, 1030)
    make_run(tmp_path, "trim", "tt_seed_1", 2000, 2100)
    make_run(tmp_path, "trim", "tt_seed_2", 2000, 2050)
    rows = {row[0]: row for row in timetable.table(tmp_path)}
    assert rows["ac"][1:] == (2, 40, 30, "tt_code_5")
    assert rows["trim"][1:] == (2, 150, 100, "tt_seed_1")


def test_missing_log_fails(tmp_path):
    make_run(tmp_path, "ac", "tt_code_0", 1000, 1010)
    (tmp_path / "spec" / "ac" / "tt_code_0" / "run.log").unlink()
    make_run(tmp_path, "ac", "tt_code_5", 1000, 1010)
    with pytest.raises(MeasureError):
        timetable.table(tmp_path)


def test_empty_run_folder_fails(tmp_path):
    make_run(tmp_path, "ac", "tt_code_0", 1000, 1010)
    (tmp_path / "spec" / "ac" / "tt_code_5").mkdir()
    with pytest.raises(MeasureError):
        timetable.table(tmp_path)


def test_no_spec_folder_fails(tmp_path):
    with pytest.raises(MeasureError):
        timetable.table(tmp_path)
