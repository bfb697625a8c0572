import json

import numpy as np
import pytest

from frovec import model_record
from frovec.corner_record import RecordError

FITS = [{"gm_full_i": 6.0e-3, "lead_i": 18e-12, "c_qaf": 2.60e-12, "i_full": 160e-6},
        {"gm_full_i": 6.3e-3, "lead_i": 20e-12, "c_qaf": 2.66e-12, "i_full": 160e-6},
        {"gm_full_i": 5.7e-3, "lead_i": 16e-12, "c_qaf": 2.72e-12, "i_full": 160e-6}]
# the trim conditions' fit of each sample moves with its corner fit, and twice as far in gm
SAMPLES = [{"corner": fit, "trim": dict(fit, gm_full_i=2 * fit["gm_full_i"] - 6e-3)} for fit in FITS]


def test_spread_is_relative_for_scales_and_absolute_for_shapes():
    names, deviation = model_record.spread(SAMPLES)
    assert names[:3] == [("corner", "c_qaf"), ("corner", "gm_full_i"), ("corner", "lead_i")]
    assert deviation[:, 1] == pytest.approx([0.0, 0.05, -0.05])
    assert deviation[:, 2] == pytest.approx([0.0, 2e-12, -2e-12])
    assert deviation[:, 0] == pytest.approx([-0.06 / 2.66, 0.0, 0.06 / 2.66])
    assert deviation[:, names.index(("trim", "gm_full_i"))] == pytest.approx([0.0, 0.1, -0.1])


def test_spread_fails_on_a_garbled_sample():
    garbled = [{card: dict(fit) for card, fit in sample.items()} for sample in SAMPLES]
    garbled[1]["trim"]["c_qaf"] = float("nan")
    with pytest.raises(RecordError):
        model_record.spread(garbled)
    zero = [{"corner": dict(fit, gm_full_i=value), "trim": fit} for fit, value in zip(FITS, (1e-3, -1e-3, 0.0))]
    with pytest.raises(RecordError):
        model_record.spread(zero)


def test_draws_keep_a_wide_scale_positive():
    names, deviation = model_record.spread([{"corner": {"c_node": value}, "trim": {"c_node": value}}
                                            for value in (1e-31, 30e-15, 33e-15)])
    parts = model_record.draws({"corner": {"c_node": 20e-15}, "trim": {"c_node": 20e-15}}, names, deviation, 2000, seed=5)
    assert min(corner["c_node"] for _, corner in parts) > 0


def test_draw_moves_each_parameter_its_own_way():
    nominal = {"gm_full_i": 8e-3, "lead_i": 30e-12, "c_qaf": 2.5e-12, "i_full": 160e-6}
    part = model_record.draw({"corner": nominal, "trim": nominal},
                             [("corner", "c_qaf"), ("corner", "gm_full_i"), ("trim", "lead_i")], [0.02, -0.1, 1e-12])
    assert part["corner"]["c_qaf"] == pytest.approx(2.5e-12 * np.exp(0.02))
    assert part["corner"]["gm_full_i"] == pytest.approx(8e-3 * np.exp(-0.1))
    assert part["corner"]["lead_i"] == 30e-12
    assert part["trim"]["lead_i"] == pytest.approx(31e-12)
    assert part["corner"]["i_full"] == 160e-6


def test_draws_keep_the_samples_spread_and_correlation():
    names, deviation = model_record.spread(SAMPLES)
    pair = {"corner": {"gm_full_i": 6e-3, "lead_i": 18e-12, "c_qaf": 2.66e-12},
            "trim": {"gm_full_i": 7e-3, "lead_i": 10e-12, "c_qaf": 2.66e-12}}
    parts = model_record.draws(pair, names, deviation, 4000, seed=3)
    gains = np.array([corner["gm_full_i"] for _, corner in parts])
    leads = np.array([corner["lead_i"] for _, corner in parts])
    assert np.std(np.log(gains / 6e-3)) == pytest.approx(0.05, rel=0.05)
    assert np.corrcoef(np.log(gains), leads)[0, 1] == pytest.approx(1.0, abs=1e-9)
    trims = np.array([trim["gm_full_i"] for trim, _ in parts])
    assert np.allclose(np.log(trims / 7e-3), 2 * np.log(gains / 6e-3))
    again = model_record.draws(pair, names, deviation, 4000, seed=3)
    assert again[17][1]["c_qaf"] == parts[17][1]["c_qaf"]


def write_run(root, name, figures, fit):
    folder = root / "spec" / "model" / name
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("".join(f"{key} = {value}\n" for key, value in figures.items()))
    if fit is not None:
        (folder / "model_fit.json").write_text(fit)


def run_tree(root, samples=3, garbled=None, corners=("tt",), state_agreement=(0.4, 0.9, 0.6)):
    fit = json.dumps(SAMPLES[0])
    for corner in model_record.CORNERS:
        write_run(root, corner, {"agreement_deg": 0.1, "state_agreement_deg": 0.3, "state_difference_min_deg": -0.5,
                                 "state_difference_max_deg": 0.7},
                  garbled if corner == "ss_hot" and garbled else fit)
    for corner in corners:
        for sample in range(samples):
            rms = state_agreement[sample % len(state_agreement)]
            write_run(root, f"{corner}_sample_{sample + 1}",
                      {"agreement_deg": 0.2, "state_agreement_deg": rms, "state_difference_min_deg": -rms,
                       "state_difference_max_deg": 2 * rms}, json.dumps(SAMPLES[sample % 3]))


def test_runs_are_read_per_corner_and_sample(tmp_path):
    run_tree(tmp_path)
    runs, nominal, samples = model_record.load_runs(tmp_path)
    assert sorted(nominal) == sorted(model_record.CORNERS)
    assert len(samples["tt"]) == 3 and len(runs) == 7
    assert samples["ff_hot"] is samples["tt"]
    run_tree(tmp_path / "own", corners=("tt", "ff_hot"))
    _, _, samples = model_record.load_runs(tmp_path / "own")
    assert samples["ff_hot"] is not samples["tt"] and len(samples["ff_hot"]) == 3


def test_runs_fail_when_garbled_missing_or_short(tmp_path):
    run_tree(tmp_path / "garbled", garbled='{"corner": {"c_qaf": 1}')
    with pytest.raises(RecordError):
        model_record.load_runs(tmp_path / "garbled")
    run_tree(tmp_path / "short", samples=2)
    with pytest.raises(RecordError):
        model_record.load_runs(tmp_path / "short")
    with pytest.raises(RecordError):
        model_record.load_runs(tmp_path / "none")


def test_transistor_iip3_must_be_printed(tmp_path):
    folder = tmp_path / "spec" / "iip3" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("fundamental_dbv = -20\n")
    with pytest.raises(RecordError):
        model_record.transistor_iip3(tmp_path)
    (folder / "run.log").write_text("fundamental_dbv = -20\niip3_dbm = -0.75\n")
    assert model_record.transistor_iip3(tmp_path) == -0.75
    assert model_record.transistor_iip3(None) is None


@pytest.mark.parametrize("order", [1, -1])
def test_record_gives_the_worst_part_in_either_order(tmp_path, order):
    run_tree(tmp_path)
    runs, _, samples = model_record.load_runs(tmp_path)
    spreads = {corner: (3, corner == "tt", *model_record.spread(samples[corner])) for corner in model_record.CORNERS}
    after = np.array([1.5, 7.9, 8.3, 2.0])[::order]
    results = {corner: np.column_stack([after, after + 3, np.full(4, 7), np.array([-2, -1, 0, 1])])
               for corner in model_record.CORNERS}
    linearity = {corner: np.linspace(-1.0, 0.5, 16) for corner in model_record.CORNERS}
    output = tmp_path / "record.rst"
    model_record.write(output, tmp_path / "plot.png", ["make model"], runs, spreads, results, linearity, -0.8, 4, 11)
    text = output.read_text()
    draws = text[text.index("Mismatch draws"):]
    row = next(line for line in draws.splitlines() if line.startswith("ss_cold ") and "to" in line)
    assert row.split()[4] == "8.30" and row.split()[5] == "1"
    assert "-0.80 dBm" in text


@pytest.mark.parametrize("agreements", [(0.4, 1.7, 0.6), (1.7, 0.6, 0.4)])
def test_record_gives_the_worst_state_agreement_and_lists_the_miss(tmp_path, agreements):
    run_tree(tmp_path, state_agreement=agreements)
    runs, _, samples = model_record.load_runs(tmp_path)
    spreads = {corner: (3, corner == "tt", *model_record.spread(samples[corner])) for corner in model_record.CORNERS}
    results = {corner: np.column_stack([np.full(4, 2.0), np.full(4, 5.0), np.full(4, 7), np.zeros(4)])
               for corner in model_record.CORNERS}
    linearity = {corner: np.linspace(-1.0, 0.5, 16) for corner in model_record.CORNERS}
    output = tmp_path / "record.rst"
    model_record.write(output, tmp_path / "plot.png", ["make model"], runs, spreads, results, linearity, None, 4, 11)
    text = output.read_text()
    section = text[text.index("State by state"):text.index("Mismatch draws")]
    row = next(line for line in section.splitlines() if line.startswith("tt "))
    assert row.split()[1] == "0.30" and row.split()[6] == "1.70" and row.split()[-1] == "1"
    assert "-1.70 to +3.40" in row
    assert "state-by-state agreement 1.70 deg" in text
