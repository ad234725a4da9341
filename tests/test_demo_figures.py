"""Short tests of scripts/demo_figures.py on run folders written here."""
import subprocess
import sys
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "demo_figures.py"


def run_folder(top, bench, corner, log, post=None):
    folder = top / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(log)
    if post is not None:
        (folder / "post.log").write_text(post)


def demo(top, *benches):
    return subprocess.run([sys.executable, str(SCRIPT), str(top), *benches], capture_output=True, text=True)


def test_measured_benches_pass_and_print_their_figures(tmp_path):
    run_folder(tmp_path, "function", "tt", "out_err_mv = 0.0103\n", "fold_step_mv = 45.6\n")
    run_folder(tmp_path, "wake", "tt", "Note: done\n", "t_wake_us = 9.5\n")
    done = demo(tmp_path, "function", "wake")
    assert done.returncode == 0, done.stderr
    assert "fold_step_mv" in done.stdout and "t_wake_us" in done.stdout


def test_a_stopped_run_fails_although_it_printed_a_figure(tmp_path):
    run_folder(tmp_path, "offset", "tt", "gb = 33.93\ndoAnalyses: TRAN:  Timestep too small; time = 1e-05\n")
    assert demo(tmp_path, "offset").returncode == 1


def test_a_missing_bench_fails(tmp_path):
    run_folder(tmp_path, "function", "tt", "out_err_mv = 0.0103\n")
    assert demo(tmp_path, "function", "supply").returncode == 1


def test_a_figure_that_is_not_a_number_fails(tmp_path):
    run_folder(tmp_path, "supply", "tt", "idd_on_ua = nan\n")
    assert demo(tmp_path, "supply").returncode == 1


def test_a_run_without_figures_fails(tmp_path):
    run_folder(tmp_path, "wake", "tt", "Note: no figure\n")
    assert demo(tmp_path, "wake").returncode == 1
