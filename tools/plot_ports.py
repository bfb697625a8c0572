#!/usr/bin/env python3
"""Datasheet plot of gain and S11 from 10 MHz to 10 GHz, from a run of the ports bench."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from frovec import plots, rawfile  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="run folder of the ports bench, holding ports_input.raw")
    parser.add_argument("--out", type=Path, default=Path("doc/plots/ports_wideband.png"))
    parser.add_argument("--title", default="frovec state 0, tt, extracted core, ports bench, drawn by tools/plot_ports.py")
    arguments = parser.parse_args()
    plot = rawfile.read(arguments.run / "ports_input.raw")[0]
    frequencies = plot.scale.real
    if frequencies[0] > 1.01e7 or frequencies[-1] < 0.99e10:
        sys.exit(f"plot_ports: the sweep covers {frequencies[0]:.3g} to {frequencies[-1]:.3g} Hz, not 10 MHz to 10 GHz")
    source, pin = plot["v(src)"], plot["v(rf_in)"]
    impedance = 50 * pin / (source - pin)
    s11_db = 20 * np.log10(np.abs((impedance - 50) / (impedance + 50)))
    gain_db = 20 * np.log10(np.abs((plot["v(outp)"] - plot["v(outn)"]) / pin))
    plots.wideband(frequencies, gain_db, s11_db, arguments.out, arguments.title)
    print(f"wrote {arguments.out}")


if __name__ == "__main__":
    main()
