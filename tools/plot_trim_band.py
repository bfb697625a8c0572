#!/usr/bin/env python3
"""Datasheet plot of the RMS phase error over the band before and after the production trim, from trim runs."""

import argparse
import multiprocessing
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from frovec import phase, production  # noqa: E402
from frovec.macro import BAND_HZ, MacroAC  # noqa: E402
from frovec.ngspice import Session, spiceinit_folder  # noqa: E402

# the rerun must give the figures that the run printed
CHECKED = {"phase_error_deg": 0.01, "phase_error_pretrim_deg": 0.01, "qtrim_code": 0, "trim_code": 0}
LIMIT_DEG = 8
EXTRACTED_MARK = "* gilbert_core, extracted by the project"


def printed_figures(folder):
    log = folder / "command.log"
    if not log.is_file():
        raise ValueError(f"{folder} holds no command.log of a trim run")
    figures = {}
    for line in log.read_text().splitlines():
        name, separator, value = line.partition(" = ")
        if separator:
            figures[name.strip()] = float(value)
    missing = [name for name in CHECKED if name not in figures]
    if missing:
        raise ValueError(f"{log} prints no {', '.join(missing)}")
    return figures


def corner_of(folder):
    header = (folder / "header.spice").read_text()
    temp = re.search(r"^\.temp\s+(\S+)", header, re.MULTILINE)
    vdd = re.search(r"^\.param\s+vdd\s*=\s*(\S+)", header, re.MULTILINE)
    if not (temp and vdd):
        raise ValueError(f"{folder}/header.spice gives no .temp or vdd")
    return float(vdd.group(1)), float(temp.group(1))


def view_of(folder):
    return "extracted core" if EXTRACTED_MARK in (folder / "cells.spice").read_text() else "schematic"


def rerun(folder, scratch):
    """The trim bench again on the run's own header and netlist, which hold its corner and mismatch draw."""
    vdd, temp = corner_of(folder)
    spiceinit_folder(scratch)
    session = Session(scratch / "ngspice")
    macro = MacroAC(session, str(folder / "header.spice"), str(folder / "cells.spice"), vdd)
    figures, untrimmed, trimmed = production.run(macro, vdd, temp, printer=lambda _: None, scan=False)
    session.close()
    return figures, phase.rms_phase_error(untrimmed), phase.rms_phase_error(trimmed)


def check(folder, figures):
    expected = printed_figures(folder)
    for name, tolerance in CHECKED.items():
        if abs(figures[name] - expected[name]) > tolerance:
            raise ValueError(f"the rerun of {folder} gives {name} = {figures[name]:.4g}, the run printed {expected[name]:.4g}")


def plot(curves, path, title):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6.4, 3.8))
    ghz = BAND_HZ / 1e9
    for (label, before, after), colour in zip(curves, plt.rcParams["axes.prop_cycle"].by_key()["color"]):
        axis.plot(ghz, before, ls="--", lw=1.2, color=colour, label=f"{label}, before")
        axis.plot(ghz, after, lw=1.6, color=colour, label=f"{label}, after")
    axis.axhline(LIMIT_DEG, color="black", lw=1, ls="-.", label=f"limit {LIMIT_DEG} deg")
    highest = max(LIMIT_DEG, *(float(np.max(before)) for _, before, _ in curves))
    axis.set_ylim(0, 1.45 * highest)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("RMS phase error (deg)")
    axis.set_title(title, fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=3, loc="upper center")
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, nargs="+", help="run folders of the trim bench (header.spice, cells.spice, command.log)")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/plots/trim_band.png")
    parser.add_argument("--scratch", type=Path, default=ROOT / "build/plots/trim_band")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--title", default="")
    arguments = parser.parse_args()

    folders = [folder.resolve() for folder in arguments.runs]
    for folder in folders:
        for name in ("header.spice", "cells.spice", "command.log"):
            if not (folder / name).is_file():
                sys.exit(f"plot_trim_band: {folder} has no {name}")
        printed_figures(folder)
    views = {view_of(folder) for folder in folders}
    if len(views) != 1:
        sys.exit("plot_trim_band: the runs mix the schematic and the extracted core")

    # ngspice's shared library keeps one state a process, so every rerun gets a fresh worker
    context = multiprocessing.get_context("spawn")
    with ProcessPoolExecutor(max_workers=arguments.jobs, mp_context=context, max_tasks_per_child=1) as pool:
        jobs = [pool.submit(rerun, folder, arguments.scratch / folder.name) for folder in folders]
        results = [job.result() for job in jobs]

    curves = []
    for folder, (figures, before, after) in zip(folders, results):
        check(folder, figures)
        curves.append((folder.name, before, after))
        print(f"{folder.name}: worst {np.max(before):.2f} deg before, {np.max(after):.2f} deg after, "
              f"QTRIM {figures['qtrim_code']}, TRIM {figures['trim_code']}")
    title = arguments.title or f"RMS phase error around the trim, nominal part, {views.pop()}, " \
                               "tools/plot_trim_band.py"
    plot(curves, arguments.out, title)
    print(f"wrote {arguments.out}")


if __name__ == "__main__":
    main()
