# ----------------------------------------------------------------------------
#  test_bench_cost.py   tests of the bench cost table
# ----------------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))
import bench_cost  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")
SCRIPT = os.path.join(ROOT, "doc", "bench_cost.py")
START = 1_700_000_000
CORNERS = {"tt", "ss_cold", "ss_hot", "ff_cold"}


def deck_run(spec, bench, point, elapsed):
    run = spec / bench / point
    run.mkdir(parents=True)
    (run / "run.sp").write_text("* run at tt, 1.8 V, 27 C\n.end\n")
    (run / "run.log.cmd").write_text("ngspice -b run.sp\n")
    (run / "run.log").write_text("code = 512\nTotal elapsed time (seconds) = 1.000\n")
    (run / "cosim1").symlink_to(run / "run.sp")
    os.utime(run / "run.sp", (START - 100, START - 100))
    os.utime(run / "run.log.cmd", (START, START))
    os.utime(run / "run.log", (START + elapsed, START + elapsed))
    return run


def command_run(spec, bench, point, elapsed):
    run = spec / bench / point
    run.mkdir(parents=True)
    (run / "header.spice").write_text(f"* {point}\n.param vdd=1.8\n")
    (run / "command.log.cmd").write_text("bash run.sh\n")
    (run / "command.log").write_text("failures = 0\n")
    os.utime(run / "header.spice", (START - 5, START - 5))
    os.utime(run / "command.log.cmd", (START, START))
    os.utime(run / "command.log", (START + elapsed, START + elapsed))


def rows_of(text):
    return {line.split()[0]: line.split()[1:] for line in text.splitlines() if line and line[0].isalpha()}


def test_samples_and_corners_add_up(tmp_path):
    spec = tmp_path / "spec"
    deck_run(spec, "pedestal", "tt_sample_1", 40)
    deck_run(spec, "pedestal", "tt_sample_2", 45.5)
    deck_run(spec, "conv8", "tt", 120)
    deck_run(spec, "conv8", "ss_cold", 200)
    costs = bench_cost.collect(spec, CORNERS)
    assert costs["pedestal"]["tt"] == [pytest.approx(85.5), 2]
    assert costs["conv8"]["ss_cold"] == [pytest.approx(200), 1]

    rows = rows_of(bench_cost.table(costs))
    assert rows["bench"] == ["tt", "ss_cold", "runs", "total"]
    assert rows["conv8"] == ["120", "200", "2", "320"]
    assert rows["pedestal"] == ["86", "2", "86"]
    assert rows["total"] == ["4", "406"]


def test_command_bench_and_post_script_count(tmp_path):
    spec = tmp_path / "spec"
    command_run(spec, "logic", "tt", 7)
    run = deck_run(spec, "noise", "tt", 20)
    (run / "post.log.cmd").write_text("python3 post.py\n")
    (run / "post.log").write_text("qn_fc = 3.7\n")
    os.utime(run / "post.log.cmd", (START + 20, START + 20))
    os.utime(run / "post.log", (START + 23, START + 23))
    costs = bench_cost.collect(spec, CORNERS)
    assert costs["logic"]["tt"][0] == pytest.approx(7)
    assert costs["noise"]["tt"][0] == pytest.approx(23)
    assert bench_cost.table(costs).startswith("Elapsed seconds")


def test_larger_bench_comes_first_either_way(tmp_path):
    for small, large in (("alpha", "beta"), ("beta", "alpha")):
        spec = tmp_path / small / "spec"
        deck_run(spec, small, "tt", 10)
        deck_run(spec, large, "tt", 90)
        names = [line.split()[0] for line in bench_cost.table(bench_cost.collect(spec, CORNERS)).splitlines() if line.strip()]
        assert [name for name in names if name in (small, large)] == [large, small]


def test_run_without_start_fails(tmp_path):
    spec = tmp_path / "spec"
    run = deck_run(spec, "conv8", "tt", 120)
    (run / "run.log.cmd").unlink()
    with pytest.raises(ValueError, match="start"):
        bench_cost.collect(spec, CORNERS)


def test_corner_from_folder_name(tmp_path):
    spec = tmp_path / "spec"
    deck_run(spec, "conv_zin", "ss_cold_cdet_10p", 8)
    deck_run(spec, "conv_zin", "ss_hot_cdet_10p", 9)
    deck_run(spec, "conv_zin", "ss_cold_cdet_50p", 10)
    costs = bench_cost.collect(spec, CORNERS)
    assert costs["conv_zin"]["ss_cold"] == [pytest.approx(18), 2]
    assert costs["conv_zin"]["ss_hot"] == [pytest.approx(9), 1]


def test_run_without_corner_fails(tmp_path):
    spec = tmp_path / "spec"
    deck_run(spec, "conv8", "slow_warm", 120)
    with pytest.raises(ValueError, match="corner"):
        bench_cost.collect(spec, CORNERS)


def test_command_line_prints_table_and_fails_on_empty_folder(tmp_path):
    spec = tmp_path / "build" / "spec"
    deck_run(spec, "conv8", "tt", 120)
    done = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "build")], capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0
    assert rows_of(done.stdout)["conv8"] == ["120", "1", "120"]

    (tmp_path / "empty" / "spec").mkdir(parents=True)
    done = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "empty")], capture_output=True, text=True, cwd=ROOT)
    assert done.returncode != 0
    assert "no bench runs" in done.stderr
