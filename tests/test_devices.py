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
    text = "\n".join((root / "cells" / f"{cell}.spice").read_text() for cell in ("gilbert_core", "balun", "out_buffer"))
    table = bench_headroom.find_devices(text)
    assert set(table) == {role for _, roles in bench_headroom.ROLES.values() for role, _, _ in roles}
    assert all(len(chosen) == 8 for role, (_, chosen) in table.items() if role.startswith("tail"))
