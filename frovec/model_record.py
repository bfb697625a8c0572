"""The model record of make model: RMS phase error after trim over mismatch draws of the model, and its linearity."""

import argparse
import json
import math
import multiprocessing
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from . import model, phase, post_iip3, rawfile
from .corner_record import RecordError, read_run, table
from .macro import BAND_HZ, QTRIM_MID
from .model_fit import FIXED
from .ngspice import Session, SimulationError

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
# parameters whose mismatch is carried as an absolute shift; every other one scales
ABSOLUTE = ("power_", "bend_", "lead_", "g_leak_", "c_leak_", "c_in_", "g_in_")
LIMIT_DEG = 8.0
AGREEMENT_DEG = 1.5
IIP3_STATE = 2


def is_absolute(name):
    return name.startswith(ABSOLUTE)


def load_runs(root):
    """Nominal fits per corner and the fits of each corner's mismatch samples, from the model bench's run folders."""
    folder = Path(root) / "spec" / "model"
    if not folder.is_dir():
        raise RecordError(f"no model bench runs under {folder}")
    runs = [read_run("model", path) for path in sorted(folder.iterdir()) if path.is_dir()]
    nominal, samples = {}, {}
    for run in runs:
        if run.errors:
            continue
        fit = run.folder / "model_fit.json"
        try:
            data = json.loads(fit.read_text())
            pair = {"corner": {name: float(value) for name, value in data["corner"].items()},
                    "trim": {name: float(value) for name, value in data["trim"].items()}}
        except (OSError, ValueError, KeyError, TypeError) as problem:
            raise RecordError(f"{fit}: {problem}") from None
        if set(pair["corner"]) != set(pair["trim"]):
            raise RecordError(f"{fit}: the corner and trim fits hold other parameters")
        if run.sample is None:
            nominal[run.corner] = pair
        else:
            samples.setdefault(run.corner, []).append(pair)
    missing = [corner for corner in CORNERS if corner not in nominal]
    if missing:
        raise RecordError(f"no nominal fit at {', '.join(missing)}")
    # a corner without its own samples takes the spread of tt's
    for corner in CORNERS:
        if len(samples.get(corner, [])) < 3:
            samples[corner] = samples.get("tt", [])
        if len(samples[corner]) < 3:
            raise RecordError(f"{len(samples[corner])} mismatch samples for {corner}, at least 3 are needed for the draw sizes")
    return runs, nominal, samples


def spread(samples):
    """Each sample's deviation from the sample mean, for its fits at the corner and at the trim conditions.

    Names are (card, parameter) pairs; a row holds one sample, relative or absolute by parameter.
    """
    names = [(card, name) for card in ("corner", "trim") for name in sorted(samples[0][card]) if name not in FIXED]
    values = np.array([[sample[card][name] for card, name in names] for sample in samples])
    if not np.all(np.isfinite(values)):
        raise RecordError("a sample's fit is not finite")
    mean = values.mean(axis=0)
    deviation = values - mean
    for column, (card, name) in enumerate(names):
        if not is_absolute(name):
            if mean[column] == 0:
                raise RecordError(f"{name} has a zero mean over the samples and can't scale")
            deviation[:, column] /= mean[column]
    return names, deviation


def draw(pair, names, shift):
    """One part: the nominal fits at the corner and at the trim conditions moved by one row of deviations."""
    part = {card: dict(parameters) for card, parameters in pair.items()}
    for (card, name), step in zip(names, shift):
        nominal = pair[card][name]
        # a scale moves by a factor exp(step), which keeps its sign however far the draw goes
        part[card][name] = nominal + step if is_absolute(name) else nominal * math.exp(step)
    return part


def draws(pair, names, deviation, count, seed):
    """Parts drawn from the samples' spread with their correlations: the normal draw spans their deviations."""
    generator = np.random.default_rng(seed)
    weights = generator.standard_normal((count, deviation.shape[0])) / math.sqrt(deviation.shape[0] - 1)
    parts = [draw(pair, names, shift) for shift in weights @ deviation]
    return [(part["trim"], part["corner"]) for part in parts]


def evaluate(job):
    """The production trim on the model of each drawn part and the RMS phase error before and after."""
    corner, parts, osdi, folder = job
    session = Session(folder)
    session.command(f"osdi {osdi}")
    array = model.ModelArray(session)
    results = []
    for trim_parameters, corner_parameters in parts:
        array.parameters(trim_parameters, corner_parameters)
        qtrim, _, code, _ = array.search()
        after, _ = phase.worst_rms_phase_error(array.sweep(qtrim, code, BAND_HZ), BAND_HZ)
        before, _ = phase.worst_rms_phase_error(array.sweep(QTRIM_MID, 0, BAND_HZ), BAND_HZ)
        results.append((after, before, qtrim, code))
    session.close()
    return corner, np.array(results)


def two_tones(job):
    """IIP3 of the model in every state from a two-tone transient, as benches/iip3.sp drives the macro."""
    corner, parameters, osdi, folder = job
    session = Session(folder)
    session.command(f"osdi {osdi}")
    lines = ["* frovec model, two tones", f".model frovec_two_tones {model.MODULE}", "vhigh high 0 dc 1.8",
             "vlow low 0 dc 0", "vtone1 src mid 0 sin(0 35.6m 2.445g)", "vtone2 mid 0 0 sin(0 35.6m 2.455g)"]
    for state in range(phase.STATES):
        levels = model.decode(state, 0, QTRIM_MID)
        pins = " ".join("high" if levels[pin] else "low" for pin in model.CODE_PINS)
        lines += [f"rsource{state} src rf{state} 50", f"nstate{state} rf{state} out{state}p out{state}n {pins} 0 frovec_two_tones"]
    session.load("\n".join(lines + [".end", ""]))
    model.alter_card(session, "frovec_two_tones", parameters)
    session.command("save " + " ".join(f"v(out{state}p) v(out{state}n)" for state in range(8)))
    session.command("save " + " ".join(f"v(out{state}p) v(out{state}n)" for state in range(8, 16)))
    session.command("tran 10p 500n 0 10p")
    path = Path(folder) / "two_tones.raw"
    session.command(f"write {path}")
    session.close()
    plot = rawfile.read(path)[0]
    times = plot.scale.real
    figures = []
    for state in range(phase.STATES):
        low, high, third_low, third_high = post_iip3.amplitudes(times, (plot[f"v(out{state}p)"] - plot[f"v(out{state}n)"]).real)
        figures.append(post_iip3.iip3_dbm((low + high) / 2, max(third_low, third_high)))
    return corner, np.array(figures)


def transistor_iip3(root):
    """The iip3 figure of a signoff sim run of the transistor bench at tt, or None without one."""
    if root is None:
        return None
    folder = Path(root) / "spec" / "iip3" / "tt"
    run = read_run("iip3", folder)
    if run.errors or "iip3_dbm" not in run.figures:
        raise RecordError(f"{folder}: no iip3_dbm ({'; '.join(run.errors) or 'not printed'})")
    return run.figures["iip3_dbm"]


def histogram(results, output, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    values = [results[corner][:, 0] for corner in CORNERS]
    upper = max(LIMIT_DEG, max(group.max() for group in values)) * 1.05
    bins = np.linspace(0, upper, 50)
    figure, axis = plt.subplots(figsize=(6, 3.4), dpi=100)
    for corner, group in zip(CORNERS, values):
        axis.hist(group, bins=bins, histtype="step", linewidth=1.2, label=f"{corner} ({len(group)})")
    axis.axvline(LIMIT_DEG, color="k", linestyle="--", linewidth=1, label=f"limit {LIMIT_DEG:g} deg")
    axis.set_xlabel("RMS phase error after trim, worst over 2.40 to 2.50 GHz (deg)")
    axis.set_ylabel("drawn parts")
    axis.set_title(title, fontsize=9)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def write(output, plot, commands, runs, spreads, results, linearity, reference_iip3, count, seed):
    """spreads maps a corner to (number of samples, whether they are its own, names, deviations)."""
    nominal = {run.corner: run for run in runs if run.sample is None}
    seconds = sum(run.seconds for run in runs)
    lines = ["Model record", "============", "",
             "This file is generated by ``make model`` (frovec/model_record.py) from the model bench's run folders",
             "and from runs of models/frovec.va on the fitted parameters. Don't edit it by hand; run ``make model``",
             "again. Every figure below comes from the model unless a line says transistors.", "",
             "Runs", "----", "", ".. code-block:: text", ""]
    lines += [f"   {command}" for command in commands]
    lines += ["", f"Written {time.strftime('%Y-%m-%d %H:%M UTC', time.gmtime())}. The {len(runs)} bench runs took "
              f"{seconds / 60:.0f} CPU-minutes (from the files each run folder left). The netlist is the",
              f"{', '.join(sorted({run.view for run in runs}))} (gilbert_core as named, every other block from its schematic).", ""]

    lines += ["Failures", "--------", ""]
    failed = [run for run in runs if run.errors]
    missed = [run for run in runs if run.sample is None and run.figures.get("agreement_deg", 0.0) > AGREEMENT_DEG]
    apart = [run for run in runs if not run.errors and run.figures.get("state_agreement_deg", math.inf) > AGREEMENT_DEG]
    if failed or missed or apart:
        lines += ["Runs that printed an error or no figure, nominal runs that missed the model agreement row, and",
                  "runs whose state-by-state agreement (below) is over 1.5 deg or was not printed:", ""]
        body = [(run.corner, "nominal" if run.sample is None else str(run.sample), "; ".join(run.errors)) for run in failed]
        body += [(run.corner, "nominal", f"agreement {run.figures['agreement_deg']:.2f} deg against at most "
                  f"{AGREEMENT_DEG:g}") for run in missed]
        body += [(run.corner, "nominal" if run.sample is None else str(run.sample),
                  f"state-by-state agreement {run.figures.get('state_agreement_deg', math.nan):.2f} deg against at most "
                  f"{AGREEMENT_DEG:g}") for run in apart]
        lines += table(("corner", "sample", "what failed"), body)
    else:
        lines += ["Every run printed its figures, every nominal run met the model agreement row, and every run's",
                  f"state-by-state agreement is within {AGREEMENT_DEG:g} deg.", ""]
    lines += ["In a mismatch sample the block runs and the macro are separate instances with their own draws, so the",
              "sample's agreement figure against the macro compares two different parts and is not judged. The",
              "state-by-state agreement is taken on the block runs' own instance and is judged in every run.", ""]

    lines += ["Fit and agreement", "-----------------", "",
              "Each corner's nominal bench run fits the model from its block runs and compares it with the",
              "transistor macro at TRIM 0 and QTRIM 8 and at the codes the model's own trim finds at 1.8 V and 25 C.",
              "Transistor figures are from the macro in the same run.", ""]
    body = []
    for corner in CORNERS:
        figures = nominal[corner].figures
        body.append((corner, f"{figures.get('qtrim_code', math.nan):.0f}", f"{figures.get('trim_code', math.nan):+.0f}",
                     f"{figures.get('transistor_error_trimmed_deg', math.nan):.2f}",
                     f"{figures.get('model_error_trimmed_deg', math.nan):.2f}",
                     f"{figures.get('agreement_deg', math.nan):.2f}",
                     f"{figures.get('dac_sum_error_pct', math.nan):.2f}"))
    lines += table(("corner", "QTRIM", "TRIM", "transistors (deg)", "model (deg)", "agreement (deg)",
                    "DAC sum error (%)"), body)

    lines += ["State by state", "--------------", "",
              "Each run, nominal or mismatch sample, also sweeps the 16 states on the block chain that its model was",
              "fitted from, the same instance with the same mismatch draw, at TRIM 0 and QTRIM 8 and at the model's",
              "trim codes. The difference is the model's phase of each state relative to state 0 minus the",
              "transistors', for states 1 to 15 from 2.40 to 2.50 GHz. RMS is over the states at the worst frequency",
              "and code set, and the band is the least and greatest difference of any state, frequency and code set.", ""]
    body = []
    for corner in CORNERS:
        figures = nominal[corner].figures
        sampled = [run.figures for run in runs if run.corner == corner and run.sample is not None and not run.errors]
        rms = [sample.get("state_agreement_deg", math.nan) for sample in sampled]
        body.append((corner, f"{figures.get('state_agreement_deg', math.nan):.2f}",
                     f"{figures.get('state_difference_min_deg', math.nan):+.2f} to "
                     f"{figures.get('state_difference_max_deg', math.nan):+.2f}",
                     f"{len(sampled)}", f"{max(rms, default=math.nan):.2f}",
                     f"{min((sample.get('state_difference_min_deg', math.nan) for sample in sampled), default=math.nan):+.2f} to "
                     f"{max((sample.get('state_difference_max_deg', math.nan) for sample in sampled), default=math.nan):+.2f}",
                     f"{sum(1 for value in rms if not value <= AGREEMENT_DEG)}"))
    lines += table(("corner", "nominal RMS (deg)", "nominal band (deg)", "samples", "worst sample RMS (deg)",
                    "sample band (deg)", f"over {AGREEMENT_DEG:g} deg"), body)

    lines += ["Mismatch draws", "--------------", "",
              "The draw sizes come from the model bench's mismatch samples, each a block run with its own mismatch",
              "and its own fits at the corner and at the trim conditions. Each drawn part moves every fitted",
              "parameter by a normal combination of the samples' deviations from their mean, so parameters that",
              "moved together in the samples move together in the draws, at the corner and at the trim conditions",
              "alike. Gains, currents and capacitances move by a factor exp(d), d from the samples' relative spread,",
              "and the shape, phase advance, leak and load coefficients by their absolute spread.", ""]
    counts = sorted({(spreads[corner][0], spreads[corner][1]) for corner in CORNERS})
    if counts == [(spreads["tt"][0], True)]:
        lines += [f"Each corner has {spreads['tt'][0]} samples of its own.", ""]
    else:
        lines += ["Samples: " + ", ".join(f"{corner} {spreads[corner][0]}" + ("" if spreads[corner][1] else " (tt's)")
                                          for corner in CORNERS) + ".", ""]
    lines += [f"{count} parts a corner, seed {seed} and up. Each part gets the production trim on the model at 1.8 V and",
              "25 C with every code measured, and holds the codes at the corner.", ""]
    body = []
    for corner in CORNERS:
        after, before = results[corner][:, 0], results[corner][:, 1]
        body.append((corner, f"{np.mean(after):.2f}", f"{np.std(after):.2f}", f"{np.percentile(after, 99):.2f}",
                     f"{np.max(after):.2f}", f"{int(np.sum(after > LIMIT_DEG))}", f"{np.mean(before):.2f}",
                     f"{np.max(before):.2f}",
                     f"{int(results[corner][:, 2].min())} to {int(results[corner][:, 2].max())}",
                     f"{int(results[corner][:, 3].min()):+d} to {int(results[corner][:, 3].max()):+d}"))
    lines += table(("corner", "mean", "sigma", "99%", "worst", f"over {LIMIT_DEG:g}", "untrimmed mean", "untrimmed worst",
                    "QTRIM", "TRIM"), body)
    lines += ["RMS phase errors in degrees, worst over 2.40 to 2.50 GHz. The limit of the specification is 8 deg.", "",
              f".. image:: plots/{Path(plot).name}", ""]
    _, _, names, deviation = spreads["tt"]
    sigma = np.std(deviation, axis=0, ddof=1)
    scales = [index for index, (card, name) in enumerate(names) if card == "corner" and not is_absolute(name)]
    order = sorted(scales, key=lambda index: -sigma[index])[:8]
    lines += ["The largest relative spreads among the samples at tt:", ""]
    lines += table(("parameter", "sigma"), [(names[index][1], f"{100 * sigma[index]:.2f} %") for index in order])

    lines += ["Linearity", "---------", "",
              "The balun and both VGA paths limit as tanh, with the third-order term of a square-law pair at the",
              "gm/ID that each block run reads at its operating point. The two-tone transient drives the model as",
              "benches/iip3.sp drives the macro: 2.445 and 2.455 GHz at -25 dBm available each from 50 ohm, TRIM 0,",
              "QTRIM 8, and IIP3 referred to the source's available power. Nominal fits, one run a corner.", ""]
    body = [(corner, f"{linearity[corner][IIP3_STATE]:.2f}", f"{linearity[corner].min():.2f}",
             f"{int(np.argmin(linearity[corner]))}", f"{linearity[corner].max():.2f}") for corner in CORNERS]
    lines += table(("corner", f"state {IIP3_STATE} (dBm)", "least (dBm)", "in state", "greatest (dBm)"), body)
    if reference_iip3 is None:
        lines += ["The transistor two-tone bench was not run with this record.", ""]
    else:
        lines += [f"The transistor bench (benches/iip3.sp, state {IIP3_STATE}, tt) gave {reference_iip3:.2f} dBm in the run "
                  "listed above.", ""]
    Path(output).write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m frovec.model_record")
    parser.add_argument("root", type=Path, help="--out folder of the signoff sim run of the model bench")
    parser.add_argument("--iip3", type=Path, help="--out folder of a signoff sim run of the iip3 bench at tt")
    parser.add_argument("--output", type=Path, required=True)
    parser.add_argument("--plot", type=Path, required=True)
    parser.add_argument("--draws", type=int, default=1000)
    parser.add_argument("--seed", type=int, default=11)
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--osdi", type=Path, required=True, help="models/frovec.va as compiled by make")
    parser.add_argument("--work", type=Path, default=Path("build/model/record"))
    parser.add_argument("--command", action="append", default=[], help="a command line that made the runs")
    arguments = parser.parse_args(argv)
    try:
        runs, nominal, samples = load_runs(arguments.root)
        spreads = {corner: (len(samples[corner]), samples[corner] is not samples["tt"] or corner == "tt",
                            *spread(samples[corner])) for corner in CORNERS}
        osdi = arguments.osdi.resolve()
        if not osdi.is_file() or osdi.stat().st_mtime < model.SOURCE.stat().st_mtime:
            raise RecordError(f"{arguments.osdi} is missing or older than {model.SOURCE.name}; run make model")
        jobs = [(corner, draws(nominal[corner], *spreads[corner][2:], arguments.draws, arguments.seed + index), osdi,
                 arguments.work / corner) for index, corner in enumerate(CORNERS)]
        # ngspice's shared library keeps one state a process, so every job gets a fresh worker
        context = multiprocessing.get_context("spawn")
        with ProcessPoolExecutor(max_workers=max(1, arguments.jobs), mp_context=context, max_tasks_per_child=1) as pool:
            results = dict(pool.map(evaluate, jobs))
            linearity = dict(pool.map(two_tones, [(corner, nominal[corner]["corner"], osdi, arguments.work / f"{corner}_two_tones")
                                                  for corner in CORNERS]))
        reference = transistor_iip3(arguments.iip3)
        histogram(results, arguments.plot, f"frovec model, {arguments.draws} drawn parts a corner, make model")
        write(arguments.output, arguments.plot, arguments.command, runs, spreads, results, linearity, reference,
              arguments.draws, arguments.seed)
    except (RecordError, SimulationError, OSError, ValueError) as error:
        sys.exit(f"model record: {error}")
    print(f"model record: {arguments.draws} parts at {len(CORNERS)} corners into {arguments.output}")


if __name__ == "__main__":
    main()
