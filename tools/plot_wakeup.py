#!/usr/bin/env python3
"""Datasheet plot of the wake-up: phase and gain of each RF cycle against settled, after EN rises, from wake-up runs."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from frovec import phase, rawfile, tone  # noqa: E402
from frovec.post_wakeup import EVENTS, FREQUENCY, GAIN_DB, PHASE_DEG, SETTLED_FROM, SETTLED_TO, ratio, rising_edge, wakeup  # noqa: E402

EXTRACTED_MARK = "* gilbert_core, extracted by the project"
LIMIT_NS = 150
LABELS = {"state0": "state 0", "state3_trim_m8": "state 3, TRIM -8"}


def printed_figures(folder):
    log = folder / "post.log"
    if not log.is_file():
        raise ValueError(f"{folder} holds no post.log of a wake-up run")
    figures = {}
    for line in log.read_text().splitlines():
        name, separator, value = line.partition(" = ")
        if separator:
            figures[name.strip()] = float(value)
    return figures


def deviations(times, output, source, start):
    """Time after EN (ns), phase (deg) and gain (dB) of each cycle against the settled response."""
    settled = ratio(times, output, source, start + SETTLED_FROM, start + SETTLED_TO)
    rows = []
    for begin, value in tone.cycles(times, output, FREQUENCY, start, start + SETTLED_FROM):
        chosen = tone.window(times, begin, begin + 1 / FREQUENCY)
        response = value / tone.phasor(times[chosen], source[chosen], FREQUENCY)
        if abs(response) == 0:
            continue
        rows.append(((begin + 1 / FREQUENCY - start) * 1e9,
                     abs(phase.wrap180(np.degrees(np.angle(response / settled)))),
                     abs(20 * np.log10(abs(response) / abs(settled)))))
    return np.array(rows)


def run_curves(folder):
    plot = rawfile.read(folder / "wakeup.raw")[0]
    times = plot.scale.real
    output, source, enable = plot["v(outp)"] - plot["v(outn)"], plot["v(rf_in)"], plot["v(en)"]
    vdd = float(np.max(enable))
    printed = printed_figures(folder)
    curves = {}
    for name, nominal in EVENTS.items():
        start = rising_edge(times, enable, nominal, vdd)
        seconds, _ = wakeup(times, output, source, start)
        key = f"wakeup_{name}_ns"
        if key not in printed:
            raise ValueError(f"{folder}/post.log prints no {key}")
        if abs(seconds * 1e9 - printed[key]) > 0.05:
            raise ValueError(f"{folder}: {key} is {seconds * 1e9:.2f} here, the run printed {printed[key]:.2f}")
        curves[name] = (seconds * 1e9, deviations(times, output, source, start))
    return curves


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, nargs="+", help="run folders of the wake-up bench (wakeup.raw, post.log)")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/plots/wakeup.png")
    parser.add_argument("--title", default="")
    arguments = parser.parse_args()

    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    views = set()
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    colours = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    for folder, colour in zip(arguments.runs, colours):
        try:
            curves = run_curves(folder)
        except (rawfile.RawFileError, ValueError, OSError) as error:
            sys.exit(f"plot_wakeup: {error}")
        views.add("extracted core" if EXTRACTED_MARK in (folder / "cells.spice").read_text() else "schematic")
        for (name, (wake_ns, rows)), style in zip(curves.items(), ("--", "-")):
            label = f"{folder.name}, {LABELS[name]}, {wake_ns:.0f} ns"
            top.semilogy(rows[:, 0], np.maximum(rows[:, 1], 1e-3), ls=style, lw=1, color=colour, label=label)
            bottom.semilogy(rows[:, 0], np.maximum(rows[:, 2], 1e-4), ls=style, lw=1, color=colour)
            print(f"{folder.name} {LABELS[name]}: {wake_ns:.2f} ns")
    if len(views) != 1:
        sys.exit("plot_wakeup: the runs mix the schematic and the extracted core")

    top.axhline(PHASE_DEG, color="black", lw=1, ls="-.")
    bottom.axhline(GAIN_DB, color="black", lw=1, ls="-.")
    for axis in (top, bottom):
        axis.axvline(LIMIT_NS, color="black", lw=1, ls=":")
    top.set_ylabel("|phase - settled| (deg)")
    bottom.set_ylabel("|gain - settled| (dB)")
    bottom.set_xlabel("time after EN rises (ns)")
    top.set_ylim(1e-2, 200)
    bottom.set_ylim(1e-3, 50)
    for axis in (top, bottom):
        axis.grid(alpha=0.3, which="both")
    top.legend(fontsize=6, ncol=2)
    top.set_title(arguments.title or f"wake-up per RF cycle, {views.pop()}, drawn by tools/plot_wakeup.py", fontsize=9)
    figure.tight_layout()
    figure.savefig(arguments.out, dpi=80)
    plt.close(figure)
    print(f"wrote {arguments.out}")


if __name__ == "__main__":
    main()
