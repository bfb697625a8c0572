"""The whole macro in an AC session: bench around frovec_core, state and trim codes, swept responses."""

import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import phase
from .ngspice import Session, SimulationError

ROOT = Path(__file__).resolve().parent.parent
BAND_HZ = np.arange(2.40e9, 2.50e9 + 1e6, 10e6)
CENTRE_HZ = 2.45e9
QTRIM_MID = 8
BUSES = {"phase": 4, "trim": 4, "qtrim": 4}
LEVEL_FILES = ["cells/vga.spice", "cells/frovec_core.spice", "build/decoder/phase_decoder_cells.spice",
               "benches/common/fixture.spice", "benches/logic/host.spice"]


def kit_cells():
    return Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def deck(header, netlist, vdd):
    """The AC bench: 50 ohm source, IREF mirror from VDD, 1 kohm || 200 fF load, control pins through host buffers."""
    includes = [header, netlist, *(ROOT / name for name in LEVEL_FILES), kit_cells()]
    for path in includes:
        if not Path(path).is_file():
            raise SimulationError(f"missing deck input {path}")
    pins = [f"{bus}{bit}" for bus, width in BUSES.items() for bit in range(width)] + ["en"]
    lines = ["* frovec macro, AC", *(f'.include "{path}"' for path in includes),
             f"vvdd vdd 0 dc {vdd} ac 0", f"vvddref vddref 0 dc {vdd}", f"vvddhost vddhost 0 dc {vdd}",
             "vrf src 0 dc 0 ac 1", "rsource src rf_in 50",
             "xmirror iref vdd vddref iref_mirror", "xload outp outn macro_load"]
    lines += [f"v{pin} h_{pin} 0 dc 0" for pin in pins]
    lines += [f"xdrive_{pin} h_{pin} {pin} vddhost host_driver" for pin in pins]
    lines.append(f"xdut rf_in outp outn iref {' '.join(pins)} vdd 0 frovec_core")
    return "\n".join(lines + [".end", ""])


class MacroAC:
    """Sets codes by altering the pin sources, runs AC sweeps and returns V(OUTP, OUTN) / V(RF_IN)."""

    def __init__(self, session: Session, header, netlist, vdd):
        self.session = session
        self.vdd = float(vdd)
        self.codes = {"phase": 0, "trim": 0, "qtrim": QTRIM_MID, "en": 1}
        self.runs = 0
        session.load(deck(header, netlist, self.vdd))
        # Straight Newton from zero takes about twice the iterations of gmin stepping
        # on the tail mirrors, so every operating point starts with gmin stepping.
        session.command("option noopiter")
        session.command("save v(outp) v(outn) v(rf_in)")
        self.supply(self.vdd)

    def _drive(self, pin, level):
        self.session.command(f"alter v{pin} dc={self.vdd if level else 0}")

    def set(self, **codes):
        for bus, value in codes.items():
            self.codes[bus] = value
            if bus == "en":
                self._drive("en", value)
                continue
            width = BUSES[bus]
            if not -(1 << (width - 1)) <= value < (1 << width):
                raise ValueError(f"{bus} code {value} does not fit {width} bits")
            for bit in range(width):
                self._drive(f"{bus}{bit}", (value >> bit) & 1)

    def supply(self, vdd):
        self.vdd = float(vdd)
        self.session.command(f"alter vvdd dc={self.vdd}")
        self.session.command(f"alter vvddref dc={self.vdd}")
        self.session.command(f"alter vvddhost dc={self.vdd}")
        self.set(**self.codes)

    def temperature(self, celsius):
        self.session.command(f"option temp={celsius}")

    def response(self, frequencies):
        frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
        start, stop = frequencies[0], frequencies[-1]
        self.session.command(f"ac lin {len(frequencies)} {start} {stop}")
        self.runs += 1
        plot = self.session.raw("ac", ["v(outp)", "v(outn)", "v(rf_in)"])
        # every analysis leaves a plot behind, and a trim search runs hundreds
        self.session.command("destroy all")
        if not np.allclose(plot.scale.real, frequencies, rtol=1e-9):
            raise SimulationError("the AC sweep ran at other frequencies than asked")
        return (plot["v(outp)"] - plot["v(outn)"]) / plot["v(rf_in)"]

    def supply_response(self, frequencies):
        """V(OUTP) - V(OUTN) per volt of ripple on VDD, with the RF source off."""
        frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
        self.session.command("alter @vrf[acmag]=0")
        self.session.command("alter @vvdd[acmag]=1")
        try:
            self.session.command(f"ac lin {len(frequencies)} {frequencies[0]} {frequencies[-1]}")
            self.runs += 1
            plot = self.session.raw("ac", ["v(outp)", "v(outn)"])
            self.session.command("destroy all")
        finally:
            self.session.command("alter @vvdd[acmag]=0")
            self.session.command("alter @vrf[acmag]=1")
        if not np.allclose(plot.scale.real, frequencies, rtol=1e-9):
            raise SimulationError("the AC sweep ran at other frequencies than asked")
        return plot["v(outp)"] - plot["v(outn)"]

    def states(self, frequencies, states=range(phase.STATES), known=None):
        """Responses of the 16 states (rows) at the frequencies (columns); rows in known are reused."""
        frequencies = np.atleast_1d(frequencies)
        table = np.zeros((phase.STATES, len(frequencies)), dtype=complex)
        for state in range(phase.STATES):
            if known is not None and state not in states:
                table[state] = known[state]
                continue
            self.set(phase=state)
            table[state] = self.response(frequencies)
        return table


@dataclass(frozen=True)
class Corner:
    folder: Path
    header: str
    netlist: str
    vdd: float
    temp: float


def signoff_corner(label):
    """The run folder, netlists and corner that signoff hands a command bench; outside signoff the bench stops."""
    try:
        return Corner(Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                      float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))
    except KeyError as missing:
        sys.exit(f"{label}: {missing} is not set; this command runs under signoff")
