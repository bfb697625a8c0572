"""Command bench for sign-off: VDS - VDSAT of every biased device in the signal path, in all 16 states at three TRIM codes."""

import re
from pathlib import Path

from . import devices, phase
from .macro import QTRIM_MID, MacroAC, signoff_corner
from .ngspice import Session, SimulationError

# Devices are found by their gate and channel nets, because an extracted block renumbers them
# and may swap drain and source.
ROLES = {
    "gilbert_core": ("xdut.xvga.xcore", [
        *((f"pair_{side}", gate, (f"drain_{side}", f"tail_{side[0]}"))
          for side, gate in (("ip", "IP"), ("in", "IN"), ("qp", "QP"), ("qn", "QN"))),
        *((f"quad_{side}_{polarity}", switch, (output, f"drain_{side}"))
          for side in ("ip", "in", "qp", "qn")
          for polarity, switch, output in (
              ("pos", f"S{side[0].upper()}", "OUTN" if side[1] == "p" else "OUTP"),
              ("neg", f"S{side[0].upper()}B", "OUTP" if side[1] == "p" else "OUTN"))),
        *((f"tail_{path}", f"gate_{path}", (f"mid_{path}", "VSS")) for path in "iq"),
        *((f"tail_cascode_{path}", f"IDAC_{path.upper()}", (f"tail_{path}", f"mid_{path}")) for path in "iq"),
    ]),
    "out_buffer": ("xdut.xbuffer", [
        ("buffer_sink_p", "NG", ("SP", "VSS")), ("buffer_sink_n", "NG", ("SN", "VSS")),
        ("buffer_cascode_p", "IBUF", ("OUTP", "SP")), ("buffer_cascode_n", "IBUF", ("OUTN", "SN")),
    ]),
    "balun": ("xdut.xbalun", [
        ("balun_pair_p", "GATEP", ("OUTN", "TAIL")), ("balun_pair_n", "GATEN", ("OUTP", "TAIL")),
        ("balun_tail", "IBAL", ("TAIL", "VDD")),
    ]),
}
# the trim's ends take the weak path's tail from 40 uA down to 30 uA
TRIM_CODES = (-8, 0, 7)
# devices of an off path or an off quad half carry no current and have no saturation to keep
CONDUCTING_A = 20e-6
VALUE = re.compile(r"^\s*(@\S+)\s*=\s*(\S+)")


def find_devices(netlist_text):
    """Role -> (instance path, devices) for every role; a role with no device fails."""
    found = devices.subcircuits(netlist_text)
    table = {}
    for cell, (path, roles) in ROLES.items():
        if cell not in found:
            raise SimulationError(f"the netlist has no subcircuit {cell}")
        for role, gate, channel in roles:
            chosen = devices.matching(found[cell][1], gate, channel)
            if not chosen:
                raise SimulationError(f"no device of {cell} has gate {gate} and channel {' - '.join(channel)} ({role})")
            table[role] = (path, chosen)
    return table


def operating_point(session, table):
    """Least margin of each role among its conducting devices; roles with no conducting device are left out."""
    session.command("op")
    probes = {(role, device.name, quantity): devices.probe(path, device, quantity)
              for role, (path, chosen) in table.items() for device in chosen for quantity in ("vds", "vdsat", "id")}
    names = list(probes.values())
    values = {}
    for start in range(0, len(names), 12):
        for line in session.command("print " + " ".join(names[start:start + 12])):
            match = VALUE.match(line)
            if match:
                values[match[1].lower()] = float(match[2])
    margins = {}
    for role, (path, chosen) in table.items():
        for device in chosen:
            try:
                vds, vdsat, current = (values[probes[(role, device.name, quantity)]] for quantity in ("vds", "vdsat", "id"))
            except KeyError:
                raise SimulationError(f"no operating point was printed for {path}.{device.name}") from None
            if abs(current) >= CONDUCTING_A:
                margin = abs(vds) - abs(vdsat)
                margins[role] = min(margins.get(role, margin), margin)
    return margins


def main():
    corner = signoff_corner("headroom bench")
    table = find_devices(Path(corner.netlist).read_text())
    print(f"devices found by their nets: {sum(len(chosen) for _, chosen in table.values())} in {len(table)} roles")
    macro = MacroAC(Session(corner.folder / "ngspice"), corner.header, corner.netlist, corner.vdd)
    worst = (float("inf"), "", -1, 0)
    for code in TRIM_CODES:
        macro.set(qtrim=QTRIM_MID, trim=code)
        for state in range(phase.STATES):
            macro.set(phase=state)
            margins = operating_point(macro.session, table)
            role = min(margins, key=margins.get)
            print(f"TRIM {code:+d} state {state}: least margin {margins[role] * 1e3:.0f} mV at {role}")
            worst = min(worst, (margins[role], role, state, code))
    print(f"worst device {worst[1]} in state {worst[2]} at TRIM {worst[3]:+d}")
    print(f"headroom_v = {worst[0]:.4f}")


if __name__ == "__main__":
    main()
