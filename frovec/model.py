"""models/frovec.va in ngspice: compiling it, decoding the pins for it, and running it beside the macro."""

import shutil
import subprocess
from pathlib import Path

import numpy as np

from . import phase, trim
from .macro import CENTRE_HZ, QTRIM_MID, MacroAC, deck as macro_deck
from .model_blocks import steering, use_circuit
from .ngspice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "models" / "frovec.va"
MODULE = "frovec_model"
CODE_PINS = ([f"st{bit}" for bit in range(5)] + ["si", "sib", "sq", "sqb"] + [f"tm{bit}" for bit in range(4)]
             + ["tdir"] + [f"qt{bit}" for bit in range(4)] + ["ena"])
A_SPLIT = 4
QTRIM_STATES = (0, 4)
MIXED_STATES = tuple(state for state in range(phase.STATES) if state % 4)


def compile_model(folder):
    """models/frovec.va compiled by OpenVAF into folder; a missing compiler or a compile error fails."""
    if shutil.which("openvaf") is None:
        raise SimulationError("openvaf is not on the PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "frovec.osdi"
    result = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], capture_output=True, text=True)
    if result.returncode != 0 or not target.is_file():
        raise SimulationError(f"openvaf failed on {SOURCE}: {(result.stderr or result.stdout).strip()[-400:]}")
    return target


def units_q(state, split=A_SPLIT):
    return [0, split, 8, 16 - split, 16, 16 - split, 8, split][state % 8]


def decode(state, trim_code, qtrim, enable=1):
    """Decoder outputs for one code set, 0 or 1 per pin of CODE_PINS, as rtl/phase_decoder.sv sets them."""
    if not (0 <= state < phase.STATES and -8 <= trim_code <= 7 and 0 <= qtrim <= 15):
        raise ValueError(f"codes out of range: state {state}, TRIM {trim_code}, QTRIM {qtrim}")
    mixed = state % 4 != 0
    magnitude = abs(trim_code) if mixed else 0
    levels = dict(zip((f"st{bit}" for bit in range(5)), steering(units_q(state))))
    si = int(state <= 4 or state > 12)
    sq = int(state < 8)
    levels.update(si=si, sib=1 - si, sq=sq, sqb=1 - sq, tdir=int(mixed and trim_code > 0), ena=enable)
    levels.update({f"tm{bit}": (magnitude >> bit) & 1 for bit in range(4)})
    levels.update({f"qt{bit}": (qtrim >> bit) & 1 for bit in range(4)})
    return levels


def alter_card(session, card, parameters):
    # altermod takes one parameter a command; further pairs on the line are dropped silently
    for name, value in parameters.items():
        session.command(f"altermod {card} {name}={value:.12g}")


TITLE = "* frovec macro, AC"


class MacroWithModel(MacroAC):
    """The macro's AC bench with the model on the macro's own decoder outputs, so both see the same codes."""

    def __init__(self, session, header, netlist, vdd, card):
        # MacroAC's own start, on its deck with the model added
        self.session = session
        self.vdd = float(vdd)
        self.codes = {"phase": 0, "trim": 0, "qtrim": QTRIM_MID, "en": 1}
        self.runs = 0
        pins = " ".join(f"xdut.{pin}" for pin in CODE_PINS)
        text = macro_deck(header, netlist, vdd)
        if not text.endswith("\n.end\n"):
            raise SimulationError("the macro's AC deck no longer ends in .end")
        text = text[:-len(".end\n")] + (f".model {card} {MODULE}\nrmodel_source src model_rf 50\n"
                                         f"nmodel model_rf model_outp model_outn {pins} 0 {card}\n.end\n")
        session.load(text)
        session.command("option noopiter")
        session.command("save v(outp) v(outn) v(rf_in) v(model_rf) v(model_outp) v(model_outn)")
        self.supply(self.vdd)

    def use(self):
        use_circuit(self.session, TITLE)

    def set(self, **codes):
        self.use()
        super().set(**codes)

    def supply(self, vdd):
        self.use()
        super().supply(vdd)

    def temperature(self, celsius):
        self.use()
        super().temperature(celsius)

    def both(self, frequencies):
        """Transistor and model responses of the 16 states at the present TRIM and QTRIM."""
        frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
        transistors = np.zeros((phase.STATES, len(frequencies)), dtype=complex)
        model = np.zeros_like(transistors)
        for state in range(phase.STATES):
            self.set(phase=state)
            self.session.command(f"ac lin {len(frequencies)} {frequencies[0]} {frequencies[-1]}")
            self.runs += 1
            plot = self.session.raw("macro_ac", ["v(outp)", "v(outn)", "v(rf_in)", "v(model_rf)", "v(model_outp)",
                                                 "v(model_outn)"])
            self.session.command("destroy all")
            if not np.allclose(plot.scale.real, frequencies, rtol=1e-9):
                raise SimulationError("the AC sweep ran at other frequencies than asked")
            transistors[state] = (plot["v(outp)"] - plot["v(outn)"]) / plot["v(rf_in)"]
            model[state] = (plot["v(model_outp)"] - plot["v(model_outn)"]) / plot["v(model_rf)"]
        return transistors, model


class ModelArray:
    """The model alone, one instance per state and code, so one AC run covers a whole step of a trim search.

    The search circuit holds states 0 and 4 at every QTRIM code, and every state at every TRIM code
    with QTRIM from shared sources, all on the card of the trim conditions. The sweep circuit holds
    the 16 states on the corner's card with both trims from shared sources, so a sweep over the
    band solves only those.
    """

    SEARCH = "* frovec model, trim search"
    SWEEP = "* frovec model, sweep"

    def __init__(self, session, trim_card="frovec_trim", corner_card="frovec_corner"):
        self.session = session
        self.trim_card = trim_card
        self.corner_card = corner_card
        self.outputs = {}
        common = ["vhigh high 0 dc 1.8", "vlow low 0 dc 0", "vrf rf 0 dc 0 ac 1"]

        lines = [self.SEARCH, *common, f".model {trim_card} {MODULE}"]
        lines += [f"vqt_trim{bit} qt_trim{bit} 0 dc 0" for bit in range(4)]
        for qtrim in range(16):
            for state in QTRIM_STATES:
                lines.append(self._instance(("qtrim", qtrim, state), decode(state, 0, qtrim), {}, trim_card))
        shared = {f"qt{bit}": f"qt_trim{bit}" for bit in range(4)}
        for code in trim.TRIM_CODES:
            for state in (MIXED_STATES if code else range(phase.STATES)):
                lines.append(self._instance(("trim", code, state), decode(state, code, 0), shared, trim_card))
        self._load(self.SEARCH, lines)

        lines = [self.SWEEP, *common, f".model {corner_card} {MODULE}"]
        lines += [f"v{net}{bit} {net}{bit} 0 dc 0" for net in ("qt_sweep", "tm_sweep") for bit in range(4)]
        lines.append("vtdir_sweep tdir_sweep 0 dc 0")
        for state in range(phase.STATES):
            shared = {f"qt{bit}": f"qt_sweep{bit}" for bit in range(4)}
            if state % 4:
                shared.update({f"tm{bit}": f"tm_sweep{bit}" for bit in range(4)}, tdir="tdir_sweep")
            lines.append(self._instance(("sweep", 0, state), decode(state, 0, 0), shared, corner_card))
        self._load(self.SWEEP, lines)

    def _load(self, title, lines):
        group = "sweep" if title == self.SWEEP else None
        self.session.load("\n".join(lines + [".end", ""]))
        use_circuit(self.session, title)
        # ngspice cuts long command lines, so the outputs are saved in groups and written whole
        nodes = [f"v({node})" for key, pair in self.outputs.items() if (key[0] == "sweep") == (group == "sweep")
                 for node in pair]
        for start in range(0, len(nodes), 40):
            self.session.command("save " + " ".join(nodes[start:start + 40]))

    def _instance(self, key, levels, shared, card):
        group, code, state = key
        name = f"{group}_{code + 8 if group == 'trim' else code}_{state}"
        self.outputs[key] = (f"{name}_p", f"{name}_n")
        pins = [shared.get(pin, "high" if levels[pin] else "low") for pin in CODE_PINS]
        return f"n{name} rf {name}_p {name}_n {' '.join(pins)} 0 {card}"

    def _drive(self, prefix, value, width=4):
        for bit in range(width):
            self.session.command(f"alter v{prefix}{bit} dc={1.8 if (value >> bit) & 1 else 0}")

    def parameters(self, trim_parameters, corner_parameters):
        use_circuit(self.session, self.SEARCH)
        alter_card(self.session, self.trim_card, trim_parameters)
        use_circuit(self.session, self.SWEEP)
        alter_card(self.session, self.corner_card, corner_parameters)

    def _run(self, frequencies, keys):
        frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
        self.session.command(f"ac lin {len(frequencies)} {frequencies[0]} {frequencies[-1]}")
        # the outputs were saved in groups, because ngspice cuts long command lines
        plot = self.session.raw("model_ac")
        self.session.command("destroy all")
        if not np.allclose(plot.scale.real, frequencies, rtol=1e-9):
            raise SimulationError("the model's AC sweep ran at other frequencies than asked")
        return {key: plot[f"v({self.outputs[key][0]})"] - plot[f"v({self.outputs[key][1]})"] for key in keys}

    def search(self, centre=CENTRE_HZ):
        """QTRIM and TRIM as the production trim picks them on the model, every code measured."""
        use_circuit(self.session, self.SEARCH)
        values = self._run(centre, [("qtrim", qtrim, state) for qtrim in range(16) for state in QTRIM_STATES])
        steps = {}
        for qtrim in range(16):
            response = np.ones((phase.STATES, 1), dtype=complex)
            response[0], response[4] = values[("qtrim", qtrim, 0)], values[("qtrim", qtrim, 4)]
            steps[qtrim] = float(phase.relative_phase(response)[4, 0])
        qtrim, step = trim.pick_qtrim(steps.__getitem__)
        self._drive("qt_trim", qtrim)
        values = self._run(centre, [key for key in self.outputs if key[0] == "trim"])
        errors = {}
        for code in trim.TRIM_CODES:
            response = np.array([values[("trim", code if state % 4 else 0, state)] for state in range(phase.STATES)])
            errors[code] = float(phase.rms_phase_error(response)[0])
        code, error = trim.pick_trim(errors.__getitem__)
        return qtrim, step, code, error

    def sweep(self, qtrim, trim_code, frequencies):
        """The 16 states on the corner's card at one code set."""
        use_circuit(self.session, self.SWEEP)
        self._drive("qt_sweep", qtrim)
        self._drive("tm_sweep", abs(trim_code))
        self.session.command(f"alter vtdir_sweep dc={1.8 if trim_code > 0 else 0}")
        values = self._run(frequencies, [("sweep", 0, state) for state in range(phase.STATES)])
        return np.array([values[("sweep", 0, state)] for state in range(phase.STATES)])
