import numpy as np
import pytest

from frovec import model_fit
from frovec.model_blocks import BlockData, Setting, steering

OMEGA = 2 * np.pi * np.array([2.40e9, 2.45e9, 2.50e9])
GROUPS = {"i_group0": 9.7e-6, "i_group1": 10.2e-6, "i_group2": 20.5e-6, "i_group3": 39.1e-6, "i_group4": 81.3e-6,
          "i_trim_source": 1.21e-6, "i_trim_sink": 1.33e-6}


def dac_points(settings=model_fit.DAC_SETTINGS):
    return {setting: model_fit.dac_currents(GROUPS, setting) for setting in settings}


def test_steering_follows_the_groups():
    assert steering(0) == [0, 0, 0, 0, 0]
    assert steering(4) == [0, 0, 0, 1, 0]
    assert steering(12) == [0, 0, 0, 1, 1]
    assert steering(16) == [1, 1, 1, 1, 1]
    with pytest.raises(ValueError):
        steering(17)


def test_dac_currents_send_the_trim_the_right_way():
    current_i, current_q = model_fit.dac_currents(GROUPS, Setting(8, trim=3))
    assert current_i == pytest.approx(GROUPS["i_group0"] + GROUPS["i_group1"] + GROUPS["i_group2"]
                                      + GROUPS["i_group3"] + 3 * GROUPS["i_trim_source"])
    assert current_q == pytest.approx(GROUPS["i_group4"] - 3 * GROUPS["i_trim_sink"])
    current_i, current_q = model_fit.dac_currents(GROUPS, Setting(8, trim=-2))
    assert current_q == pytest.approx(GROUPS["i_group4"] + 2 * GROUPS["i_trim_source"])


@pytest.mark.parametrize("order", [1, -1])
def test_dac_fit_recovers_every_group_and_the_trim(order):
    points = dict(list(dac_points().items())[::order])
    fitted = model_fit.fit_dac(points)
    for name, value in GROUPS.items():
        assert fitted[name] == pytest.approx(value, rel=1e-9)


def test_dac_fit_fails_on_missing_or_garbled_points():
    with pytest.raises(model_fit.FitError):
        model_fit.fit_dac(dac_points([Setting(0), Setting(4), Setting(8, trim=7)]))
    with pytest.raises(model_fit.FitError):
        model_fit.fit_dac(dac_points([Setting(units) for units in (0, 1, 2, 4, 8, 12, 16)]))
    points = dac_points()
    points[Setting(4)] = (float("nan"), 40e-6)
    with pytest.raises(model_fit.FitError):
        model_fit.fit_dac(points)
    # without the lone units the two 1-unit groups and the 2-unit group can't be told apart
    with pytest.raises(model_fit.FitError):
        model_fit.fit_dac(dac_points([Setting(units) for units in (0, 4, 8, 12, 16)] + [Setting(8, trim=7)]))


@pytest.mark.parametrize("worst", [4, 12])
def test_dac_sum_error_is_the_worst_state(worst):
    points = {units: (160e-6 - units * 10e-6, units * 10e-6) for units in (0, 4, 8, 12, 16)}
    other = 16 - worst
    points[worst] = (points[worst][0], points[worst][1] + 3.2e-6)
    points[other] = (points[other][0], points[other][1] - 1.6e-6)
    assert model_fit.dac_sum_error_pct(points) == pytest.approx(2.0)


def test_dac_sum_error_fails_on_a_missing_or_garbled_split():
    points = {units: (160e-6 - units * 10e-6, units * 10e-6) for units in (0, 4, 8, 16)}
    with pytest.raises(model_fit.FitError):
        model_fit.dac_sum_error_pct(points)
    points[12] = (float("inf"), 0.0)
    with pytest.raises(model_fit.FitError):
        model_fit.dac_sum_error_pct(points)


IDEAL = dict(model_fit.FIXED, c_qaf=2.66e-12, l_qaf=1.59e-9, q_coil=1e9, c_balun=0.0, r_balun=1e9, r_unit=1e12,
             r_switch=1.0, c_switch_on=0.0, c_switch_off=0.0, c_node=0.0)


def test_ideal_qaf_splits_into_quadrature_at_resonance():
    resonance = 1 / np.sqrt(IDEAL["l_qaf"] * IDEAL["c_qaf"])
    parameters = dict(IDEAL, g_base=resonance * IDEAL["c_qaf"] / 2)
    vi, vq, vin = model_fit.qaf_network(parameters, 0, np.zeros(1), np.zeros(1), np.array([resonance]))
    ratio = vq[0] / vi[0]
    assert np.degrees(np.angle(ratio)) == pytest.approx(90.0, abs=0.01)
    assert abs(ratio) == pytest.approx(1.0, abs=1e-3)
    assert abs(vi[0] / vin[0]) == pytest.approx(np.sqrt(2), rel=1e-3)


def test_qtrim_branches_lower_2r_by_their_binary_weight():
    resonance = 1 / np.sqrt(IDEAL["l_qaf"] * IDEAL["c_qaf"])
    omega = np.array([resonance])
    half = resonance * IDEAL["c_qaf"] / 2
    # base branch at half the conductance, QTRIM 5 adds the other half in units of r_unit
    parameters = dict(IDEAL, g_base=half / 2, r_unit=5 / (half / 2), r_switch=1e-6)
    vi, vq, _ = model_fit.qaf_network(parameters, 5, np.zeros(1), np.zeros(1), omega)
    assert np.degrees(np.angle(vq[0] / vi[0])) == pytest.approx(90.0, abs=0.01)
    vi, vq, _ = model_fit.qaf_network(parameters, 4, np.zeros(1), np.zeros(1), omega)
    assert np.degrees(np.angle(vq[0] / vi[0])) < 89.0


QAF_TRUE = {"c_qaf": 2.71e-12, "g_base": 13.1e-3, "r_unit": 1010.0, "c_switch_on": 16e-15, "c_switch_off": 8e-15,
            "c_node": 35e-15}
LOADS = {"c_in_i0": 0.25e-12, "c_in_i1": 0.02e-12, "c_in_i2": -0.04e-12, "g_in_i0": 0.5e-3, "g_in_i1": -1.1e-3,
         "g_in_i2": 0.55e-3, "c_in_q0": 0.27e-12, "c_in_q1": 0.0, "c_in_q2": -0.05e-12, "g_in_q0": 0.4e-3,
         "g_in_q1": -1.2e-3, "g_in_q2": 0.7e-3}


def test_load_fit_recovers_the_quadratics():
    points = {path: [(share, model_fit.input_load(LOADS, path, share, OMEGA)) for share in (0.0, 0.25, 0.5, 0.75, 1.0)]
              for path in ("i", "q")}
    fitted = model_fit.fit_loads(points, OMEGA)
    for name, value in LOADS.items():
        assert fitted[name] == pytest.approx(value, abs=1e-18 if name.startswith("c") else 1e-9)
    with pytest.raises(model_fit.FitError):
        model_fit.fit_loads({"i": points["i"], "q": points["q"][:2]}, OMEGA)


def test_qaf_fit_recovers_a_known_network():
    truth = dict(model_fit.FIXED, c_balun=0.5e-12, **LOADS, **QAF_TRUE)
    cases = []
    for qtrim, share_i, share_q in ((0, 0.5, 0.5), (4, 0.5, 0.5), (8, 0.5, 0.5), (12, 0.5, 0.5), (15, 0.5, 0.5),
                                    (8, 1.0, 0.0), (8, 0.25, 0.75)):
        vi, vq, vin = model_fit.qaf_network(truth, qtrim, model_fit.input_load(truth, "i", share_i, OMEGA),
                                            model_fit.input_load(truth, "q", share_q, OMEGA), OMEGA)
        cases.append((qtrim, share_i, share_q, vi / vin, vq / vin))
    fitted, residual = model_fit.fit_qaf(cases, dict(model_fit.FIXED, c_balun=0.5e-12, **LOADS), OMEGA)
    assert residual < 0.01
    for name in ("c_qaf", "g_base", "r_unit"):
        assert fitted[name] == pytest.approx(QAF_TRUE[name], rel=0.01)


def test_balun_fit_recovers_gm_and_lag():
    truth = dict(model_fit.FIXED, **LOADS, **QAF_TRUE, c_balun=0.6e-12, gm_balun=0.044, tau_balun=6e-12)
    cases = []
    for qtrim in (0, 8, 15):
        _, _, vin = model_fit.qaf_network(truth, qtrim, model_fit.input_load(truth, "i", 0.5, OMEGA),
                                          model_fit.input_load(truth, "q", 0.5, OMEGA), OMEGA)
        cases.append((qtrim, 0.5, 0.5, truth["gm_balun"] * vin / (1 + 1j * OMEGA * truth["tau_balun"])))
    start = dict(model_fit.FIXED, **LOADS, **QAF_TRUE, c_balun=0.3e-12)
    fitted = model_fit.fit_balun(cases, start, OMEGA)
    assert fitted["gm_balun"] == pytest.approx(0.044, rel=1e-3)
    assert fitted["tau_balun"] == pytest.approx(6e-12, rel=1e-2)


PATHS = {"r_load": 500.0, "c_load": 80e-15, "tau_delay": 30e-12}
for _path, _offset in (("i", 0.0), ("q", 0.03)):
    PATHS.update({f"gm_full_{_path}": 6.0e-3 + _offset * 1e-3, f"power_{_path}": 0.86 + _offset,
                  f"bend_{_path}": -0.19, f"tau_quad_{_path}": 7.0e-12, f"lead_{_path}": 18e-12 + _offset * 1e-10,
                  f"g_leak_{_path}": 3e-7, f"c_leak_{_path}": 1.9e-14})
SHARES = (0.0, 0.19, 0.25, 0.31, 0.5, 0.69, 0.75, 0.81, 1.0)


def test_vga_fit_recovers_the_path_laws():
    load = model_fit.load_response(PATHS, OMEGA)
    points = {path: [(share, load * model_fit.path_admittance(PATHS, path, share, OMEGA)) for share in SHARES]
              for path in ("i", "q")}
    fitted, residual = model_fit.fit_vga(points, {"r_load": 500.0}, OMEGA)
    assert residual < 0.01
    for path in ("i", "q"):
        for share in SHARES:
            model = model_fit.load_response(dict(fitted, r_load=500.0), OMEGA) * model_fit.path_admittance(
                dict(fitted, r_load=500.0), path, share, OMEGA)
            assert np.allclose(model, load * model_fit.path_admittance(PATHS, path, share, OMEGA), rtol=1e-4)
    assert fitted["power_q"] - fitted["power_i"] == pytest.approx(0.03, abs=1e-3)


def test_vga_fit_needs_the_leak_point():
    load = model_fit.load_response(PATHS, OMEGA)
    points = {path: [(share, load * model_fit.path_admittance(PATHS, path, share, OMEGA)) for share in SHARES[1:]]
              for path in ("i", "q")}
    with pytest.raises(model_fit.FitError):
        model_fit.fit_vga(points, {"r_load": 500.0}, OMEGA)


def test_quad_pole_lags_the_weak_path():
    low = model_fit.path_admittance(dict(PATHS, g_leak_i=0.0, c_leak_i=0.0, lead_i=0.0), "i", 0.25, OMEGA[1:2])
    full = model_fit.path_admittance(dict(PATHS, g_leak_i=0.0, c_leak_i=0.0, lead_i=0.0), "i", 1.0, OMEGA[1:2])
    lag = np.degrees(np.angle(full / low))[0]
    expected = np.degrees(np.arctan(OMEGA[1] * 14e-12) - np.arctan(OMEGA[1] * 7e-12))
    assert lag == pytest.approx(expected, abs=1e-6)
    assert lag > 0


def test_buffer_fit_recovers_gain_and_pole():
    response = 0.88 / (1 + 1j * OMEGA / (2 * np.pi * 11.8e9))
    fitted = model_fit.fit_buffer([response, response], OMEGA)
    assert fitted["a_buffer"] == pytest.approx(0.88, rel=1e-4)
    assert fitted["f_buffer"] == pytest.approx(11.8e9, rel=1e-3)


def test_path_responses_split_the_two_polarities():
    frequencies = np.array([2.45e9])
    path_i, path_q = np.array([2.0 - 1.5j]), np.array([0.4 + 0.9j])
    vi, vq = np.array([0.7 - 0.1j]), np.array([0.1 + 0.68j])
    data = BlockData(frequencies)
    data.ac[Setting(4, sq=1)] = {"vi": vi, "vq": vq, "vga": path_i * vi + path_q * vq}
    data.ac[Setting(4, sq=0)] = {"vi": 1.01 * vi, "vq": 0.99 * vq, "vga": path_i * 1.01 * vi - path_q * 0.99 * vq}
    found_i, found_q = model_fit.path_responses(data, 4, 0)
    assert np.allclose(found_i, path_i) and np.allclose(found_q, path_q)


def test_linear_range_of_a_square_law_pair():
    assert model_fit.linear_range(10.0) == pytest.approx(np.sqrt(8 / 3) * 0.2)
    assert model_fit.linear_range(20.0) == pytest.approx(model_fit.linear_range(10.0) / 2)
    for garbled in (0.0, -3.0, float("nan")):
        with pytest.raises(model_fit.FitError):
            model_fit.linear_range(garbled)


def test_linearity_fit_finds_the_weak_inversion_floor():
    fitted = model_fit.fit_linearity({"balun": 11.0, "vga_full": 12.0, "vga_quarter": 16.0})
    full = model_fit.linear_range(12.0)
    assert fitted["v_lin_full"] == pytest.approx(full)
    quarter = np.sqrt(fitted["v_lin_weak"] ** 2 + (full ** 2 - fitted["v_lin_weak"] ** 2) * 0.25)
    assert quarter == pytest.approx(model_fit.linear_range(16.0))
    with pytest.raises(model_fit.FitError):
        model_fit.fit_linearity({"balun": 11.0, "vga_full": 12.0, "vga_quarter": 30.0})


def test_rf_input_fit_recovers_the_shunt():
    admittance = 5.2e-3 + 1j * OMEGA * 0.4e-12
    voltage = 1 / (1 + 50 * admittance)
    fitted = model_fit.fit_rf_input([voltage, voltage], OMEGA)
    assert fitted["g_rf_in"] == pytest.approx(5.2e-3, rel=1e-9)
    assert fitted["c_rf_in"] == pytest.approx(0.4e-12, rel=1e-9)
    with pytest.raises(model_fit.FitError):
        model_fit.fit_rf_input([np.zeros(3)], OMEGA)


@pytest.mark.parametrize("order", [1, -1])
def test_agreement_is_the_worse_code_set_by_magnitude(order):
    from frovec.bench_model import agreement
    errors = dict(list({"untrimmed": (2.0, 1.4), "trimmed": (0.8, 1.1)}.items())[::order])
    differences, worst = agreement(errors)
    assert worst == pytest.approx(0.6)
    assert differences["trimmed"] == pytest.approx(0.3)
    errors["trimmed"] = (0.8, 2.0)
    assert agreement(errors)[1] == pytest.approx(1.2)
    with pytest.raises(ValueError):
        agreement({})
    with pytest.raises(ValueError):
        agreement({"untrimmed": (float("nan"), 1.0)})


@pytest.mark.parametrize("group", [0, 3])
def test_dac_unit_error_finds_the_group_off_its_share(group):
    nominal = {f"i_group{index}": units * 10e-6 for index, units in enumerate(model_fit.GROUP_UNITS)}
    assert model_fit.dac_unit_error_pct(nominal) == pytest.approx(0.0, abs=1e-9)
    # one group at half its width: the other groups read high against the smaller mean
    halved = dict(nominal, **{f"i_group{group}": nominal[f"i_group{group}"] / 2})
    units = model_fit.GROUP_UNITS[group]
    unit = (160e-6 - units * 5e-6) / 16
    expected = max(abs(units * 5e-6 / (units * unit) - 1), abs(10e-6 / unit - 1)) * 100
    assert model_fit.dac_unit_error_pct(halved) == pytest.approx(expected)
    assert model_fit.dac_unit_error_pct(halved) > 40


def test_dac_unit_error_fails_without_group_currents():
    with pytest.raises(model_fit.FitError):
        model_fit.dac_unit_error_pct({"i_group0": 10e-6})
    with pytest.raises(model_fit.FitError):
        model_fit.dac_unit_error_pct({f"i_group{index}": float("nan") for index in range(5)})


def ideal_states(columns=2):
    return np.exp(1j * np.radians(22.5 * np.arange(16)))[:, None] * np.ones((1, columns))


@pytest.mark.parametrize("worse", [0, 1])
def test_state_agreement_takes_each_state_against_state_0(worse):
    from frovec.bench_model import state_agreement
    transistors = ideal_states()
    rotation = np.zeros((16, 2))
    rotation[5, worse], rotation[9, worse] = 2.0, -1.0
    rotation[5, 1 - worse] = 0.5
    # a rotation of every state alike is no disagreement
    model = transistors * np.exp(1j * np.radians(rotation + 37.0))
    rms, low, high = state_agreement(model, transistors)
    assert np.isclose(rms, np.sqrt(5.0 / 15.0))
    assert np.isclose(low, -1.0) and np.isclose(high, 2.0)


def test_state_agreement_fails_on_a_missing_state():
    from frovec.bench_model import state_agreement
    transistors = ideal_states()
    with pytest.raises(ValueError):
        state_agreement(transistors[:15], transistors[:15])
