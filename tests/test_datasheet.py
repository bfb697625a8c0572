import json
import shutil
from pathlib import Path

import pytest

from tools import datasheet

CASES = Path(__file__).resolve().parent / "cases" / "datasheet"


@pytest.fixture
def project(tmp_path):
    root = tmp_path / "project"
    shutil.copytree(CASES / "project", root)
    for path, _, _ in datasheet.PLOTS:
        (root / path).parent.mkdir(parents=True, exist_ok=True)
        (root / path).write_bytes(b"")
    for name in ("frovec_report.json", "gilbert_core_report.json", "corner_record.rst", "model_record.rst"):
        shutil.copy(CASES / name, tmp_path / name)
    shutil.copytree(CASES / "run_folders", tmp_path / "spec")
    return root


def generate(project, **changes):
    folder = project.parent
    paths = {"frovec_report": folder / "frovec_report.json", "core_report": folder / "gilbert_core_report.json",
             "corner_record": folder / "corner_record.rst", "model_record": folder / "model_record.rst"}
    paths.update(changes)
    out = folder / "datasheet.md"
    argv = ["--root", str(project), "--out", str(out)]
    for key, path in paths.items():
        argv += [f"--{key.replace('_', '-')}", str(path)]
    datasheet.main(argv)
    return out.read_text()


def edit_report(path, change):
    report = json.loads(path.read_text())
    change(report)
    path.write_text(json.dumps(report))


def test_known_report_gives_known_table(project):
    text = generate(project)
    expected = [
        "| `function` | states with the right step | at least 16 states | 16 states | ss_hot | extracted core | met |",
        "| `phase_error` | RMS phase error after trim | at most 8 deg | 5.82 deg | ss_hot sample 1 | extracted core | met |",
        "| `phase_error_pretrim` | RMS phase error before trim, printed only | none, printed only | 4.2 to 13.5 deg "
        "| 2 runs | extracted core | printed |",
        "| `gain_avg` | average gain | at least -2 dB | -2.7 dB | ss_hot | extracted core | missed, pending |",
        "| `iip3` | IIP3. In state 2, from two tones 10 MHz apart. State 0 misses the stretch | at least 0 dBm "
        "| -0.89 dBm | tt | extracted core | missed, stretch |",
        "| `model_agreement` | model against transistors | at most 1.5 deg | none | none | no bench yet "
        "| not measured, pending |",
        "| `flow_setup_slack` | worst setup slack of the routed logic | at least 0 ns | 0.7331 ns | tt "
        "| routed logic (OpenRCX) | met |",
        "| `balun_input` | balun input | 10 to 20 ohm | 14.2 ohm | tt | schematic | met |",
        "| `path_phase_spread` | spread of path phase | at most 3 deg | 2.1 deg | ss_hot | extracted core | met |",
    ]
    lines = text.splitlines()
    for line in expected:
        assert line in lines
    assert "verdict OPEN" in text
    assert "Layout checks of gilbert_core in that run: drc pass, lvs pass, pex pass." in text


def test_record_and_pins_reach_the_datasheet(project):
    lines = generate(project).splitlines()
    assert "| RMS phase error after trim (deg) | 1, greatest 1.3 | 2.6, greatest 3 | 3.9, greatest 4.6 " \
           "| 2.9, greatest 3.3 |" in lines
    assert "| average gain (dB) | 2.7, least 2 | 5.3, least 4.6 | 1.63, least 1.21 | -0.4, least -0.86 |" in lines
    assert "| wake-up (ns) | 52 | 80 | 81 | 59 |" in lines
    assert any(line.startswith("| `PHASE[3:0]` | input |") for line in lines)
    assert any("doc/model_record.rst, written 2026-12-20 09:00 UTC" in line for line in lines)
    assert "| tt | 7 | -2 | 0.92 | 1.10 | 0.18 | 0.20 |" in lines
    assert "| ss_hot | 3.80 | 0.30 | 4.60 | 5.10 | 0 | 9.30 | 11.20 | 11 to 13 | -4 to +3 |" in lines


def test_printed_figures_reach_the_datasheet(project):
    lines = generate(project).splitlines()
    assert "| output common mode over the 16 states (V) | 0.734 to 0.747 | 0.585 to 0.6 | 0.59 to 0.61 " \
           "| 0.881 to 0.893 |" in lines
    assert "| state-change settling, slowest of the 15 changes (ns) | 29.8 | 33.1 | 41.2 | 21.5 |" in lines
    assert "| ss_hot | 0.30 | -0.52 to +0.61 | 5 | 0.44 | -0.90 to +0.77 | 0 |" in lines


def test_missing_printed_figure_fails(project):
    log = project.parent / "spec" / "function" / "ss_hot" / "post.log"
    log.write_text(log.read_text().replace("settling_ns", "settled"))
    with pytest.raises(SystemExit, match="printed no settling_ns"):
        generate(project)
    log.unlink()
    with pytest.raises(SystemExit, match="holds no log"):
        generate(project)


def test_views_follow_the_hierarchy_of_each_deck():
    root = CASES / "project"
    config = datasheet.load_config(root / "signoff/frovec.toml", root)
    views = datasheet.bench_views(config, root)
    assert views["function"] == "extracted core"
    assert views["balun"] == "schematic"
    assert views["trim"] == "extracted core"
    assert views["flow"] == "routed logic (OpenRCX)"

    del config["cell"]
    assert datasheet.bench_views(config, root)["function"] == "schematic"


def test_missing_or_garbled_report_fails(project):
    folder = project.parent
    with pytest.raises(SystemExit, match="is missing"):
        generate(project, frovec_report=folder / "none.json")

    truncated = folder / "truncated.json"
    truncated.write_text((CASES / "frovec_report.json").read_text()[:400])
    with pytest.raises(SystemExit, match="not a sign-off report"):
        generate(project, frovec_report=truncated)


@pytest.mark.parametrize("change, message", [
    (lambda report: report["checks"]["spec"]["items"].pop(0), "no item for row function"),
    (lambda report: report["figures"].update({"spec.phase_error": 2.91}), "reads 5.82 in its text and 2.91"),
    (lambda report: report["checks"]["spec"]["items"][1].update({"text": "5.82 degrees somewhere"}), "met but reads"),
    (lambda report: report["checks"]["spec"]["items"][1].update({"status": "waived"}), "status 'waived'"),
    (lambda report: report["checks"]["spec"]["notes"].pop(1), "nothing of stretch row phase_error_pretrim"),
    (lambda report: report["checks"]["spec"]["items"][1].update(
        {"text": "5.82 deg (at most 10) at ss_hot sample 1"}), "judged against 'at most 10'"),
    (lambda report: report.update({"not_run": ["lock"], "verdict": "PARTIAL"}), "not of a full run"),
    (lambda report: report.update({"name": "gilbert_core"}), "not of frovec"),
])
def test_inconsistent_report_fails(project, change, message):
    edit_report(project.parent / "frovec_report.json", change)
    with pytest.raises(SystemExit, match=message):
        generate(project)


def test_missing_model_record_fails_plainly(project):
    with pytest.raises(SystemExit, match="model_record.rst is missing; make model writes it"):
        (project.parent / "model_record.rst").unlink()
        generate(project)


def test_garbled_records_fail(project):
    folder = project.parent
    model = folder / "model_record.rst"
    model.write_text("Model record\n============\n\nNo date here.\n")
    with pytest.raises(SystemExit, match="says when it was written"):
        generate(project)

    model.write_text((CASES / "model_record.rst").read_text().split("Mismatch draws")[0])
    with pytest.raises(SystemExit, match="no table under Mismatch draws"):
        generate(project)

    record = folder / "corner_record.rst"
    text = (CASES / "corner_record.rst").read_text()
    record.write_text(text.replace("phase_error_deg          51    0.7    4.6", "phase_error_deg          51    0.7    four"))
    shutil.copy(CASES / "model_record.rst", model)
    with pytest.raises(SystemExit, match="unreadable line"):
        generate(project)

    record.write_text(text.split("trim at ff_hot")[0])
    with pytest.raises(SystemExit, match="gives no .* at ff_hot"):
        generate(project)


def test_pins_must_match_the_macro(project):
    netlist = project / "cells/frovec.spice"
    netlist.write_text(netlist.read_text().replace(" EN VDD", " EN SCAN VDD"))
    with pytest.raises(SystemExit, match="no description: SCAN"):
        generate(project)
    netlist.write_text(netlist.read_text().replace(" EN SCAN VDD", " VDD"))
    with pytest.raises(SystemExit, match="does not have: EN"):
        generate(project)


def test_missing_plot_fails(project):
    (project / "doc/plots/wakeup.png").unlink()
    with pytest.raises(SystemExit, match="wakeup.png is missing"):
        generate(project)


# Plot generators

def test_trim_band_reads_the_run_it_repeats():
    from tools import plot_trim_band

    folder = CASES / "trim_run"
    assert plot_trim_band.corner_of(folder) == (1.71, 85.0)
    assert plot_trim_band.view_of(folder) == "extracted core"
    figures = {"phase_error_deg": 3.8975, "phase_error_pretrim_deg": 9.3890, "qtrim_code": 12, "trim_code": -1}
    plot_trim_band.check(folder, figures)
    for name, value in (("phase_error_deg", 7.79), ("trim_code", 1), ("qtrim_code", 11)):
        with pytest.raises(ValueError, match=name):
            plot_trim_band.check(folder, {**figures, name: value})


def test_trim_band_refuses_a_garbled_run(tmp_path):
    from tools import plot_trim_band

    (tmp_path / "header.spice").write_text("* no corner here\n")
    (tmp_path / "command.log").write_text("phase_error_deg = 3.9\n")
    with pytest.raises(ValueError, match="gives no .temp or vdd"):
        plot_trim_band.corner_of(tmp_path)
    with pytest.raises(ValueError, match="prints no phase_error_pretrim_deg"):
        plot_trim_band.printed_figures(tmp_path)


def test_wakeup_deviation_of_a_known_settling():
    import numpy as np

    from tools import plot_wakeup

    frequency = plot_wakeup.FREQUENCY
    times = np.arange(0, 420e-9, 1 / frequency / 64)
    source = np.cos(2 * np.pi * frequency * times)
    # twice the settled amplitude and 10 deg ahead for the first 40 ns
    early = times < 40e-9
    amplitude = np.where(early, 2.0, 1.0)
    shift = np.where(early, np.radians(10), 0.0)
    output = amplitude * np.cos(2 * np.pi * frequency * times + shift)

    rows = plot_wakeup.deviations(times, output, source, 0.0)
    before = rows[rows[:, 0] < 39]
    after = rows[rows[:, 0] > 41]
    assert np.allclose(before[:, 1], 10, atol=0.05)
    assert np.allclose(before[:, 2], 6.02, atol=0.02)
    assert np.all(after[:, 1] < 0.05) and np.all(after[:, 2] < 0.01)


def test_wakeup_run_needs_its_printed_figures(tmp_path):
    from tools import plot_wakeup

    with pytest.raises(ValueError, match="no post.log"):
        plot_wakeup.printed_figures(tmp_path)
