from pathlib import Path

import pytest

from frovec import bench_headroom, devices
from frovec.ngspice import SimulationError

CASES = Path(__file__).parent / "cases"


def core():
    return devices.subcircuits((CASES / "extracted_core.spice").read_text())["gilbert_core"]


def test_devices_are_found_by_nets_either_way_round():
    ports, found = core()
    assert ports[:2] == ["ip", "in"] and len(found) == 4
    assert [device.name for device in devices.matching(found, "IP", ("drain_ip", "tail_i"))] == ["x0"]
    assert [device.name for device in devices.matching(found, "IN", ("tail_i", "drain_in"))] == ["x1"]


def test_a_tail_unit_is_not_taken_for_a_bleed_unit():
    _, found = core()
    assert [device.name for device in devices.matching(found, "gate_i", ("mid_i", "VSS"))] == ["x2"]
    assert [device.name for device in devices.matching(found, "gate_i", ("drain_ip", "VSS"))] == ["x3"]
    assert devices.matching(found, "gate_q", ("mid_q", "VSS")) == []


def test_probe_names_follow_the_device_kind():
    device = devices.Device("x0", "sky130_fd_pr__nfet_01v8", "a", "b", "c", "d")
    assert devices.probe("xdut.xvga.xcore", device, "vds") == "@m.xdut.xvga.xcore.x0.msky130_fd_pr__nfet_01v8[vds]"
    plain = devices.Device("m4", "nfet", "a", "b", "c", "d")
    assert devices.probe("xdut.xbuffer", plain, "id") == "@m.xdut.xbuffer.m4[id]"


def test_an_open_subcircuit_fails():
    with pytest.raises(devices.NetlistError, match="no .ends"):
        devices.subcircuits(".subckt gilbert_core a b\nX0 a b a b sky130_fd_pr__nfet_01v8 w=1 l=0.15\n")


def test_a_role_with_no_device_fails():
    with pytest.raises(SimulationError, match="no device of gilbert_core"):
        bench_headroom.find_devices((CASES / "extracted_core.spice").read_text())


def test_every_role_is_found_in_the_schematic_cells():
    root = Path(__file__).resolve().parent.parent
    cells = ("gilbert_core", "balun", "out_buffer", "bias_dac")
    table = bench_headroom.find_devices("\n".join((root / "cells" / f"{cell}.spice").read_text() for cell in cells))
    assert set(table) == {role for _, roles in bench_headroom.ROLES.values() for role, *_ in roles}
    assert all(len(chosen) == 8 for role, (_, chosen, _) in table.items() if role.startswith("tail"))
    assert all(len(chosen) == 1 for role, (path, chosen, _) in table.items() if path == "xdut.xbias")


def test_a_trim_unit_counts_at_its_own_current():
    assert bench_headroom.conducting(bench_headroom.TRIM_STEP_A) < 1.25e-6
    roles = dict((role, least) for role, _, _, least in bench_headroom.ROLES["bias_dac"][1])
    assert roles["trim_a0"] < 1.25e-6 < roles["trim_a3"] < 10e-6
    assert roles["unit_source_st4"] == 8 * roles["unit_source_st0"]
    assert all(least > 1e-7 for least in roles.values())


def margin_case(currents, margins):
    """A table of one role with a device per current, and the printed values that go with it."""
    chosen = [devices.Device(f"x{index}", "sky130_fd_pr__pfet_01v8_lvt", "d", "g", "s", "b") for index in range(len(currents))]
    table = {"trim_a0": ("xdut.xbias", chosen, bench_headroom.conducting(bench_headroom.TRIM_STEP_A))}
    probes, values = {}, {}
    for device, current, margin in zip(chosen, currents, margins):
        for quantity, value in (("vds", -(0.3 + margin)), ("vdsat", -0.3), ("id", -current)):
            probes[("trim_a0", device.name, quantity)] = devices.probe("xdut.xbias", device, quantity)
            values[probes[("trim_a0", device.name, quantity)]] = value
    return values, probes, table


@pytest.mark.parametrize("order", [1, -1])
def test_the_least_margin_of_the_conducting_devices_is_taken(order):
    values, probes, table = margin_case([1.2e-6, 1.1e-6][::order], [0.04, 0.09][::order])
    assert bench_headroom.least_margins(values, probes, table)["trim_a0"] == pytest.approx(0.04)


@pytest.mark.parametrize("order", [1, -1])
def test_a_device_switched_off_is_left_out(order):
    values, probes, table = margin_case([1.2e-6, 2e-9][::order], [0.09, -0.2][::order])
    assert bench_headroom.least_margins(values, probes, table)["trim_a0"] == pytest.approx(0.09)
    values, probes, table = margin_case([2e-9], [-0.2])
    assert bench_headroom.least_margins(values, probes, table) == {}


class PrintingSession:
    def __init__(self, lines):
        self.lines = lines

    def command(self, text):
        return self.lines


def test_printed_values_are_read_by_name():
    session = PrintingSession(["v(iref) = 9.109000e-01", "@m.xdut.xbias.x0.msky130_fd_pr__pfet_01v8_lvt[id] = -1.2e-06"])
    values = bench_headroom.print_values(session, ["v(iref)", "@m.xdut.xbias.x0.msky130_fd_pr__pfet_01v8_lvt[id]"])
    assert values["v(iref)"] == pytest.approx(0.9109)


@pytest.mark.parametrize("lines", [[], ["v(iref) = garbled"], ["Warning from checkvalid: vector iref is not available"]])
def test_a_value_left_unprinted_fails(lines):
    with pytest.raises(SimulationError, match="no operating point"):
        bench_headroom.print_values(PrintingSession(lines), ["v(iref)"])
