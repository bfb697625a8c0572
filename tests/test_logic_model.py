import shutil

import numpy as np
import pytest

from frovec import bench_logic, logic, model, phase
from frovec.ngspice import SimulationError


def ideal_responses(step_deg=phase.STEP_DEG, trim_moves=(-1.0, 1.0), qtrim_moves=(1.0, -1.0)):
    responses = {f"state {state}": np.exp(1j * np.radians(step_deg * state)) for state in range(phase.STATES)}
    reference = responses[f"state {logic.MOVED_STATE}"]
    for (plus, minus, _, _), moves in zip(logic.MOVES, (trim_moves, qtrim_moves)):
        responses[plus] = reference * np.exp(1j * np.radians(moves[0]))
        responses[minus] = reference * np.exp(1j * np.radians(moves[1]))
    return responses


def test_ideal_states_pass():
    assert logic.model_misses(ideal_responses()) == []


@pytest.mark.parametrize("step_deg", [2 * phase.STEP_DEG, -phase.STEP_DEG, 0.4 * phase.STEP_DEG])
def test_wrong_steps_miss_every_state(step_deg):
    missed = logic.model_misses(ideal_responses(step_deg=step_deg))
    assert len(missed) == phase.STATES and all("step from state" in line for line in missed)


@pytest.mark.parametrize("shift_deg, misses", [(11.0, 0), (-11.0, 0), (12.0, 2), (-12.0, 2)])
def test_a_shifted_state_misses_both_of_its_steps(shift_deg, misses):
    responses = ideal_responses()
    responses["state 5"] *= np.exp(1j * np.radians(shift_deg))
    missed = logic.model_misses(responses)
    assert len(missed) == misses and all(line.startswith(("model state 5:", "model state 6:")) for line in missed)


def test_one_loud_state_misses_once():
    # +4 dB on one state lifts the mean by 0.25 dB, so that state is 3.75 dB off and the rest 0.25 dB
    responses = ideal_responses()
    responses["state 9"] *= 10 ** (4 / 20)
    missed = logic.model_misses(responses)
    assert len(missed) == 1 and missed[0].startswith("model state 9:")
    states = np.array([responses[f"state {state}"] for state in range(phase.STATES)])
    assert phase.states_ok(states) == phase.STATES - 1


@pytest.mark.parametrize("trim_moves, qtrim_moves, misses", [
    ((-1.0, 1.0), (1.0, -1.0), 0), ((1.0, -1.0), (-1.0, 1.0), 0),
    ((2.0, 1.0), (1.0, -1.0), 1), ((-1.0, -2.0), (1.0, -1.0), 1),
    ((-1.0, 1.0), (0.0, -3.0), 1), ((0.0, 0.0), (0.0, 0.0), 2)])
def test_trim_moves_must_be_opposite(trim_moves, qtrim_moves, misses):
    assert len(logic.model_misses(ideal_responses(trim_moves=trim_moves, qtrim_moves=qtrim_moves))) == misses


def test_a_case_with_no_output_fails():
    responses = ideal_responses()
    responses["state 4"] = 0j
    responses["QTRIM 0"] = complex("nan")
    missed = logic.model_misses(responses)
    assert missed == ["model state 4: no output", "model QTRIM 0: no output",
                      "model states: steps and gains not judged, because a state has no output",
                      "model state 2: QTRIM 15 and QTRIM 0 not judged, because a case has no output"]


def test_pin_levels_of_a_row():
    row = {"st": "11000", "si": 1, "sib": 0, "sq": 0, "sqb": 1, "tm": 5, "tdir": 1, "qt": 9, "ena": 1}
    levels = logic.pin_levels(row)
    assert sorted(levels) == sorted(model.CODE_PINS)
    assert [levels[f"st{bit}"] for bit in range(5)] == [0, 0, 0, 1, 1]
    assert [levels[f"tm{bit}"] for bit in range(4)] == [1, 0, 1, 0]
    assert [levels[f"qt{bit}"] for bit in range(4)] == [1, 0, 0, 1]
    assert (levels["si"], levels["sib"], levels["sq"], levels["sqb"], levels["tdir"]) == (1, 0, 0, 1, 1)


@pytest.fixture(scope="module")
def decoded(tmp_path_factory):
    """decoded_states.csv of the RTL walk."""
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    folder = tmp_path_factory.mktemp("walk")
    operations = logic.walk()
    samples, missed = bench_logic.walk_view(folder, "rtl", operations, logic.expected_samples(operations))
    assert missed == []
    path = folder / "decoded_states.csv"
    logic.write_decoded(path, operations, samples)
    return path


def edited(source, folder, codes, **fields):
    """A copy of a decoded-state file with some fields of the row at (PHASE, TRIM, QTRIM) replaced."""
    rows = logic.read_decoded(source)
    for row in rows:
        if (row["phase"], row["trim"], row["qtrim"]) == codes:
            row.update(fields)
    path = folder / "decoded_states.csv"
    path.write_text(",".join(logic.DECODED_HEADER) + "\n" + "".join(
        ",".join(str(row[name]) for name in logic.DECODED_HEADER) + "\n" for row in rows))
    return path


def test_decoded_cases_match_the_model_decoding(decoded):
    rows, missing = logic.model_rows(logic.read_decoded(decoded))
    assert missing == [] and len(rows) == 20
    for label, state, trim_code, qtrim in logic.model_cases():
        assert logic.pin_levels(rows[label]) == model.decode(state, logic.signed_trim(trim_code), qtrim)


def test_model_passes_on_the_decoded_bits(decoded, tmp_path):
    assert bench_logic.model_check(tmp_path, decoded) == 0


def test_swapped_quad_polarity_fails(decoded, tmp_path, capsys):
    # state 5 with the I quad positive lands at 67.5 deg, a step of -22.5 deg from state 4
    path = edited(decoded, tmp_path, (5, 0, 8), si=1, sib=0)
    assert bench_logic.model_check(tmp_path, path) == 2
    printed = capsys.readouterr().out
    assert "model state 5: step from state 4 -" in printed and "model state 6: step from state 5 +" in printed


def test_wrong_steering_group_fails(decoded, tmp_path, capsys):
    # state 1 with ST2 (2 units) in place of ST3 (4 units) steps by about 8 deg from state 0
    path = edited(decoded, tmp_path, (1, 0, 8), st="00100")
    assert bench_logic.model_check(tmp_path, path) >= 1
    assert "model state 1: step from state 0 +" in capsys.readouterr().out


def test_trim_direction_slip_fails(decoded, tmp_path):
    path = edited(decoded, tmp_path, (2, 7, 8), tdir=0)
    assert bench_logic.model_check(tmp_path, path) == 1


def test_a_missing_case_is_a_failure(decoded, tmp_path):
    rows = decoded.read_text().splitlines()
    path = tmp_path / "decoded_states.csv"
    path.write_text("\n".join(line for line in rows if not line.startswith("2,8,8,")) + "\n")
    assert bench_logic.model_check(tmp_path, path) == 1


@pytest.mark.parametrize("damage", ["header", "field", "short", "bit"])
def test_a_garbled_table_fails(decoded, tmp_path, damage):
    lines = decoded.read_text().splitlines()
    if damage == "header":
        lines[0] = lines[0].replace("sib", "sb")
    elif damage == "field":
        lines[3] = lines[3].replace(",1,", ",x,", 1)
    elif damage == "short":
        lines[3] = lines[3][:lines[3].rindex(",")]
    else:
        lines[3] = lines[3].replace(lines[3].split(",")[3], "0120", 1)
    path = tmp_path / "decoded_states.csv"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(logic.BenchOutputError):
        bench_logic.model_check(tmp_path, path)


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(OSError):
        bench_logic.model_check(tmp_path, tmp_path / "decoded_states.csv")


def test_no_compiler_fails(decoded, tmp_path, monkeypatch):
    monkeypatch.setattr(model.shutil, "which", lambda name: None)
    with pytest.raises(SimulationError, match="openvaf"):
        bench_logic.model_check(tmp_path, decoded)


def test_a_compile_error_fails(decoded, tmp_path, monkeypatch):
    broken = tmp_path / "frovec.va"
    broken.write_text(model.SOURCE.read_text().replace("endmodule", ""))
    monkeypatch.setattr(model, "SOURCE", broken)
    with pytest.raises(SimulationError, match="openvaf failed"):
        bench_logic.model_check(tmp_path, decoded)
