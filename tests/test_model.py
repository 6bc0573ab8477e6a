# ------------------------------------------------------------------------------
#  test_model.py  Known answers and bad files for the model
# ------------------------------------------------------------------------------
import json
import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import model  # noqa: E402

CASE = ROOT / "tests" / "cases" / "model_params.json"


@pytest.fixture
def parameters():
    return model.load(CASE)


def edited(tmp_path, change):
    table = json.loads(CASE.read_text())
    change(table)
    path = tmp_path / "params.json"
    path.write_text(json.dumps(table))
    return path


# ---- Known answers ---------------------------------------------------------------
def test_interpolate_inside_and_past_the_ends():
    assert model.interpolate(1.5, [1, 2, 4], [10, 20, 0]) == pytest.approx(15)
    assert model.interpolate(3, [1, 2, 4], [10, 20, 0]) == pytest.approx(10)
    assert model.interpolate(5, [1, 2, 4], [10, 20, 0]) == pytest.approx(-10)
    assert model.interpolate(0, [1, 2, 4], [10, 20, 0]) == pytest.approx(0)


def test_injected_current_with_input_conductance(parameters):
    # V_IN = 1 mV / (1 + 1 / (1 uS x 100 Mohm)) = 0.990099 mV, so 9.90099 pA are lost
    assert model.injected_current(30e-9, 100e6, parameters) == pytest.approx(
        30e-9 - 9.90099e-12, rel=1e-6)
    # 10 Mohm: V_IN = 1 mV / 1.1, 90.909 pA of 2 nA lost
    assert model.efficiency(2e-9, 10e6, parameters) == pytest.approx(1 - 90.909e-12 / 2e-9,
                                                                     rel=1e-5)


def test_efficiency_figure_counts_excess_as_loss(parameters):
    low = model.efficiency_figure_pct(2e-9, 10e6, parameters)
    parameters["pixel_v_det"] = [-1e-3] * 3
    high = model.efficiency_figure_pct(2e-9, 10e6, parameters)
    assert model.efficiency(2e-9, 10e6, parameters) > 1
    assert high == pytest.approx(low)
    assert low == pytest.approx(100 * (1 - 90.909e-12 / 2e-9), rel=1e-6)


def test_sample_known_answer(parameters):
    # Q = 600 fC (1 - 9.90099 pA / 30 nA) - 5 fC; C_FB = 1 pF; A beta = 1e4 / 8
    charge = 600e-15 * (1 - 9.90099e-12 / 30e-9) - 5e-15
    expected = charge / (1e-12 * (1 + 8 / 1e4)) + 0.002
    assert model.sample(30e-9, parameters) == pytest.approx(expected, rel=1e-6)
    assert expected == pytest.approx(0.5963265, rel=1e-6)


def test_sample_at_another_code(parameters):
    # Code 20: C_FB = 1.032 pF, C_SUM = 8.032 pF
    charge = 600e-15 * (1 - 9.90099e-12 / 30e-9) - 5e-15
    beta = 1.032 / 8.032
    expected = charge / (1.032e-12 * (1 + 1 / (1e4 * beta))) + 0.002
    assert model.sample(30e-9, parameters, code=20) == pytest.approx(expected, rel=1e-6)


def test_lower_gain_at_the_top_lowers_the_sample(parameters):
    flat = model.sample(50e-9, parameters)
    model.point(parameters)["a_ol"] = [1e4, 1e4, 100.0]
    # A_OL about 500 at 0.98 V, so 1 / (A beta) takes about 1.6%
    assert flat * (1 - 0.03) < model.sample(50e-9, parameters) < flat * (1 - 0.01)
    assert model.inl_pct([2e-9, 10e-9, 25e-9, 50e-9], parameters) > 0.1


def test_inl_of_a_straight_channel_is_zero(parameters):
    assert model.inl_pct([2e-9, 5e-9, 10e-9, 17e-9, 25e-9, 33e-9, 42e-9, 50e-9],
                         parameters) == pytest.approx(0, abs=1e-9)


def test_frame_error(parameters):
    expected = 100 * (model.sample(50e-9, parameters) - 1.0)
    assert model.frame_error_pct(50e-9, parameters) == pytest.approx(expected)
    assert expected < 0


def test_detector_bias_sigma(parameters):
    # sqrt(2) x sqrt((7.0 / 10)^2 + (4.5 / sqrt(50))^2) mV
    assert model.detector_bias_sigma(parameters) == pytest.approx(1.33791e-3, rel=1e-4)
    parameters["pair_area_n"] = 400.0
    assert model.detector_bias_sigma(parameters) == pytest.approx(
        math.sqrt(2) * math.hypot(0.35, 4.5 / math.sqrt(50)) * 1e-3, rel=1e-6)


def test_trim_code_and_held_error(parameters):
    assert model.trim_code(parameters) == 16
    # 70 C and 3.0 V holds every C_FB 1% larger in the same C_SUM
    expected = 100 * (1 / (1.01 * (1 + 8 / (1e4 * 1.01))) - 1)
    assert model.trimmed_gain_error_pct(parameters, 3.0, 70.0) == pytest.approx(expected,
                                                                                rel=1e-6)
    assert model.trimmed_gain_error_pct(parameters, 3.6, 70.0) == pytest.approx(-0.0799,
                                                                                abs=1e-3)


def test_trim_code_follows_a_slow_bank(parameters):
    for block in parameters["points"]:
        block["c_fb"] = [c * 1.05 for c in block["c_fb"]]
    # 1.05 x (1 pF + (code - 16) 8 fF) nearest 1 pF at code 10
    assert model.trim_code(parameters) == 10


def test_noise_terms(parameters):
    terms = model.noise_terms(parameters, 10e-9)
    kelvin = 300.15
    assert terms["C_FB reset"] == pytest.approx(
        math.sqrt(1.380649e-23 * kelvin * 1e-12) / 1.602176634e-19, rel=1e-6)
    assert terms["C_FB reset"] == pytest.approx(401.7, abs=0.5)
    assert terms["C_INT reset, two frames"] == pytest.approx(
        terms["C_FB reset"] * 2, rel=1e-6)
    assert terms["pixel mirror on C_INT"] == pytest.approx(math.sqrt(2 * 1e-8 * 2e-5 / 1.602176634e-19))
    bus = 5e-12 * 1e-8 * math.sqrt(math.pi / 2 * 2.5e7 * 3 / 7) / 1.602176634e-19
    assert terms["bus reset through the amplifier"] == pytest.approx(bus, rel=1e-6)
    amplifier = 8e-12 * 1e-8 * math.sqrt(math.pi / 2 * 2.5e7 / 8) / 1.602176634e-19
    assert terms["amplifier over the readout band"] == pytest.approx(amplifier, rel=1e-6)
    assert model.noise_total(parameters, 10e-9) == pytest.approx(
        math.sqrt(sum(value ** 2 for value in terms.values())))


def test_point_lookup(parameters):
    assert model.point(parameters, 3.0, 70.0)["c_fb"][16] == pytest.approx(1.01e-12)
    with pytest.raises(KeyError):
        model.point(parameters, 3.1, 27.0)


# ---- Bad parameter files ---------------------------------------------------------
def test_missing_file_fails(tmp_path):
    with pytest.raises(model.ParameterError, match="params.json"):
        model.load(tmp_path / "params.json")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "params.json"
    path.write_text(CASE.read_text()[:200])
    with pytest.raises(model.ParameterError, match="not JSON"):
        model.load(path)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "params.json"
    path.write_text("")
    with pytest.raises(model.ParameterError):
        model.load(path)


@pytest.mark.parametrize("change, message", [
    (lambda t: t.pop("v_os"), "lacks v_os"),
    (lambda t: t.update(extra=1), "unknown keys extra"),
    (lambda t: t.update(v_os="2m"), "v_os is not a finite number"),
    (lambda t: t.update(gbw=float("nan")), "gbw is not a finite number"),
    (lambda t: t.update(gbw=-1.0), "gbw is not positive"),
    (lambda t: t.update(pixel_q_sel=[0.0, 0.0]), "pixel_q_sel has 2 values"),
    (lambda t: t.update(pixel_current=[1e-8, 2e-9, 5e-8]), "not positive and rising"),
    (lambda t: t["points"][0]["c_fb"].pop(), "c_fb has 31 values"),
    (lambda t: t["points"][0].update(c_fb=[1e-9] * 32), "outside 0.5 to 2 pF"),
    (lambda t: t["points"][0].update(a_ol=[1e4, 1e4, 0.5]), "gain of 1 or less"),
    (lambda t: t["points"][0].update(a_ol_v=[1.0, 0.5, -0.05]), "rising order"),
    (lambda t: t["points"][0].update(c_sum=1e-12), "c_sum is not larger"),
    (lambda t: t["points"].pop(0), "3.3 V and 27 C|corner's own supply"),
    (lambda t: t.update(points=[]), "points is not a list"),
    (lambda t: t["points"][1].update(vdd=True), "vdd is not a finite number"),
])
def test_bad_parameters_fail(tmp_path, change, message):
    with pytest.raises(model.ParameterError, match=message):
        model.load(edited(tmp_path, change))


def test_case_file_loads():
    parameters = model.load(CASE)
    assert parameters["corner"] == "tt"
    assert len(parameters["points"]) == 5
