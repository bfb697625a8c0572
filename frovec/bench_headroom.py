"""Command bench for sign-off: VDS - VDSAT of every biased device in the signal path and of every current source of
the bias DAC, in all 16 states at three TRIM codes, and the voltage of the IREF pin."""

import re
from pathlib import Path

from . import devices, phase
from .macro import QTRIM_MID, MacroAC, signoff_corner
from .ngspice import Session, SimulationError

# Devices are found by their gate and channel nets, because an extracted block renumbers them
# and may swap drain and source. Each role carries the least current at which its devices count
# as conducting.

# an off path or an off quad half carries no current and has no saturation to keep
PATH_A = 20e-6
UNIT_A = 10e-6
TRIM_STEP_A = 1.25e-6
GROUPS = {"st4": 8, "st3": 4, "st2": 2, "st1": 1, "st0": 1}


def conducting(nominal):
    """A fifth of a role's least on-current, far above the leakage of a device switched off."""
    return nominal / 5


ROLES = {
    "gilbert_core": ("xdut.xvga.xcore", [
        *((f"pair_{side}", gate, (f"drain_{side}", f"tail_{side[0]}"), PATH_A)
          for side, gate in (("ip", "IP"), ("in", "IN"), ("qp", "QP"), ("qn", "QN"))),
        *((f"quad_{side}_{polarity}", switch, (output, f"drain_{side}"), PATH_A)
          for side in ("ip", "in", "qp", "qn")
          for polarity, switch, output in (
              ("pos", f"S{side[0].upper()}", "OUTN" if side[1] == "p" else "OUTP"),
              ("neg", f"S{side[0].upper()}B", "OUTP" if side[1] == "p" else "OUTN"))),
        *((f"tail_{path}", f"gate_{path}", (f"mid_{path}", "VSS"), PATH_A) for path in "iq"),
        *((f"tail_cascode_{path}", f"IDAC_{path.upper()}", (f"tail_{path}", f"mid_{path}"), PATH_A) for path in "iq"),
    ]),
    "out_buffer": ("xdut.xbuffer", [
        ("buffer_sink_p", "NG", ("SP", "VSS"), PATH_A), ("buffer_sink_n", "NG", ("SN", "VSS"), PATH_A),
        ("buffer_cascode_p", "IBUF", ("OUTP", "SP"), PATH_A), ("buffer_cascode_n", "IBUF", ("OUTN", "SN"), PATH_A),
    ]),
    "balun": ("xdut.xbalun", [
        ("balun_pair_p", "GATEP", ("OUTN", "TAIL"), PATH_A), ("balun_pair_n", "GATEN", ("OUTP", "TAIL"), PATH_A),
        ("balun_tail", "IBAL", ("TAIL", "VDD"), PATH_A),
    ]),
    # every current source of the DAC; the diodes and the PMOS reference are mirror inputs
    "bias_dac": ("xdut.xbias", [
        *((f"unit_source_{group}", "pgate", (f"mid_{group}", "VDD"), conducting(units * UNIT_A))
          for group, units in GROUPS.items()),
        *((f"unit_cascode_{group}", "pcas", (f"group_{group}", f"mid_{group}"), conducting(units * UNIT_A))
          for group, units in GROUPS.items()),
        # the trim units and the sink carry nothing while unselected, as in the axis states
        *((f"trim_{side}{bit}", "pgate", (f"trim_{side}{bit}", "VDD"), conducting(TRIM_STEP_A * 2 ** bit))
          for side in "ab" for bit in range(4)),
        ("trim_sink", "trim_b", ("trim_k", "VSS"), conducting(TRIM_STEP_A)),
        ("reference_sink", "ref_n", ("pcas", "VSS"), conducting(5 * UNIT_A)),
        ("ibal_sink", "ref_n", ("IBAL", "VSS"), conducting(200e-6)),
        ("ibuf_reference_sink", "ref_n", ("buf_gate", "VSS"), conducting(25e-6)),
        ("ibuf_source", "buf_gate", ("IBUF", "VDD"), conducting(200e-6)),
        ("vcm_source", "pgate", ("VCM", "VDD"), conducting(250e-6)),
    ]),
}
# the trim's ends take the weak path's tail from 40 uA down to 30 uA
TRIM_CODES = (-8, 0, 7)
VALUE = re.compile(r"^\s*(@\S+|v\(\S+\))\s*=\s*([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)\s*$")
IREF_PIN = "v(iref)"


def find_devices(netlist_text):
    """Role -> (instance path, devices, least conducting current) for every role; a role with no device fails."""
    found = devices.subcircuits(netlist_text)
    table = {}
    for cell, (path, roles) in ROLES.items():
        if cell not in found:
            raise SimulationError(f"the netlist has no subcircuit {cell}")
        for role, gate, channel, least in roles:
            chosen = devices.matching(found[cell][1], gate, channel)
            if not chosen:
                raise SimulationError(f"no device of {cell} has gate {gate} and channel {' - '.join(channel)} ({role})")
            table[role] = (path, chosen, least)
    return table


def print_values(session, names):
    """Values of ngspice vectors by name, printed a dozen at a time; a name left unprinted fails."""
    values = {}
    for start in range(0, len(names), 12):
        for line in session.command("print " + " ".join(names[start:start + 12])):
            match = VALUE.match(line)
            if match:
                values[match[1].lower()] = float(match[2])
    missing = [name for name in names if name.lower() not in values]
    if missing:
        raise SimulationError(f"no operating point was printed for {missing[0]}")
    return values


def least_margins(values, probes, table):
    """Least VDS - VDSAT of each role among its conducting devices; a role with none conducting is left out."""
    margins = {}
    for role, (path, chosen, least) in table.items():
        for device in chosen:
            vds, vdsat, current = (values[probes[(role, device.name, quantity)].lower()] for quantity in ("vds", "vdsat", "id"))
            if abs(current) >= least:
                margin = abs(vds) - abs(vdsat)
                margins[role] = min(margins.get(role, margin), margin)
    return margins


def operating_point(session, table):
    """Margins by role and the IREF pin voltage at one operating point."""
    session.command("op")
    probes = {(role, device.name, quantity): devices.probe(path, device, quantity)
              for role, (path, chosen, _) in table.items() for device in chosen for quantity in ("vds", "vdsat", "id")}
    values = print_values(session, [*probes.values(), IREF_PIN])
    return least_margins(values, probes, table), values[IREF_PIN]


def main():
    corner = signoff_corner("headroom bench")
    table = find_devices(Path(corner.netlist).read_text())
    print(f"devices found by their nets: {sum(len(chosen) for _, chosen, _ in table.values())} in {len(table)} roles")
    macro = MacroAC(Session(corner.folder / "ngspice"), corner.header, corner.netlist, corner.vdd)
    macro.session.command(f"save {IREF_PIN}")
    worst = (float("inf"), "", -1, 0)
    by_role = {}
    pin = []
    for code in TRIM_CODES:
        macro.set(qtrim=QTRIM_MID, trim=code)
        for state in range(phase.STATES):
            macro.set(phase=state)
            margins, iref = operating_point(macro.session, table)
            role = min(margins, key=margins.get)
            print(f"TRIM {code:+d} state {state}: least margin {margins[role] * 1e3:.0f} mV at {role}, IREF at {iref:.3f} V")
            worst = min(worst, (margins[role], role, state, code))
            for name, margin in margins.items():
                by_role[name] = min(by_role.get(name, (margin, state, code)), (margin, state, code))
            pin.append(iref)
    silent = sorted(set(table) - set(by_role))
    if silent:
        raise SimulationError(f"roles conducting in no state, so never checked: {', '.join(silent)}")
    for name, (margin, state, code) in sorted(by_role.items(), key=lambda item: item[1]):
        print(f"{name}: {margin * 1e3:.0f} mV in state {state} at TRIM {code:+d}")
    print(f"worst device {worst[1]} in state {worst[2]} at TRIM {worst[3]:+d}")
    print(f"headroom_v = {worst[0]:.4f}")
    print(f"iref_pin_min_v = {min(pin):.4f}")
    print(f"iref_pin_max_v = {max(pin):.4f}")


if __name__ == "__main__":
    main()
