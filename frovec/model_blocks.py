"""Block runs for the model fit: the signal path and bias DAC with the decoder outputs driven directly."""

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import devices
from .macro import ROOT
from .ngspice import SimulationError

UNITS = 16
CONTROLS = ([f"st{bit}" for bit in range(5)] + [f"tm{bit}" for bit in range(4)] + ["tdir", "si", "sib", "sq", "sqb"]
            + [f"qt{bit}" for bit in range(4)] + ["ena", "enb"])
PROBES = ["v(rf_in)", "v(qafp)", "v(qafn)", "v(ip)", "v(in)", "v(qp)", "v(qn)", "v(vgap)", "v(vgan)", "v(outp)",
          "v(outn)", "i(vsense_ip)", "i(vsense_in)", "i(vsense_qp)", "i(vsense_qn)", "i(vsense_balp)", "i(vsense_baln)"]
DAC_PROBES = ["i(vsense_dac_i)", "i(vsense_dac_q)", "i(vsense_iref)"]
LEVEL_FILES = ["cells/vga.spice", "benches/common/fixture.spice"]
TITLE = "* frovec blocks for the model fit"
# input pairs read for gm/ID: instance path, cell, gate net and channel nets, found by their nets
# because an extracted cell renumbers its devices
PAIRS = {"balun": ("xbalun", "balun", "GATEP", ("OUTN", "TAIL")),
         "vga": ("xvga.xcore", "gilbert_core", "IP", ("drain_ip", "tail_i"))}
VALUE = re.compile(r"^\s*(@\S+)\s*=\s*(\S+)")


def steering(units_q):
    """ST[4:0] for n_Q units on the Q tail, groups 8, 4, 2, 1 and 1 as the decoder sets them."""
    if not 0 <= units_q <= UNITS:
        raise ValueError(f"{units_q} units do not fit the DAC")
    if units_q == UNITS:
        return [1] * 5
    return [0] + [(units_q >> bit) & 1 for bit in range(4)]


def deck(header, netlist, vdd):
    """The macro's blocks without the decoder: sense sources at the QAF's ports, the VGA inputs and the DAC outputs."""
    for path in (header, netlist, *(ROOT / name for name in LEVEL_FILES)):
        if not Path(path).is_file():
            raise SimulationError(f"missing deck input {path}")
    lines = [TITLE, f'.include "{header}"', f'.include "{netlist}"',
             *(f'.include "{ROOT / name}"' for name in LEVEL_FILES),
             f"vvdd vdd 0 dc {vdd}", f"vvddref vddref 0 dc {vdd}", "xmirror mirror_out vdd vddref iref_mirror",
             "vsense_iref mirror_out iref 0",
             "vrf src 0 dc 0 ac 1", "rsource src rf_in 50",
             "xbalun rf_in balp baln ibal ena enb vdd 0 balun",
             "vsense_balp balp qafp 0", "vsense_baln baln qafn 0",
             "xqaf qafp qafn ip in qp qn qt0 qt1 qt2 qt3 vdd 0 qaf",
             *(f"vsense_{node} {node} g{node} 0" for node in ("ip", "in", "qp", "qn")),
             "xvga gip gin gqp gqn vgap vgan idac_i idac_q si sib sq sqb vcm ena enb vdd 0 vga",
             "xbuffer vgap vgan outp outn ibuf ena enb vdd 0 out_buffer",
             "xload outp outn macro_load",
             "vsense_dac_i dac_i idac_i 0", "vsense_dac_q dac_q idac_q 0",
             "xbias iref dac_i dac_q ibal ibuf vcm st0 st1 st2 st3 st4 tm0 tm1 tm2 tm3 tdir ena enb vdd 0 bias_dac",
             # wire loads of frovec_core between the blocks
             "cwire_balp balp 0 20f", "cwire_baln baln 0 20f",
             *(f"cwire_{node} {node} 0 15f" for node in ("ip", "in", "qp", "qn")),
             "cwire_idac_i idac_i 0 40f", "cwire_idac_q idac_q 0 40f", "cwire_ibal ibal 0 30f",
             "cwire_ibuf ibuf 0 30f", "cwire_vcm vcm 0 30f", "cwire_vgap vgap 0 20f", "cwire_vgan vgan 0 20f"]
    lines += [f"v{pin} {pin} 0 dc 0" for pin in CONTROLS]
    return "\n".join(lines + [".end", ""])


@dataclass(frozen=True)
class Setting:
    units_q: int
    si: int = 1
    sq: int = 1
    trim: int = 0
    qtrim: int = 8


@dataclass
class BlockData:
    """What the block runs of one corner gave: AC responses per setting, DAC currents, gm/ID of the pairs."""
    frequencies: np.ndarray
    ac: dict = field(default_factory=dict)
    dac: dict = field(default_factory=dict)
    reference: dict = field(default_factory=dict)
    gm_over_id: dict = field(default_factory=dict)


def pair_probes(netlist_text):
    """ngspice vectors of gm and id of one device of each input pair; a pair not found fails."""
    found = devices.subcircuits(netlist_text)
    probes = {}
    for role, (path, cell, gate, channel) in PAIRS.items():
        if cell not in found:
            raise SimulationError(f"the netlist has no subcircuit {cell}")
        chosen = devices.matching(found[cell][1], gate, channel)
        if not chosen:
            raise SimulationError(f"no device of {cell} has gate {gate} and channel {' - '.join(channel)}")
        probes[role] = tuple(devices.probe(path, chosen[0], quantity) for quantity in ("gm", "id"))
    return probes


class BlockChain:
    """Drives the decoder outputs of the block deck and returns its node voltages and sense currents."""

    def __init__(self, session, header, netlist, vdd):
        self.session = session
        self.vdd = float(vdd)
        self.runs = 0
        self.probes = pair_probes(Path(netlist).read_text())
        session.load(deck(header, netlist, vdd))
        session.command("option noopiter")
        session.command("save " + " ".join(PROBES + DAC_PROBES))

    def use(self):
        use_circuit(self.session, TITLE)

    def _drive(self, pin, level):
        self.session.command(f"alter v{pin} dc={self.vdd if level else 0}")

    def supply(self, vdd):
        self.use()
        self.vdd = float(vdd)
        self.session.command(f"alter vvdd dc={self.vdd}")
        self.session.command(f"alter vvddref dc={self.vdd}")

    def temperature(self, celsius):
        self.use()
        self.session.command(f"option temp={celsius}")

    def set(self, setting: Setting):
        if not -8 <= setting.trim <= 7 or not 0 <= setting.qtrim <= 15:
            raise ValueError(f"codes out of range: {setting}")
        levels = dict(zip((f"st{bit}" for bit in range(5)), steering(setting.units_q)))
        magnitude = abs(setting.trim)
        levels.update({f"tm{bit}": (magnitude >> bit) & 1 for bit in range(4)})
        levels.update({f"qt{bit}": (setting.qtrim >> bit) & 1 for bit in range(4)})
        levels.update(tdir=int(setting.trim > 0), si=setting.si, sib=1 - setting.si, sq=setting.sq,
                      sqb=1 - setting.sq, ena=1, enb=0)
        self.use()
        for pin in CONTROLS:
            self._drive(pin, levels[pin])

    def drive(self, levels):
        """Decoder outputs from one level per pin, as frovec.model.decode gives them; ENB follows ENA."""
        levels = {**levels, "enb": 1 - levels["ena"]}
        self.use()
        for pin in CONTROLS:
            self._drive(pin, levels[pin])

    def state_response(self, levels, frequencies):
        """V(OUTP, OUTN) / V(RF_IN) with the decoder outputs of one phase state and code set."""
        self.drive(levels)
        value = self._sweep(frequencies)
        return value["out"] / value["rf"]

    def ac(self, setting, frequencies):
        self.set(setting)
        return self._sweep(frequencies)

    def _sweep(self, frequencies):
        frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
        use_circuit(self.session, TITLE)
        self.session.command(f"ac lin {len(frequencies)} {frequencies[0]} {frequencies[-1]}")
        self.runs += 1
        plot = self.session.raw("blocks_ac", PROBES)
        self.session.command("destroy all")
        if not np.allclose(plot.scale.real, frequencies, rtol=1e-9):
            raise SimulationError("the block AC sweep ran at other frequencies than asked")
        value = {name: plot[name] for name in PROBES}
        return {
            "rf": value["v(rf_in)"],
            "qaf_in": value["v(qafp)"] - value["v(qafn)"],
            "qaf_in_current": (value["i(vsense_balp)"] - value["i(vsense_baln)"]) / 2,
            "vi": value["v(ip)"] - value["v(in)"], "vq": value["v(qp)"] - value["v(qn)"],
            "ii": (value["i(vsense_ip)"] - value["i(vsense_in)"]) / 2,
            "iq": (value["i(vsense_qp)"] - value["i(vsense_qn)"]) / 2,
            "vga": value["v(vgap)"] - value["v(vgan)"], "out": value["v(outp)"] - value["v(outn)"],
        }

    def operating_point(self, setting):
        """IDAC_I, IDAC_Q and IREF in amperes flowing into the tail mirrors and the DAC, and gm/ID of each input pair."""
        self.set(setting)
        use_circuit(self.session, TITLE)
        self.session.command("op")
        self.runs += 1
        names = [name for pair in self.probes.values() for name in pair]
        printed = {}
        for line in self.session.command("print " + " ".join(names)):
            match = VALUE.match(line)
            if match:
                printed[match[1].lower()] = float(match[2])
        plot = self.session.raw("blocks_op", DAC_PROBES)
        self.session.command("destroy all")
        currents = tuple(float(np.real(plot[name][0])) for name in DAC_PROBES)
        if not all(np.isfinite(currents)):
            raise SimulationError("the DAC operating point gave no currents")
        ratios = {}
        for role, (gm, current) in self.probes.items():
            if gm.lower() not in printed or current.lower() not in printed:
                raise SimulationError(f"no operating point was printed for the {role} pair")
            ratios[role] = abs(printed[gm.lower()] / printed[current.lower()])
        return currents, ratios

    def measure(self, frequencies, ac_settings, dac_settings):
        """Every block run of one corner at the present supply and temperature."""
        data = BlockData(np.asarray(frequencies, dtype=float))
        for setting in ac_settings:
            data.ac[setting] = self.ac(setting, frequencies)
        for setting in dac_settings:
            currents, ratios = self.operating_point(setting)
            data.dac[setting], data.reference[setting] = currents[:2], currents[2]
            if setting.trim == 0 and setting.units_q == 0:
                data.gm_over_id["balun"] = ratios["balun"]
                data.gm_over_id["vga_full"] = ratios["vga"]
            if setting.trim == 0 and setting.units_q == 12:
                data.gm_over_id["vga_quarter"] = ratios["vga"]
        if len(data.gm_over_id) != 3:
            raise SimulationError("the DAC settings miss the full and the quarter share of the I path")
        return data


def use_circuit(session, title):
    """Make the loaded circuit with this title the current one; ngspice renumbers them as more are loaded."""
    wanted = title.lower().lstrip("* ").strip()
    for line in session.command("setcirc"):
        words = line.replace("Current", "").split(None, 1)
        if len(words) == 2 and words[0].isdigit() and words[1].lower().lstrip("* ").strip() == wanted:
            session.command(f"setcirc {words[0]}")
            return
    raise SimulationError(f"no loaded circuit is titled {title!r}")
