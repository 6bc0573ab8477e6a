# ------------------------------------------------------------------------------
#  test_model_bench.py  Model bench helpers on known inputs
# ------------------------------------------------------------------------------
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import model_bench  # noqa: E402


def test_bank_from_bits():
    figures = {"cbit_0": 0.88e-12, "c_rst": 5e-15}
    for bit in range(5):
        figures[f"cbit_{bit + 1}"] = 0.88e-12 + (1 << bit) * 7.74e-15
    bank = model_bench.bank(figures)
    assert len(bank) == 32
    assert bank[0] == pytest.approx(0.885e-12)
    assert bank[16] == pytest.approx(0.885e-12 + 16 * 7.74e-15)
    assert bank[31] == pytest.approx(0.885e-12 + 31 * 7.74e-15)
    assert bank[5] == pytest.approx(0.885e-12 + 5 * 7.74e-15)


def test_bank_bits_in_order():
    # A heavier bit 0 shows only in the odd codes
    figures = {"cbit_0": 1e-12, "c_rst": 0.0, "cbit_1": 1.01e-12}
    for bit in range(1, 5):
        figures[f"cbit_{bit + 1}"] = 1e-12 + (1 << bit) * 8e-15
    bank = model_bench.bank(figures)
    assert bank[1] == pytest.approx(1.01e-12)
    assert bank[2] == pytest.approx(1.016e-12)
    assert bank[3] == pytest.approx(1.026e-12)


def test_pair_areas():
    text = ("XMN1 G  G DCOM VSS sg13_hv_nmos w=10u l=10u ng=2\n"
            "XMN2 L  G IN   VSS sg13_hv_nmos w=10u l=10u ng=2\n"
            "XMP1 G  P VPIX VPIX sg13_hv_pmos w=5u l=10u\n"
            "XMP2 H  P VPIX VPIX sg13_hv_pmos w=5u l=10u\n")
    assert model_bench.pair_areas(text) == (100.0, 50.0)
    with pytest.raises(model_bench.BenchError, match="not drawn alike"):
        model_bench.pair_areas(text.replace("XMP2 H  P VPIX VPIX sg13_hv_pmos w=5u",
                                            "XMP2 H  P VPIX VPIX sg13_hv_pmos w=10u"))
    with pytest.raises(model_bench.BenchError, match="XMN2"):
        model_bench.pair_areas(text.replace("XMN2", "XMNX"))


def test_static_point():
    good = {"static_vdet_0": 1.2e-4, "static_vdet_1": -3e-5, "static_vdet_2": 1.1e-4}
    assert model_bench.static_point(good) == good
    # An operating point left by the transient fallback, in either order
    for k in range(3):
        bad = dict(good, **{f"static_vdet_{k}": -0.267})
        with pytest.raises(model_bench.BenchError, match="operating point is off"):
            model_bench.static_point(bad)


def test_pixel_netlist_areas():
    text = (ROOT / "cells" / "kaimir_pixel.sp").read_text()
    assert model_bench.pair_areas(text) == (100.0, 50.0)


def test_header_at():
    header = "* tt\n.temp 27\n.param vdd=3.3\n.param vddd=1.2\n"
    moved = model_bench.header_at(header, 3.0, 70.0)
    assert ".temp 70.0" in moved and ".param vdd=3.0" in moved and "vddd=1.2" in moved
    with pytest.raises(model_bench.BenchError):
        model_bench.header_at("* tt\n.param vdd=3.3\n", 3.0, 70.0)


def test_missing_figure_fails(tmp_path, monkeypatch):
    class Done:
        returncode = 0
        stdout = "aol_0 = 1e4\ndeck_done = 1\n"
        stderr = ""
    monkeypatch.setattr(model_bench.subprocess, "run", lambda *a, **k: Done())
    assert model_bench.simulate(tmp_path, "deck", "title\n", ["aol_0"])["aol_0"] == 1e4
    with pytest.raises(model_bench.BenchError, match="no gbw_hz"):
        model_bench.simulate(tmp_path, "deck", "title\n", ["aol_0", "gbw_hz"])
    Done.stdout = "aol_0 = 1e4\n"
    with pytest.raises(model_bench.BenchError, match="deck_done"):
        model_bench.simulate(tmp_path, "deck", "title\n", ["aol_0"])
    Done.stdout = "aol_0 = 1e4\ndeck_done = 1\nError: no such vector\n"
    with pytest.raises(model_bench.BenchError, match="stopped"):
        model_bench.simulate(tmp_path, "deck", "title\n", ["aol_0"])


def test_frame_times_match_the_injection_bench():
    # Frame 9 of the injection bench: window 172 to 192 us, sample at 191.996 us
    start, reset_open, sample, stop = model_bench.frame_times(9)
    assert start == pytest.approx(172e-6)
    assert reset_open == pytest.approx(191.005e-6)
    assert sample == pytest.approx(191.996e-6)
    assert stop == "192.1u"
    assert model_bench.frame_times(5)[2] == pytest.approx(111.996e-6)
