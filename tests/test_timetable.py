import os

import pytest

from docent import timetable
from docent.errors import MeasureError


def make_run(root, bench, name, start, end, cpu="ngspice 5.0\n"):
    folder = root / "spec" / bench / name
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("* deck\n")
    (folder / "run.log").write_text("log\n")
    if cpu is not None:
        (folder / "cpu.txt").write_text(cpu)
    os.utime(folder / "run.sp", (start, start))
    os.utime(folder / "run.log", (end, end))
    if cpu is not None:
        os.utime(folder / "cpu.txt", (end, end))
    return folder


def test_sums_and_longest_in_both_orders(tmp_path):
    make_run(tmp_path, "ac", "tt_code_0", 1000, 1010, "ngspice 9.5\n")
    make_run(tmp_path, "ac", "tt_code_5", 1000, 1030, "ngspice 28.0\n")
    make_run(tmp_path, "trim", "tt_seed_1", 2000, 2100, "bench 120.0\n")
    make_run(tmp_path, "trim", "tt_seed_2", 2000, 2050, "bench 48.0\n")
    rows = {row[0]: row for row in timetable.table(tmp_path)}
    assert rows["ac"][1:] == (2, 40, 37.5, 28.0, "tt_code_5")
    assert rows["trim"][1:] == (2, 150, 168.0, 120.0, "tt_seed_1")


def test_deck_runs_add_up_and_a_command_bench_stands_for_its_children(tmp_path):
    deck = make_run(tmp_path, "ac", "tt", 0, 10, "ngspice 3.0\nngspice 4.5\n")
    assert timetable.cpu_seconds(deck) == 7.5
    command = make_run(tmp_path, "iq", "tt", 0, 10, "ngspice 3.0\nngspice 4.5\nbench 8.25\n")
    assert timetable.cpu_seconds(command) == 8.25


def test_fault_runs_get_their_own_rows(tmp_path):
    make_run(tmp_path, "ac", "tt_code_0", 0, 10)
    make_run(tmp_path / "faults" / "gain_dec_code4" / "run", "ac", "tt_code_4", 0, 20, "ngspice 11\n")
    rows = {row[0]: row for row in timetable.table(tmp_path)}
    assert rows["ac (fault gain_dec_code4)"][1:4] == (1, 20, 11.0)
    assert rows["ac"][3] == 5.0


@pytest.mark.parametrize("text", [None, "", "ngspice\n", "ngspice five\n", "cpu 5\n"])
def test_missing_or_garbled_cpu_fails(tmp_path, text):
    make_run(tmp_path, "ac", "tt_code_0", 1000, 1010, text)
    with pytest.raises(MeasureError):
        timetable.table(tmp_path)


def test_missing_log_fails(tmp_path):
    make_run(tmp_path, "ac", "tt_code_0", 1000, 1010)
    (tmp_path / "spec" / "ac" / "tt_code_0" / "run.log").unlink()
    (tmp_path / "spec" / "ac" / "tt_code_0" / "cpu.txt").unlink()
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
