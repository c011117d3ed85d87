"""bench/thd_seeds.py on run folders laid out as signoff's samples leave them."""
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run_folder(folder, name, switch, seed, post):
    path = folder / name
    path.mkdir(parents=True)
    (path / "run.sp").write_text(f"* thd\n.param MC_MM_SWITCH={switch}\n.option seed={seed} \n.param MC_MM_SWITCH={switch}\n")
    if post is not None:
        (path / "post.log").write_text(post)


def read(folder, count):
    return subprocess.run([sys.executable, str(ROOT / "bench/thd_seeds.py"), str(folder), str(count)],
                          capture_output=True, text=True)


def samples(folder, values):
    run_folder(folder, "tt", 0, 1, "thd_db = -92.835\n")
    for seed, value in enumerate(values, 1):
        run_folder(folder, f"tt_sample_{seed}", 1, seed, f"thd_db = {value}\n")


def test_per_seed_and_worst(tmp_path):
    samples(tmp_path, [-96.0, -90.5, -93.0])
    done = read(tmp_path, 3)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert lines[:3] == ["thd_db seed 1 = -96.000", "thd_db seed 2 = -90.500", "thd_db seed 3 = -93.000"]
    assert "thd_db without mismatch = -92.835" in lines
    assert lines[-1] == "thd_db worst of 3 seeds = -90.500"


def test_missing_sample_fails(tmp_path):
    samples(tmp_path, [-96.0, -90.5])
    done = read(tmp_path, 3)
    assert done.returncode == 1 and not done.stdout


def test_sample_without_mismatch_fails(tmp_path):
    samples(tmp_path, [-96.0])
    run_folder(tmp_path, "tt_sample_2", 0, 2, "thd_db = -99.0\n")
    done = read(tmp_path, 2)
    assert done.returncode == 1 and "without mismatch" in done.stderr


def test_sample_without_figure_fails(tmp_path):
    samples(tmp_path, [-96.0])
    run_folder(tmp_path, "tt_sample_2", 1, 2, "thd: error: fewer than 4 periods\n")
    done = read(tmp_path, 2)
    assert done.returncode == 1 and not done.stdout


def test_repeated_seed_fails(tmp_path):
    samples(tmp_path, [-96.0])
    run_folder(tmp_path, "tt_sample_2", 1, 1, "thd_db = -95.0\n")
    done = read(tmp_path, 2)
    assert done.returncode == 1
