import json
import shutil
from pathlib import Path

import numpy as np
import pytest

from frovec import model, model_fit, phase
from frovec.model_blocks import Setting, use_circuit
from frovec.ngspice import Session, SimulationError

CASES = Path(__file__).resolve().parent / "cases"
FREQUENCIES = np.array([2.40e9, 2.45e9, 2.50e9])

# the phase table of doc/architecture.rst, section Decoder outputs: units on Q, SI, SQ
TABLE = [(0, 1, 1), (4, 1, 1), (8, 1, 1), (12, 1, 1), (16, 1, 1), (12, 0, 1), (8, 0, 1), (4, 0, 1),
         (0, 0, 0), (4, 0, 0), (8, 0, 0), (12, 0, 0), (16, 0, 0), (12, 1, 0), (8, 1, 0), (4, 1, 0)]


@pytest.mark.parametrize("state", range(16))
def test_decode_follows_the_phase_table(state):
    units, si, sq = TABLE[state]
    levels = model.decode(state, -3, 9)
    groups = sum(weight * levels[f"st{bit}"] for bit, weight in enumerate((1, 1, 2, 4, 8)))
    assert groups == units
    assert (levels["si"], levels["sib"], levels["sq"], levels["sqb"]) == (si, 1 - si, sq, 1 - sq)
    assert [levels[f"qt{bit}"] for bit in range(4)] == [1, 0, 0, 1]
    trimmed = sum(levels[f"tm{bit}"] << bit for bit in range(4))
    assert trimmed == (3 if state % 4 else 0)
    assert levels["tdir"] == 0


def test_decode_sends_a_positive_trim_to_i_in_mixed_states_only():
    assert model.decode(1, 5, 0)["tdir"] == 1
    assert model.decode(4, 5, 0)["tdir"] == 0
    assert sum(model.decode(4, 5, 0)[f"tm{bit}"] for bit in range(4)) == 0
    with pytest.raises(ValueError):
        model.decode(16, 0, 0)
    with pytest.raises(ValueError):
        model.decode(0, 8, 0)


class ListingSession:
    def __init__(self, lines):
        self.lines = lines
        self.chosen = None

    def command(self, text):
        if text == "setcirc":
            return self.lines
        self.chosen = text
        return []


def test_circuits_are_chosen_by_title():
    session = ListingSession(["List of circuits loaded:", "Current\t1\t* frovec model array",
                              "\t2\t* frovec macro, ac", "\t3\t* frovec blocks for the model fit"])
    use_circuit(session, "* frovec macro, AC")
    assert session.chosen == "setcirc 2"
    with pytest.raises(SimulationError):
        use_circuit(session, "* frovec macro, DC")


def expected_response(parameters, state, trim_code, qtrim, omega):
    """The model's AC response composed from the fit's own network and path laws."""
    units = model.units_q(state)
    share_i, share_q = (current / parameters["i_full"] for current in
                        model_fit.dac_currents(parameters, Setting(units, trim=trim_code if state % 4 else 0)))
    levels = model.decode(state, trim_code, qtrim)
    vi, vq, _ = model_fit.qaf_network(parameters, qtrim, model_fit.input_load(parameters, "i", share_i, omega),
                                      model_fit.input_load(parameters, "q", share_q, omega), omega)
    drive = parameters["gm_balun"] / (1 + 1j * omega * parameters["tau_balun"])
    paths = ((levels["si"] - levels["sib"]) * model_fit.path_admittance(parameters, "i", share_i, omega) * vi
             + (levels["sq"] - levels["sqb"]) * model_fit.path_admittance(parameters, "q", share_q, omega) * vq)
    buffer = parameters["a_buffer"] / (1 + 1j * omega / (2 * np.pi * parameters["f_buffer"]))
    return drive * paths * model_fit.load_response(parameters, omega) * buffer


@pytest.fixture(scope="module")
def array(tmp_path_factory):
    if shutil.which("openvaf") is None:
        pytest.fail("openvaf is not installed")
    folder = tmp_path_factory.mktemp("model")
    session = Session(folder)
    session.command(f"osdi {model.compile_model(folder)}")
    array = model.ModelArray(session)
    parameters = json.loads((CASES / "model_fit_tt.json").read_text())
    array.parameters(parameters, parameters)
    yield array, parameters
    session.close()


@pytest.mark.parametrize("codes", [(8, 0), (5, -3), (12, 6)])
def test_verilog_a_matches_the_fit_network(array, codes):
    array, parameters = array
    response = array.sweep(*codes, FREQUENCIES)
    omega = 2 * np.pi * FREQUENCIES
    for state in range(phase.STATES):
        expected = expected_response(parameters, state, codes[1], codes[0], omega)
        assert np.allclose(response[state], expected, rtol=1e-6), f"state {state}"


def test_model_trim_search_lands_on_the_tt_codes(array):
    array, parameters = array
    qtrim, step, code, error = array.search()
    assert (qtrim, code) == (7, -2)
    assert abs(step - 90) < 1.5 and error < 1.0


def test_state_k_plus_8_is_the_negative_of_state_k(array):
    array, _ = array
    response = array.sweep(8, 0, FREQUENCIES)
    assert np.allclose(response[8:], -response[:8], rtol=1e-9)
