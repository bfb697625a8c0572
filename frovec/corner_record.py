"""The corner record of make corners: worst and spread of every printed figure, failures, and the runs that made them."""

import argparse
import math
import re
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
FAILED = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:|Traceback|simulation\(s\) aborted|Timestep too small)")
SAMPLE = re.compile(r"^(?P<corner>.+?)(?:_sample_(?P<sample>\d+))?$")
LOGS = ("run.log", "post.log", "command.log")


class RecordError(ValueError):
    pass


@dataclass
class Run:
    bench: str
    corner: str
    sample: int | None
    folder: Path
    figures: dict = field(default_factory=dict)
    errors: list = field(default_factory=list)
    seconds: float = 0.0
    start: float = 0.0
    view: str = "schematic"


@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    low: float | None
    high: float | None
    corners: tuple | None
    stretch: bool


def read_run(bench, folder):
    match = SAMPLE.match(folder.name)
    run = Run(bench, match["corner"], int(match["sample"]) if match["sample"] else None, folder)
    logs = [folder / name for name in LOGS if (folder / name).is_file()]
    if not logs:
        run.errors.append("no log")
        return run
    stamps = [item.stat().st_mtime for item in folder.rglob("*") if item.is_file()]
    for log in logs:
        for line in log.read_text(errors="replace").splitlines():
            figure = FIGURE.match(line)
            if figure:
                run.figures[figure[1]] = float(figure[2])
            elif FAILED.match(line):
                run.errors.append(line.strip()[:120])
    if not run.figures and not run.errors:
        run.errors.append("no figure printed")
    run.start = (folder / "cells.spice").stat().st_mtime if (folder / "cells.spice").exists() else min(stamps)
    run.seconds = max(stamps) - run.start
    cells = folder / "cells.spice"
    # the schematic core keeps its instance names, an extraction renumbers them
    if cells.is_file() and "xpair_ip" not in cells.read_text().lower():
        run.view = "extracted core"
    return run


def collect(roots):
    """Every run folder under root/spec/BENCH/ of each root."""
    runs = []
    for root in roots:
        spec = Path(root) / "spec"
        if not spec.is_dir():
            raise RecordError(f"no run folders under {spec}")
        for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
            runs += [read_run(bench.name, folder) for folder in sorted(path for path in bench.iterdir() if path.is_dir())]
    if not runs:
        raise RecordError("no runs were found")
    return runs


def rows(configs):
    """Rows of the configurations, with their figures split into bench and name; rows at other supplies are left out."""
    found = []
    for config in configs:
        data = tomllib.loads(Path(config).read_text())
        for spec in data.get("spec", []):
            if "at" in spec:
                continue
            bench, _, figure = spec["figure"].partition(".")
            corners = tuple(spec["corners"]) if "corners" in spec else None
            found.append(Row(spec["name"], bench, figure, spec.get("min"), spec.get("max"), corners,
                             bool(spec.get("stretch", False))))
    return found


def misses(run, limits):
    """Rows that this run's figures miss, as text."""
    missed = []
    for row in limits:
        if row.bench != run.bench or row.stretch or (row.corners and run.corner not in row.corners):
            continue
        if row.figure not in run.figures:
            if not run.errors:
                missed.append(f"{row.name}: figure {row.figure} not printed")
            continue
        value = run.figures[row.figure]
        if (row.low is not None and value < row.low) or (row.high is not None and value > row.high):
            bound = f"at least {row.low:g}" if row.low is not None else f"at most {row.high:g}"
            missed.append(f"{row.name}: {value:.4g} against {bound}")
    return missed


def table(head, body):
    widths = [max(len(str(cell)) for cell in column) for column in zip(head, *body)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(head, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip() for line in body]
    return lines + [rule, ""]


def statistics(runs, limits):
    """Per bench and corner: figure -> (count, least, greatest, mean, sigma, worst against its row)."""
    groups = {}
    for run in runs:
        groups.setdefault((run.bench, run.corner), []).append(run)
    result = {}
    for (bench, corner), members in sorted(groups.items()):
        names = sorted({name for run in members for name in run.figures})
        figures = {}
        for name in names:
            values = np.array([run.figures[name] for run in members if name in run.figures])
            row = next((row for row in limits if row.bench == bench and row.figure == name and not row.stretch
                        and (not row.corners or corner in row.corners)), None)
            worst = values.min() if row and row.low is not None else values.max() if row and row.high is not None else math.nan
            figures[name] = (len(values), values.min(), values.max(), values.mean(), values.std(), worst)
        result[(bench, corner)] = (members, figures)
    return result


def histogram(runs, figure, output, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    corners = sorted({run.corner for run in runs if figure in run.figures})
    if not corners:
        raise RecordError(f"no run printed {figure}")
    values = [[run.figures[figure] for run in runs if run.corner == corner and figure in run.figures] for corner in corners]
    upper = max(max(group) for group in values)
    bins = np.linspace(0, max(8.0, upper) * 1.05, 33)
    fig, axis = plt.subplots(figsize=(6, 3.4), dpi=100)
    axis.hist(values, bins=bins, stacked=True, label=[f"{corner} ({len(group)})" for corner, group in zip(corners, values)])
    axis.axvline(8.0, color="k", linestyle="--", linewidth=1, label="limit 8 deg")
    axis.set_xlabel("RMS phase error after trim, worst over 2.40 to 2.50 GHz (deg)")
    axis.set_ylabel("runs")
    axis.set_title(title, fontsize=9)
    axis.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(output)
    plt.close(fig)


def write(runs, limits, output, plot, commands, title="Corner record", target="make corners"):
    stats = statistics(runs, limits)
    views = sorted({run.view for run in runs})
    wall = max(run.start + run.seconds for run in runs) - min(run.start for run in runs)
    failed = [run for run in runs if run.errors or misses(run, limits)]
    lines = [title, "=" * len(title), "",
             f"This file is generated by ``{target}`` (frovec/corner_record.py) from the printed figures of",
             f"every run folder of the runs below. Don't edit it by hand; run ``{target}`` again.", "",
             "Runs", "----", "", ".. code-block:: text", ""]
    lines += [f"   {command}" for command in commands]
    lines += ["", f"Netlist: {', '.join(views)} (gilbert_core as named; every other block from its schematic).",
              f"Written {time.strftime('%Y-%m-%d %H:%M UTC', time.gmtime())}. {len(runs)} runs, "
              f"{wall / 60:.1f} minutes of wall time, {sum(run.seconds for run in runs) / 60:.0f} CPU-minutes "
              "(from the files each run folder left).", ""]
    lines += ["Failures", "--------", ""]
    if failed:
        lines += ["Runs that printed an error, printed no figure, or missed a row of the specification or an own row:", ""]
        body = [(run.bench, run.corner, "nominal" if run.sample is None else str(run.sample),
                 "; ".join(run.errors + misses(run, limits))) for run in failed]
        lines += table(("bench", "corner", "sample", "what failed"), body)
    else:
        lines += ["No run printed an error, and every run met every row that applies to its bench and corner.", ""]
    lines += ["Figures", "-------", "",
              "Least, greatest, mean and standard deviation over the nominal run and the mismatch samples of each",
              "corner. Worst is taken against the row's limit where the figure has one.", ""]
    for (bench, corner), (members, figures) in stats.items():
        title = f"{bench} at {corner}, {len(members)} runs"
        lines += [title, "~" * len(title), ""]
        body = [(name, count, f"{least:.4g}", f"{greatest:.4g}", f"{mean:.4g}", f"{sigma:.3g}",
                 "" if math.isnan(worst) else f"{worst:.4g}")
                for name, (count, least, greatest, mean, sigma, worst) in figures.items()]
        lines += table(("figure", "runs", "least", "greatest", "mean", "sigma", "worst"), body)
    if plot:
        lines += ["Histogram", "---------", "", f".. image:: plots/{Path(plot).name}", ""]
    Path(output).write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m frovec.corner_record")
    parser.add_argument("roots", nargs="+", type=Path, help="--out folders of the signoff sim runs")
    parser.add_argument("--output", type=Path, required=True)
    parser.add_argument("--plot", type=Path)
    parser.add_argument("--config", type=Path, action="append", default=[])
    parser.add_argument("--command", action="append", default=[], help="a command line that made the runs")
    parser.add_argument("--title", default="Corner record")
    parser.add_argument("--target", default="make corners", help="the make target that writes the record")
    arguments = parser.parse_args(argv)
    try:
        runs = collect(arguments.roots)
        limits = rows(arguments.config)
        write(runs, limits, arguments.output, arguments.plot, arguments.command, arguments.title, arguments.target)
        if arguments.plot:
            histogram(runs, "phase_error_deg", arguments.plot,
                      f"frovec RMS phase error after trim, {', '.join(sorted({run.view for run in runs}))}, make corners")
    except (RecordError, OSError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"corner record: {error}")
    print(f"corner record: {len(runs)} runs into {arguments.output}")


if __name__ == "__main__":
    main()
