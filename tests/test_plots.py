# ------------------------------------------------------------------------------
#  test_plots.py  Datasheet plot script on a hand-made run
# ------------------------------------------------------------------------------
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "doc" / "plots.py"
CASE = ROOT / "tests" / "cases" / "plots_run"

PNGS = ("plot_output.png", "plot_efficiency.png", "plot_trim.png",
        "plot_settling.png", "plot_loop.png", "plot_noise.png")


def plots(run, out):
    return subprocess.run([sys.executable, str(SCRIPT), str(run), "--out", str(out)],
                          capture_output=True, text=True, timeout=300)


def copy_case(tmp_path):
    run = tmp_path / "kaimir"
    shutil.copytree(CASE, run)
    return run


# Whole run
def test_every_plot_written(tmp_path):
    out = tmp_path / "doc"
    result = plots(CASE, out)
    assert result.returncode == 0, result.stderr
    for name in PNGS:
        assert (out / name).stat().st_size > 10000, name
        assert f"{name}: run {CASE}" in result.stdout
    assert "spec/frame/ss_cold/run.log" in result.stdout


# Missing frame logs
def test_missing_frame_fails(tmp_path):
    run = copy_case(tmp_path)
    shutil.rmtree(run / "spec" / "frame")
    out = tmp_path / "doc"
    result = plots(run, out)
    assert result.returncode != 0
    assert "no frame run at tt" in result.stderr
    assert not (out / "plot_output.png").exists()


def test_missing_figure_fails(tmp_path):
    run = copy_case(tmp_path)
    log = run / "spec" / "frame" / "ff_hot" / "run.log"
    log.write_text(log.read_text().replace("signal5_v", "error: a slot measure did not run\n#"))
    result = plots(run, tmp_path / "doc")
    assert result.returncode != 0
    assert "no signal5_v" in result.stderr


def test_garbled_parameters_fail(tmp_path):
    run = copy_case(tmp_path)
    (run / "spec" / "model" / "tt" / "params.json").write_text("{\"corner\": \"tt\"")
    result = plots(run, tmp_path / "doc")
    assert result.returncode != 0
    assert "params.json" in result.stderr


# A settle log whose step disagrees with its waveform, dark and lit
@pytest.mark.parametrize("old, new, name", [
    ("step_code31_v = ", "step_code31_v = 0.1\n# ", "step_code31_v"),
    ("step_v = 0.995", "step_v = 0.498", "step_v"),
])
def test_stale_settle_wave_fails(tmp_path, old, new, name):
    run = copy_case(tmp_path)
    log = run / "spec" / "settle" / "tt" / "run.log"
    log.write_text(log.read_text().replace(old, new))
    result = plots(run, tmp_path / "doc")
    assert result.returncode != 0
    assert f"disagrees with {name}" in result.stderr


# Layout of signoff sim
def test_sim_layout(tmp_path):
    run = copy_case(tmp_path)
    sim = tmp_path / "kaimir.sim.settle" / "spec"
    sim.mkdir(parents=True)
    shutil.move(run / "spec" / "settle", sim / "settle")
    result = plots(run, tmp_path / "doc")
    assert result.returncode == 0, result.stderr
    assert "kaimir.sim.settle/spec/settle/tt/settle_wave.txt" in result.stdout


# Trim: four hold figures from one run a corner
def test_trim_one_run_a_corner(tmp_path):
    result = plots(CASE, tmp_path / "doc")
    assert result.returncode == 0, result.stderr
    for corner in ("tt", "ss_cold", "ff_hot"):
        assert f"spec/trim/{corner}/command.log" in result.stdout


def test_trim_missing_hold_figure_fails(tmp_path):
    run = copy_case(tmp_path)
    log = run / "spec" / "trim" / "ff_hot" / "command.log"
    log.write_text(log.read_text().replace("gain_error_3v6_70c_pct", "trim_bench: hold failed\n#"))
    result = plots(run, tmp_path / "doc")
    assert result.returncode != 0
    assert "no gain_error_3v6_70c_pct" in result.stderr
    assert not (tmp_path / "doc" / "plot_trim.png").exists()


def test_trim_missing_corner_fails(tmp_path):
    run = copy_case(tmp_path)
    shutil.rmtree(run / "spec" / "trim" / "ss_cold")
    result = plots(run, tmp_path / "doc")
    assert result.returncode != 0
    assert "no trim run at ss_cold" in result.stderr
