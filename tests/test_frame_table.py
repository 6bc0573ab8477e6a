# ------------------------------------------------------------------------------
#  test_frame_table.py  Frame readings table
# ------------------------------------------------------------------------------
import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SPEC = importlib.util.spec_from_file_location("frame_table", ROOT / "benches" / "frame_table.py")
frame_table = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(frame_table)


def test_fixture_currents():
    currents = frame_table.detector_currents()
    assert [round(current * 1e9, 6) for current in currents] == [2, 5, 10, 17, 25, 33, 42, 50]


def test_known_log(capsys):
    assert frame_table.main([str(CASES / "frame_run.log")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 9
    pixel0 = lines[1].split()
    assert pixel0[:4] == ["0", "2.0", "0.03990", "0.04000"]
    assert float(pixel0[4]) == pytest.approx(-0.010, abs=1e-9)
    pixel7 = lines[8].split()
    assert pixel7[3] == "1.00000"
    assert float(pixel7[4]) == pytest.approx(-0.400, abs=1e-9)


def test_error_sign_and_scale():
    rows = frame_table.table([10e-9, 50e-9], [0.21, 0.99], 20e-6)
    assert rows[0][3] == pytest.approx(0.2)
    assert rows[0][4] == pytest.approx(1.0)
    assert rows[1][4] == pytest.approx(-1.0)


def test_missing_reading(tmp_path):
    log = tmp_path / "run.log"
    text = (CASES / "frame_run.log").read_text()
    log.write_text(text.replace("signal5_v = 0.65800\n", ""))
    with pytest.raises(frame_table.TableError, match="signal5_v"):
        frame_table.frame_readings(log)
    assert frame_table.main([str(log)]) == 1


def test_garbled_and_repeated_readings(tmp_path):
    log = tmp_path / "run.log"
    text = (CASES / "frame_run.log").read_text()
    log.write_text(text.replace("signal3_v = 0.33900", "signal3_v = 0.3x9"))
    with pytest.raises(frame_table.TableError, match="not a number"):
        frame_table.frame_readings(log)
    log.write_text(text + "signal2_v = 0.2\n")
    with pytest.raises(frame_table.TableError, match="twice"):
        frame_table.frame_readings(log)


def test_missing_log(tmp_path):
    with pytest.raises(frame_table.TableError):
        frame_table.frame_readings(tmp_path / "absent.log")


def test_fixture_missing_a_pixel(tmp_path):
    fixture = tmp_path / "fixture.inc"
    text = frame_table.FIXTURE.read_text()
    fixture.write_text("\n".join(line for line in text.splitlines()
                                 if not line.startswith("ID6")))
    with pytest.raises(frame_table.TableError, match="7 of 8"):
        frame_table.detector_currents(fixture)
