"""Command bench for sign-off: the logic walk and the reset test in Icarus, and the model on the decoded bits in ngspice."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import logic, model, rawfile
from .macro import CENTRE_HZ
from .ngspice import Session, SimulationError

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches/logic"
RTL = [ROOT / "rtl/ctrl_regs.sv", ROOT / "rtl/phase_decoder.sv"]
NETLISTS = [ROOT / "build/ctrl_regs/ctrl_regs_synth.v", ROOT / "build/decoder/phase_decoder_synth.v"]
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
# the kit's functional models without timing, as tests/test_decoder.py runs them
KIT_DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY=#0"]
FIXTURE = ROOT / "benches/common/fixture.spice"
MODEL_TITLE = "* frovec model on the decoded bits"
TIMEOUT_S = 600

# (bench signal, width, block, block port)
PORTS = [
    ("clk", 0, "registers", "CLK"), ("rst_n", 0, "registers", "RST_N"), ("load", 0, "registers", "LOAD"),
    ("tload", 0, "registers", "TLOAD"), ("phase_in", 4, "registers", "PHASE_IN"),
    ("trim_in", 4, "registers", "TRIM_IN"), ("qtrim_in", 4, "registers", "QTRIM_IN"),
    ("en_in", 0, "registers", "EN_IN"),
    ("phase", 4, "registers", "PHASE"), ("trim", 4, "registers", "TRIM"), ("qtrim", 4, "registers", "QTRIM"),
    ("en", 0, "registers", "EN"),
    ("phase", 4, "decoder", "PHASE"), ("trim", 4, "decoder", "TRIM"), ("qtrim", 4, "decoder", "QTRIM"),
    ("en", 0, "decoder", "EN"),
    ("st", 5, "decoder", "ST"), ("si", 0, "decoder", "SI"), ("sib", 0, "decoder", "SIB"), ("sq", 0, "decoder", "SQ"),
    ("sqb", 0, "decoder", "SQB"), ("tm", 4, "decoder", "TM"), ("tdir", 0, "decoder", "TDIR"),
    ("qt", 4, "decoder", "QT"), ("ena", 0, "decoder", "ENA"), ("enb", 0, "decoder", "ENB"),
]
INPUTS = {"clk", "rst_n", "load", "tload", "phase_in", "trim_in", "qtrim_in", "en_in"}


class LogicBenchError(RuntimeError):
    pass


def dut_wrapper(split_ports):
    """logic_dut: ctrl_regs feeding phase_decoder, with the bench's signal names as its ports."""
    declared, lines = {}, []
    for signal, width, _, _ in PORTS:
        declared.setdefault(signal, width)
    for signal, width in declared.items():
        direction = "input" if signal in INPUTS else "output"
        lines.append(f"    {direction} wire {f'[{width - 1}:0] ' if width else ''}{signal}")
    connections = {"registers": [], "decoder": []}
    for signal, width, block, port in PORTS:
        if width and split_ports:
            connections[block] += [f".\\{port}[{bit}] ({signal}[{bit}])" for bit in range(width)]
        else:
            connections[block].append(f".{port}({signal})")
    return ("`timescale 1ns / 1ps\n"
            "module logic_dut (\n" + ",\n".join(lines) + "\n);\n"
            "    ctrl_regs registers (\n        " + ",\n        ".join(connections["registers"]) + "\n    );\n"
            "    phase_decoder decoder (\n        " + ",\n        ".join(connections["decoder"]) + "\n    );\n"
            "endmodule\n")


def run(command, folder, label):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise LogicBenchError(f"{label} ran past {TIMEOUT_S} s")
    (folder / f"{label}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise LogicBenchError(f"{label} failed with status {done.returncode}: {(done.stderr or done.stdout)[-400:]}")
    return done.stdout


def compile_view(folder, view, bench):
    """Icarus image of one bench on the RTL or on the synthesised cells."""
    wrapper = folder / f"dut_{view}.sv"
    wrapper.write_text(dut_wrapper(split_ports=(view == "cells")))
    # The RTL instantiates the kit's clock gate, so both views read the kit's models.
    kit = [KIT_VERILOG / "primitives.v", KIT_VERILOG / "sky130_fd_sc_hd.v"]
    sources = kit + (RTL if view == "rtl" else NETLISTS)
    for source in [*sources, BENCHES / f"{bench}.sv"]:
        if not source.is_file():
            raise LogicBenchError(f"{source} is missing")
    image = folder / f"{bench}_{view}.vvp"
    run(["iverilog", "-g2012", *KIT_DEFINES, "-s", bench, "-o", str(image), str(BENCHES / f"{bench}.sv"), str(wrapper),
         *map(str, sources)], folder, f"iverilog_{bench}_{view}")
    return image


def walk_view(folder, view, operations, expected):
    image = compile_view(folder, view, "logic_bench")
    (folder / "walk.hex").write_text("".join(f"{operation.word():04x}\n" for operation in operations))
    output = folder / f"walk_{view}.txt"
    run(["vvp", "-n", str(image), "+operations=walk.hex", f"+count={len(operations)}", f"+printout={output.name}"],
        folder, f"vvp_walk_{view}")
    if not output.is_file():
        raise LogicBenchError(f"the walk on the {view} wrote no {output.name}")
    samples = logic.read_samples(output.read_text(), len(operations))
    return samples, logic.failures(expected, samples)


def reset_view(folder, view):
    image = compile_view(folder, view, "reset_bench")
    stdout = run(["vvp", "-n", str(image)], folder, f"vvp_reset_{view}")
    lines = [line for line in stdout.splitlines() if "$finish" not in line and not line.startswith("VCD")]
    return logic.unknown_bits("\n".join(lines))


def model_deck(rows):
    """One model instance per case, each from its own 50 ohm off one source into the macro's load."""
    if not FIXTURE.is_file():
        raise LogicBenchError(f"{FIXTURE} is missing")
    lines = [MODEL_TITLE, f'.include "{FIXTURE}"', f".model frovec_logic {model.MODULE}",
             "vhigh high 0 dc 1.8", "vlow low 0 dc 0", "vrf src 0 dc 0 ac 1"]
    for number, (label, row) in enumerate(rows.items()):
        levels = logic.pin_levels(row)
        pins = " ".join("high" if levels[pin] else "low" for pin in model.CODE_PINS)
        lines += [f"* {label}", f"rsource{number} src rf{number} 50",
                  f"ncase{number} rf{number} outp{number} outn{number} {pins} 0 frovec_logic",
                  f"xload{number} outp{number} outn{number} macro_load"]
    return "\n".join(lines + [".end", ""])


def model_view(folder, rows):
    """Complex gain of each case at 2.45 GHz, V(OUTP, OUTN) over the model's RF_IN pin."""
    osdi = model.compile_model(folder / "osdi")
    session = Session(folder / "ngspice")
    session.command(f"osdi {osdi}")
    session.load(model_deck(rows))
    nodes = [f"v({node}{number})" for number in range(len(rows)) for node in ("rf", "outp", "outn")]
    # ngspice cuts long command lines, so the nodes are saved in groups and written whole
    for start in range(0, len(nodes), 30):
        session.command("save " + " ".join(nodes[start:start + 30]))
    session.command(f"ac lin 1 {CENTRE_HZ} {CENTRE_HZ}")
    plot = session.raw("model_ac")
    session.close()
    if not np.allclose(plot.scale.real, [CENTRE_HZ], rtol=1e-9):
        raise SimulationError(f"the model's AC run did not hold one point at {CENTRE_HZ:g} Hz")
    return {label: complex((plot[f"v(outp{number})"] - plot[f"v(outn{number})"])[0] / plot[f"v(rf{number})"][0])
            for number, label in enumerate(rows)}


def model_check(folder, path):
    """Failed checks of the model driven by the rows of a decoded-state file; a case with no row is one."""
    rows, missed = logic.model_rows(logic.read_decoded(path))
    if missed:
        print("model check not run, because the decoded bits lack some of its cases")
    else:
        responses = model_view(folder, rows)
        missed = logic.model_misses(responses)
        if all(np.isfinite(value) and value != 0 for value in responses.values()):
            gains = [20 * np.log10(abs(responses[f"state {state}"])) for state in range(16)]
            moves = logic.model_moves(responses, [label for label in responses if not label.startswith("state ")])
            print(f"model on the decoded bits at {CENTRE_HZ / 1e9:.2f} GHz: state gains {min(gains):.2f} to "
                  f"{max(gains):.2f} dB, state {logic.MOVED_STATE} moved "
                  + ", ".join(f"{move:+.2f} deg by {label}" for label, move in moves.items()))
    print(f"model check: {len(missed)} checks failed")
    for line in missed:
        print(f"  {line}")
    return len(missed)


def main():
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        sys.exit("bench_logic: Icarus Verilog (iverilog, vvp) is not installed")
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic/bench")).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    operations = logic.walk()
    expected = logic.expected_samples(operations)
    failed, unknown = 0, 0
    try:
        for view in ("rtl", "cells"):
            samples, missed = walk_view(folder, view, operations, expected)
            checks = len(expected) * len(logic.CHECKS)
            print(f"walk on the {view}: {len(operations)} operations, {len(missed)} of {checks} checks failed")
            for line in missed[:20]:
                print(f"  {line}")
            failed += len(missed)
            if view == "cells":
                logic.write_decoded(folder / "decoded_states.csv", operations, samples)

            bits, count = reset_view(folder, view)
            print(f"reset test on the {view}: {bits} unknown output bits in {count} samples")
            unknown += bits

        failed += model_check(folder, folder / "decoded_states.csv")
    except (LogicBenchError, logic.BenchOutputError, SimulationError, rawfile.RawFileError, OSError) as error:
        sys.exit(f"bench_logic: {error}")

    print(f"failures = {failed}")
    print(f"reset_unknowns = {unknown}")


if __name__ == "__main__":
    main()
