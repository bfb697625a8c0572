from pathlib import Path

import pytest

from frovec import corner_record

LIMITS = """
[[spec]]
name = "phase_error"
figure = "trim.phase_error_deg"
max = 8
[[spec]]
name = "gain_avg"
figure = "trim.gain_avg_db"
min = -2
[[spec]]
name = "gain_avg_low_supply"
figure = "trim.gain_avg_db"
min = -2
at = {vdd = 1.71}
[[spec]]
name = "active_power"
figure = "function.power_mw"
max = 44
corners = ["tt"]
"""


def run_folder(root, bench, name, text, log="command.log"):
    folder = root / "spec" / bench / name
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(".subckt gilbert_core a b\nxpair_ip a b a b sky130_fd_pr__nfet_01v8\n.ends\n")
    (folder / log).write_text(text)
    return folder


@pytest.fixture
def config(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS)
    return path


def test_worst_and_spread_of_unequal_samples_in_both_orders(tmp_path, config):
    for order, values in (("rising", (3.0, 5.0, 9.0)), ("falling", (9.0, 5.0, 3.0))):
        root = tmp_path / order
        run_folder(root, "trim", "tt", f"phase_error_deg = {values[0]}\ngain_avg_db = -1.0\n")
        run_folder(root, "trim", "tt_sample_230001", f"phase_error_deg = {values[1]}\ngain_avg_db = -2.5\n")
        run_folder(root, "trim", "tt_sample_230002", f"phase_error_deg = {values[2]}\ngain_avg_db = -0.5\n")
        runs = corner_record.collect([root])
        limits = corner_record.rows([config])
        stats = corner_record.statistics(runs, limits)
        _, figures = stats[("trim", "tt")]
        count, least, greatest, mean, _, worst = figures["phase_error_deg"]
        assert (count, least, greatest, worst) == (3, 3.0, 9.0, 9.0) and mean == pytest.approx(17 / 3)
        assert figures["gain_avg_db"][5] == -2.5
        missed = {run.sample: corner_record.misses(run, limits) for run in runs}
        failing = [sample for sample, text in missed.items() if text]
        assert len(failing) == 2
        assert any("phase_error: 9" in line for text in missed.values() for line in text)
        assert any("gain_avg: -2.5" in line for text in missed.values() for line in text)


def test_rows_at_another_supply_and_other_corners_are_not_applied(tmp_path, config):
    run_folder(tmp_path, "function", "ss_hot", "power_mw = 50\nstates_ok = 16\n", log="run.log")
    limits = corner_record.rows([config])
    assert [row.name for row in limits] == ["phase_error", "gain_avg", "active_power"]
    (run,) = corner_record.collect([tmp_path])
    assert corner_record.misses(run, limits) == []


def test_a_run_without_figures_or_with_an_error_is_a_failure(tmp_path, config):
    run_folder(tmp_path, "trim", "ff_hot", "ngspice started\nnothing measured\n")
    run_folder(tmp_path, "trim", "tt", "phase_error_deg = 4\nTraceback (most recent call last):\n")
    output = tmp_path / "record.rst"
    runs = corner_record.collect([tmp_path])
    corner_record.write(runs, corner_record.rows([config]), output, None, ["signoff sim x"])
    text = output.read_text()
    assert "no figure printed" in text and "Traceback" in text
    assert "gain_avg: figure gain_avg_db not printed" not in text


def test_a_missing_run_folder_fails(tmp_path):
    with pytest.raises(corner_record.RecordError, match="no run folders"):
        corner_record.collect([tmp_path / "absent"])


def test_the_extracted_core_is_told_from_the_schematic(tmp_path):
    folder = run_folder(tmp_path, "trim", "tt", "phase_error_deg = 4\n")
    (folder / "cells.spice").write_text(".subckt gilbert_core a b\nX0 a b a b sky130_fd_pr__nfet_01v8\n.ends\n")
    (run,) = corner_record.collect([tmp_path])
    assert run.view == "extracted core"


def test_figures_of_a_deck_bench_come_from_its_post_script(tmp_path, config):
    folder = run_folder(tmp_path, "function", "tt", "Circuit: frovec\nNo. of Data Rows : 2000\n", log="run.log")
    (folder / "post.log").write_text("state 0: gain 2.4 dB\nstates_ok = 16\npower_mw = 40.6\n")
    (run,) = corner_record.collect([tmp_path])
    assert run.figures == {"states_ok": 16.0, "power_mw": 40.6} and run.errors == []


def test_no_worst_where_the_row_does_not_apply_at_that_corner(tmp_path, config):
    run_folder(tmp_path, "function", "ff_hot", "power_mw = 46\n", log="post.log")
    run_folder(tmp_path, "function", "tt", "power_mw = 41\n", log="post.log")
    stats = corner_record.statistics(corner_record.collect([tmp_path]), corner_record.rows([config]))
    assert stats[("function", "tt")][1]["power_mw"][5] == 41
    assert corner_record.math.isnan(stats[("function", "ff_hot")][1]["power_mw"][5])
