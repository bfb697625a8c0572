import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
GROUP_UNITS = (1, 1, 2, 4, 8)
LINE = re.compile(r"^(\d+) (\d+) (\d+) (\d) ([01]{5}) ([01]) ([01]) ([01]) ([01]) ([01]{4}) ([01]) ([01]{4}) ([01]) ([01])$")


def q_units(state, split):
    return [0, split, 8, 16 - split, 16, 16 - split, 8, split][state % 8]


def expected(state, trim, qtrim, enable, split):
    signed = trim - 16 if trim >= 8 else trim
    mixed = state % 4 != 0
    return {
        "units_q": q_units(state, split),
        "si": int(state <= 4 or state > 12), "sq": int(state < 8),
        "tm": abs(signed) if mixed else 0, "tdir": int(mixed and signed > 0),
        "qt": qtrim, "ena": enable,
    }


def bench(top_ports, split=None):
    """A testbench over every input code; top_ports maps port bits to the netlist's own names."""
    connections = ",\n    ".join(f".{name}({signal})" for name, signal in top_ports)
    return f"""`timescale 1ns/1ps
module decoder_bench;
  logic [3:0] phase, trim, qtrim;
  logic en;
  wire [4:0] st;
  wire si, sib, sq, sqb, tdir, ena, enb;
  wire [3:0] tm, qt;
  phase_decoder {"" if split is None else f"#(.A_SPLIT({split})) "}dut(
    {connections});
  initial begin
    for (int e = 0; e < 2; e++)
      for (int k = 0; k < 16; k++)
        for (int t = 0; t < 16; t++)
          for (int q = 0; q < 16; q++) begin
            phase = k; trim = t; qtrim = q; en = e;
            #1;
            $display("%0d %0d %0d %0d %b %b %b %b %b %b %b %b %b %b", k, t, q, e, st, si, sib, sq, sqb, tm, tdir, qt, ena, enb);
          end
    $finish;
  end
endmodule
"""


VECTOR_PORTS = [("PHASE", "phase"), ("TRIM", "trim"), ("QTRIM", "qtrim"), ("EN", "en"), ("ST", "st"), ("SI", "si"),
                ("SIB", "sib"), ("SQ", "sq"), ("SQB", "sqb"), ("TM", "tm"), ("TDIR", "tdir"), ("QT", "qt"),
                ("ENA", "ena"), ("ENB", "enb")]
WIDTHS = {"PHASE": 4, "TRIM": 4, "QTRIM": 4, "ST": 5, "TM": 4, "QT": 4}


def run(tmp_path, sources, ports, defines=(), split=None):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    (tmp_path / "bench.sv").write_text(bench(ports, split))
    image = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", *defines, "-o", str(image), str(tmp_path / "bench.sv"), *map(str, sources)],
                   check=True, capture_output=True, text=True, timeout=300)
    done = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True, timeout=300)
    # everything but the table, such as the $finish notice, is left out here and caught by check
    return [line for line in done.stdout.splitlines() if line and "$finish" not in line]


def check(lines, split):
    rows = [LINE.match(line) for line in lines]
    assert len(rows) == 2 * 16 * 16 * 16 and all(rows), "the bench printed an unreadable or short table"
    misses = []
    for row in rows:
        state, trim, qtrim, enable = (int(row[i]) for i in range(1, 5))
        steer = row[5][::-1]
        got = {
            "units_q": sum(units for units, bit in zip(GROUP_UNITS, steer) if bit == "1"),
            "si": int(row[6]), "sq": int(row[8]), "tm": int(row[10], 2), "tdir": int(row[11]),
            "qt": int(row[12], 2), "ena": int(row[13]),
        }
        if got != expected(state, trim, qtrim, enable, split) or row[7] == row[6] or row[9] == row[8] or row[14] == row[13]:
            misses.append(row[0])
    assert not misses, f"{len(misses)} codes differ from the table, first: {misses[:3]}"


def test_rtl_matches_the_table(tmp_path):
    ports = [(port, signal) for port, signal in VECTOR_PORTS]
    check(run(tmp_path, [ROOT / "rtl/phase_decoder.sv"], ports), split=4)


def test_opposite_states_flip_both_quads(tmp_path):
    """State k + 8 keeps the units of state k and inverts both quads, the off path's too."""
    lines = run(tmp_path, [ROOT / "rtl/phase_decoder.sv"], list(VECTOR_PORTS))
    rows = [LINE.match(line) for line in lines]
    assert len(rows) == 2 * 16 * 16 * 16 and all(rows), "the bench printed an unreadable or short table"
    table = {(int(row[1]), int(row[2]), int(row[3]), int(row[4])): row for row in rows}
    misses = []
    for (state, trim, qtrim, enable), row in table.items():
        if state >= 8:
            continue
        other = table[(state + 8, trim, qtrim, enable)]
        if other[5] != row[5] or other[6] == row[6] or other[8] == row[8]:
            misses.append(f"{state} and {state + 8}")
    assert not misses, f"{len(misses)} codes break the symmetry, first: {misses[:3]}"


def test_rtl_split_of_three(tmp_path):
    ports = [(port, signal) for port, signal in VECTOR_PORTS]
    lines = run(tmp_path, [ROOT / "rtl/phase_decoder.sv"], ports, split=3)
    check(lines, split=3)


def test_synthesised_cells_match_the_table(tmp_path):
    netlist = ROOT / "build/decoder/phase_decoder_synth.v"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing; make decoder builds it")
    ports = []
    for port, signal in VECTOR_PORTS:
        if port in WIDTHS:
            ports += [(f"\\{port}[{bit}] ", f"{signal}[{bit}]") for bit in range(WIDTHS[port])]
        else:
            ports.append((port, signal))
    sources = [KIT_VERILOG / "primitives.v", KIT_VERILOG / "sky130_fd_sc_hd.v", netlist]
    check(run(tmp_path, sources, ports, defines=["-DFUNCTIONAL", "-DUNIT_DELAY=#0"]), split=4)
