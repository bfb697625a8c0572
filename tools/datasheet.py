#!/usr/bin/env python3
"""doc/datasheet.md from the last full sign-off run, the corner record and the model record."""

import argparse
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

CORE = "gilbert_core"
# benches that simulate no circuit of the macro
OTHER_VIEWS = {
    "model": "model",
    "logic": "RTL and kit cells (Icarus)",
    "flow": "routed logic (OpenRCX)",
}
CORNER_ROWS = [
    ("trim", "phase_error_deg", "RMS phase error after trim (deg)", "greatest"),
    ("trim", "phase_error_pretrim_deg", "RMS phase error before trim (deg)", "greatest"),
    ("trim", "gain_avg_db", "average gain (dB)", "least"),
    ("trim", "gain_spread_db", "gain spread (dB)", "greatest"),
    ("wakeup", "wakeup_ns", "wake-up (ns)", "greatest"),
]
RECORD_CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
# conditions of a row that its description in the limits leaves out
ROW_CONDITIONS = {
    "iip3": "In state 2, from two tones 10 MHz apart. State 0 misses the stretch",
    "pd_current": "The worst of four windows (held in reset, a state and both trims written with CLK stopped, "
                  "CLK at 50 MHz with the code pins static, and held in reset again with CLK at 50 MHz and "
                  "state 3 on the PHASE pins) and of two loads (the specified one, and 10 kohm "
                  "from each output to 0.75 V, whose source's current counts too), with the register and decoder "
                  "on the kit cells' extracted layouts",
}
# make test does not run make corners again. Remove this once it has been run on the circuit that
# the sign-off run simulates.
RECORDS_CIRCUIT = ("The corner record, and the plots drawn from its runs, were made on the circuit before the "
                   "balun's tail was held at AC ground with the RF_IN shunt DC-blocked, the output buffer got its "
                   "power-down header and the bias DAC was resized, and have not been run again since.")
MODEL_TABLES = ("Fit and agreement", "State by state", "Mismatch draws")
# figures the benches print beside their rows, read from the run folders of the sign-off run:
# bench, figures, label, and how the corner's value is shown
PRINTED_ROWS = [
    ("function", ("output_cm_min_v", "output_cm_max_v"), "output common mode over the 16 states (V)", "range"),
    ("function", ("settling_ns",), "state-change settling, slowest of the 15 changes (ns)", "value"),
    ("ports", ("rf_in_dc_conductance_us",), "RF_IN DC conductance, pin held at 0.9 V (uS)", "value"),
    ("headroom", ("iref_pin_min_v", "iref_pin_max_v"), "IREF pin voltage with 50 uA, every state (V)", "range"),
]
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
RUN_LOGS = ("run.log", "post.log", "command.log")

MEASURED = re.compile(r"^(?P<value>[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?) (?P<unit>[^()]*?)\s*"
                      r"(?:\((?P<limit>[^)]*)\)\s*)?at (?P<where>[^;]+?)(?:; (?P<rest>.*))?$")
STRETCH_NOTE = re.compile(r"^stretch row (?P<name>\S+), (?P<state>met|missed|measured)\b[^:]*: (?P<text>.*)$")
RANGE = re.compile(r"^(?P<count>\d+) values from (?P<least>\S+) to (?P<greatest>\S+?)(?:,|$)")
WRITTEN = re.compile(r"^Written (\d{4}-\d\d-\d\d \d\d:\d\d UTC)\b")
RECORD_HEADING = re.compile(r"^(?P<bench>\S+) at (?P<corner>\S+), (?P<runs>\d+) runs$")


class DatasheetError(Exception):
    pass


@dataclass
class Row:
    name: str
    about: str
    limit: str
    worst: str
    where: str
    view: str
    status: str


# Configuration

def load_config(path, root=ROOT):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    include = config.pop("include", None)
    if include is None:
        return config
    merged = load_config(root / include, root)
    for key, value in config.items():
        if isinstance(value, list) and isinstance(merged.get(key), list):
            merged[key] = merged[key] + value
        elif isinstance(value, dict) and isinstance(merged.get(key), dict):
            merged[key] = {**merged[key], **value}
        else:
            merged[key] = value
    return merged


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}{unit}"
    if "min" in spec:
        return f"at least {spec['min']:g}{unit}"
    if "max" in spec:
        return f"at most {spec['max']:g}{unit}"
    return "none, printed only"


# Views

def _logical_lines(path, title=False):
    lines = []
    raws = path.read_text(errors="replace").splitlines()
    for raw in raws[1:] if title else raws:
        line = re.split(r"\s[;$]", " " + raw)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def _read_netlist(path, root, subcircuits, top, seen, title=False):
    path = path.resolve()
    if path in seen or not path.is_file():
        return
    seen.add(path)
    current, control = None, False
    for line in _logical_lines(path, title):
        words = line.split()
        keyword = words[0].lower()
        if keyword in (".control", ".endc"):
            control = keyword == ".control"
        elif control:
            continue
        elif keyword in (".include", ".inc") and len(words) > 1:
            # decks name their includes from their own folder or from the project's root
            name = words[1].strip("'\"")
            included = (path.parent / name).resolve()
            if not included.is_file():
                included = (root / name).resolve()
            if root.resolve() in included.parents:
                _read_netlist(included, root, subcircuits, top, seen)
        elif keyword == ".subckt" and len(words) > 1:
            current = words[1].lower()
            subcircuits.setdefault(current, [])
        elif keyword == ".ends":
            current = None
        elif keyword.startswith("x"):
            names = [word for word in words[1:] if "=" not in word]
            if names:
                (subcircuits[current] if current else top).append(names[-1].lower())


def deck_cells(deck, root=ROOT):
    """Subcircuits that the deck instantiates, at any depth of the project's netlists."""
    subcircuits, top = {}, []
    _read_netlist(Path(deck), root, subcircuits, top, set(), title=True)
    reached, waiting = set(), list(top)
    while waiting:
        name = waiting.pop()
        if name not in reached:
            reached.add(name)
            waiting.extend(subcircuits.get(name, []))
    return reached


def bench_views(config, root=ROOT):
    """The view of each bench: the extracted core where it simulates gilbert_core with its layout."""
    cells = {cell["name"]: cell for cell in config.get("cell", [])}
    core = cells.get(CORE, {})
    core_extracted = bool(core.get("layout") and core.get("extracted"))
    views = {}
    for bench in config.get("bench", []):
        name = bench["name"]
        if name in OTHER_VIEWS:
            views[name] = OTHER_VIEWS[name]
            continue
        if "deck" in bench:
            deck = root / bench["deck"]
            if not deck.is_file():
                raise DatasheetError(f"the deck of bench {name}, {deck}, is missing")
            simulated = deck_cells(deck, root)
        elif "cell" in bench:
            listed = bench["cell"]
            simulated = {listed} if isinstance(listed, str) else set(listed)
        else:
            raise DatasheetError(f"bench {name} has neither a deck nor cells, and no view is known for it")
        views[name] = "extracted core" if CORE in simulated and core_extracted else "schematic"
    return views


# Sign-off report

def read_report(path, name):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing; a full signoff run of signoff/{name}.toml writes it")
    try:
        report = json.loads(path.read_text())
        verdict = report["verdict"]
        spec = report["checks"]["spec"]
        items = spec["items"]
        notes = spec["notes"]
        figures = report["figures"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path} is not a sign-off report: {error}") from None
    if report.get("name") != name:
        raise DatasheetError(f"{path} is the report of {report.get('name')!r}, not of {name}")
    if verdict not in ("PASS", "OPEN", "FAIL") or report.get("not_run"):
        raise DatasheetError(f"{path} is not of a full run (verdict {verdict}, not run: {report.get('not_run')})")
    return report, {item["name"]: item for item in items}, notes, figures


def parse_measured(text):
    match = MEASURED.match(text.strip())
    if not match:
        return None
    spread = RANGE.match(match["rest"] or "")
    return {"value": float(match["value"]), "unit": match["unit"].strip(), "limit": match["limit"],
            "where": match["where"].strip(), "range": (spread["count"], spread["least"], spread["greatest"]) if spread else None}


def _check_limit(spec, measured, path):
    bounds = [f"at least {spec['min']:g}"] if "min" in spec else []
    bounds += [f"at most {spec['max']:g}"] if "max" in spec else []
    expected = ", ".join(bounds) or "no limit"
    if measured["limit"] is not None and measured["limit"] != expected:
        raise DatasheetError(f"{path}: row {spec['name']} was judged against {measured['limit']!r}, "
                             f"the configuration says {expected!r}")


def _check_figure(figures, row, measured, path):
    value = figures.get(f"spec.{row}")
    if value is None:
        raise DatasheetError(f"{path}: row {row} has a measured text but no figure")
    if not math.isclose(float(value), measured["value"], rel_tol=1e-4, abs_tol=1e-9):
        raise DatasheetError(f"{path}: row {row} reads {measured['value']:g} in its text and {value} as its figure")


def row_results(report_path, config_name, config, views):
    report, items, notes, figures = read_report(report_path, config_name)
    stretch = {}
    for note in notes:
        match = STRETCH_NOTE.match(note)
        if match:
            stretch[match["name"]] = (match["state"], match["text"])

    rows = []
    for spec in config.get("spec", []):
        name = spec["name"]
        bench = spec["figure"].split(".")[0]
        view = views.get(bench, "no bench yet")
        worst, where = "none", "none"
        if spec.get("stretch"):
            if name not in stretch:
                raise DatasheetError(f"{report_path} says nothing of stretch row {name}")
            state, text = stretch[name]
            measured = parse_measured(text)
            if measured is None:
                raise DatasheetError(f"{report_path}: stretch row {name} reads {text!r}")
            _check_figure(figures, name, measured, report_path)
            _check_limit(spec, measured, report_path)
            status = "printed" if "min" not in spec and "max" not in spec else f"{state}, stretch"
        else:
            item = items.get(name)
            if item is None:
                raise DatasheetError(f"{report_path} has no item for row {name}")
            measured = parse_measured(item["text"])
            if measured is not None:
                _check_figure(figures, name, measured, report_path)
                _check_limit(spec, measured, report_path)
            if item["status"] == "pass":
                status = "met"
            elif item["status"] in ("fail", "error"):
                status = "missed" if measured else "not measured"
                if item.get("pending"):
                    status += ", pending"
            else:
                raise DatasheetError(f"{report_path}: row {name} has status {item['status']!r}")
            if item["status"] == "pass" and measured is None:
                raise DatasheetError(f"{report_path}: row {name} is met but reads {item['text']!r}")
        if measured is not None:
            unit = f" {measured['unit']}" if measured["unit"] else ""
            worst, where = f"{measured['value']:.4g}{unit}", measured["where"]
            # a row with no limit has no worst, so its whole range is given
            if "min" not in spec and "max" not in spec and measured["range"]:
                count, least, greatest = measured["range"]
                worst, where = f"{float(least):.4g} to {float(greatest):.4g}{unit}", f"{count} runs"
        about = spec.get("about", "")
        if name in ROW_CONDITIONS:
            about = f"{about}. {ROW_CONDITIONS[name]}"
        rows.append(Row(name, about, limit_text(spec), worst, where, view, status))
    return report, rows


def printed_figures(spec_folder, bench, corner):
    """Every "name = value" that a nominal run of the bench printed at the corner."""
    folder = Path(spec_folder) / bench / corner
    logs = [folder / name for name in RUN_LOGS if (folder / name).is_file()]
    if not logs:
        raise DatasheetError(f"{folder} holds no log of a {bench} run at {corner}")
    figures = {}
    for log in logs:
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match:
                figures[match[1]] = float(match[2])
    return figures


def printed_rows(spec_folder):
    """Rows of PRINTED_ROWS, one cell a corner; a figure missing from a run fails."""
    rows, found = [], {}
    for bench, names, label, how in PRINTED_ROWS:
        cells = []
        for corner in RECORD_CORNERS:
            if (bench, corner) not in found:
                found[(bench, corner)] = printed_figures(spec_folder, bench, corner)
            figures = found[(bench, corner)]
            missing = [name for name in names if name not in figures]
            if missing:
                raise DatasheetError(f"the {bench} run at {corner} printed no {', '.join(missing)}")
            values = [figures[name] for name in names]
            cells.append(f"{values[0]:.3g} to {values[1]:.3g}" if how == "range" else f"{values[0]:.3g}")
        rows.append((label, *cells))
    return rows


# Records

def _record_head(path, label):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing; {label} writes it")
    lines = path.read_text().splitlines()
    if len(lines) < 2 or not lines[0].strip() or not set(lines[1].strip()) == {"="}:
        raise DatasheetError(f"{path} has no title")
    written = [match[1] for match in map(WRITTEN.match, lines) if match]
    if not written:
        raise DatasheetError(f"{path} has no line that says when it was written")
    return lines, lines[0].strip(), written[0]


def simple_tables(lines):
    """(section heading, header, rows) of each reStructuredText simple table; cells are cut at the rule's columns."""
    tables, heading, index = [], None, 0
    while index < len(lines):
        line = lines[index]
        following = lines[index + 1] if index + 1 < len(lines) else ""
        if line.strip() and following.strip() and set(following.strip()) <= set("-~") and len(following.strip()) >= 3:
            heading = line.strip()
            index += 2
            continue
        if line.strip() and set(line.strip()) == {"=", " "}:
            spans = [match.span() for match in re.finditer(r"=+", line)]
            block = []
            index += 1
            while index < len(lines) and lines[index].strip() != line.strip():
                block.append(lines[index])
                index += 1
            header = block[0] if block else ""
            index += 1
            body = []
            while index < len(lines) and lines[index].strip() != line.strip():
                body.append(lines[index])
                index += 1
            if index >= len(lines):
                raise DatasheetError(f"a table under {heading!r} has no closing rule")

            def cells(text):
                ends = [start for start, _ in spans[1:]] + [None]
                return [text[start:end].strip() for (start, _), end in zip(spans, ends)]

            tables.append((heading, cells(header), [cells(row) for row in body if row.strip()]))
        index += 1
    return tables


def read_corner_record(path):
    lines, title, written = _record_head(path, "make corners")
    tables = {}
    for heading, header, body in simple_tables(lines):
        match = RECORD_HEADING.match(heading or "")
        if not match:
            continue
        figures = {}
        for row in body:
            try:
                values = [float(cell) if cell else math.nan for cell in row[1:]]
            except ValueError:
                raise DatasheetError(f"{path}: unreadable line {'  '.join(row)!r}") from None
            if len(values) != 6 or any(math.isnan(value) for value in values[:5]):
                raise DatasheetError(f"{path}: unreadable line {'  '.join(row)!r}")
            figures[row[0]] = dict(zip(("runs", "least", "greatest", "mean", "sigma", "worst"), values))
        tables[(match["bench"], match["corner"])] = figures
    for bench, figure, _, _ in CORNER_ROWS:
        for corner in RECORD_CORNERS:
            if figure not in tables.get((bench, corner), {}):
                raise DatasheetError(f"{path} gives no {figure} of {bench} at {corner}")
    return title, written, tables


def read_model_record(path):
    lines, title, written = _record_head(path, "make model")
    found = {}
    for heading, header, body in simple_tables(lines):
        if heading in MODEL_TABLES and heading not in found:
            if not body:
                raise DatasheetError(f"{path}: the table of {heading} is empty")
            found[heading] = (header, body)
    missing = [heading for heading in MODEL_TABLES if heading not in found]
    if missing:
        raise DatasheetError(f"{path} has no table under {', '.join(missing)}")
    return title, written, found


# Pins

PINS = {
    "RF_IN": ("input", "single-ended RF input from a 50 ohm source, AC-coupled and biased inside, with no DC path "
              "to either rail"),
    "OUTP": ("output", "differential output with OUTN into 1 kohm || 200 fF, DC level as in the results. With EN "
             "low both outputs are high-impedance and may sit anywhere from VSS to VDD"),
    "OUTN": ("output", "differential output with OUTP"),
    "IREF": ("input", "50 uA reference current into an NMOS diode, through a switch that opens in power-down. The "
             "pin sits at the voltage given in the results, so the source needs that much compliance"),
    "CLK": ("input", "register clock of 50 MHz, which samples PHASE into a shadow register on every rising edge"),
    "RST_N": ("input", "asynchronous reset, low clears PHASE and TRIM, sets QTRIM to 8 and holds the macro powered down"),
    "LOAD": ("input", "a rising edge at a falling CLK edge copies the shadow register to the phase state"),
    "TLOAD": ("input", "a rising edge takes TRIM and QTRIM from their pins"),
    "PHASE[3:0]": ("input", "phase state k, nominal phase 22.5 k deg, the output leads as k rises"),
    "TRIM[3:0]": ("input", "I/Q amplitude trim, two's complement, -8 to +7"),
    "QTRIM[3:0]": ("input", "QAF trim, 0 to 15, mid-scale 8, a higher code raises the Q - I phase"),
    "EN": ("input", "1 active and 0 power-down. It passes around the registers, so no clock edge adds to the wake-up"),
    "VDD": ("supply", "1.71 to 1.89 V"),
    "VSS": ("supply", "ground"),
}


def macro_pins(netlist, top="frovec"):
    """Pin names of the macro's subcircuit, buses folded as NAME[msb:0]."""
    for line in _logical_lines(Path(netlist)):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == top:
            pins = [word for word in words[2:] if "=" not in word]
            break
    else:
        raise DatasheetError(f"{netlist} holds no subcircuit {top}")
    folded, buses = [], {}
    for pin in pins:
        match = re.match(r"^(.*?[A-Z_])(\d+)$", pin)
        if match:
            stem = match[1]
            if stem not in buses:
                buses[stem] = []
                folded.append(stem)
            buses[stem].append(int(match[2]))
        else:
            folded.append(pin)
    names = []
    for name in folded:
        if name in buses:
            bits = sorted(buses[name])
            if bits != list(range(len(bits))):
                raise DatasheetError(f"bus {name} of {top} has bits {bits}")
            names.append(f"{name}[{bits[-1]}:0]")
        else:
            names.append(name)
    undescribed = [name for name in names if name not in PINS]
    if undescribed:
        raise DatasheetError(f"pins of {top} with no description: {', '.join(undescribed)}")
    absent = [name for name in PINS if name not in names]
    if absent:
        raise DatasheetError(f"described pins that {top} does not have: {', '.join(absent)}")
    return names


# Document

PLOTS = [
    ("doc/plots/typ_states.png", "Gain and phase error of the 16 states over the band at typical, untrimmed",
     "`make typ` (`python3 -m frovec typ --plot doc/plots/typ_states.png`), tt, 1.8 V, 25 C, TRIM 0, QTRIM 8, schematic"),
    ("doc/plots/trim_band.png", "RMS phase error over the band before and after the production trim",
     "`make datasheet-plots` (tools/plot_trim_band.py), which runs the trim bench again on the nominal runs of "
     "`make corners` at each corner and checks that it gives the figures they printed, extracted core"),
    ("doc/plots/phase_error_histogram.png", "RMS phase error after trim over mismatch, 50 samples at each corner",
     "`make corners` (frovec/corner_record.py), extracted core"),
    ("doc/plots/wakeup.png", "Wake-up, phase and gain of each RF cycle against the settled response",
     "`make datasheet-plots` (tools/plot_wakeup.py) from the wake-up runs of `make corners`, extracted core"),
    ("doc/plots/ports_wideband.png", "Gain and S11 from 10 MHz to 10 GHz, state 0",
     "tools/plot_ports.py on a run of the ports bench at tt, extracted core"),
    ("doc/plots/gilbert_core_layout.png", "The drawn gilbert_core",
     "`make layout-png` (tools/layout_png.py) from build/layout/gilbert_core.gds"),
]

INTRODUCTION = """\
frovec is a 4-bit active vector-modulator phase shifter for one element of a 2.4 GHz
beamforming receiver, built as a hard macro on SKY130. A PMOS active balun drives a quadrature
all-pass filter (QAF), and two Gilbert-cell VGAs weight and sign its I and Q outputs and sum
their currents into one resistive load. The phase is set by splitting 16 unit currents between
the I and Q tails with a constant sum, so the load's bias and the output common mode stay put
from state to state. A source-follower buffer drives the next stage. A register holds the
phase state and both trim codes, and the phase decoder turns them into the DAC's steering bits
and the quads' polarities."""

DIAGRAM = """\
            +-------+    +-----+  I+/I-   +------------------+   +--------+
 RF_IN ---->| balun |===>| QAF |=========>| vga: coupling,   |   |        |===> OUTP/OUTN
 (50 ohm)   | PMOS  |    |     |  Q+/Q-   | gilbert_core,    |==>| buffer |    1 kohm || 200 fF
            +-------+    +-----+=========>| shared load      |   +--------+
               ^ IBAL       ^ QT[3:0]     +------------------+       ^ IBUF
               |            |                ^ IDAC_I, IDAC_Q, VCM   |
 IREF ----> bias_dac (16 steered units, trim source and sink, IBAL, IBUF, VCM)
 PHASE, TRIM, QTRIM, EN --> ctrl_regs (CLK, LOAD, TLOAD, RST_N) --> phase_decoder (kit cells)"""

DEFINITIONS = """\
Gain is the differential output (OUTP - OUTN) over the voltage at the RF_IN pin, into
1 kohm || 200 fF, so the input network's loss counts and the source's mismatch does not. The
average gain is the mean of the 16 state gains in dB at 2.45 GHz, and the gain spread is the
RMS deviation of those gains from their mean. The RMS phase error takes each state's phase
relative to state 0 against 22.5 deg steps, over all 16 states, and is quoted at the worst
frequency from 2.40 to 2.50 GHz.

The production trim runs once on each part at 1.8 V and 25 C. QTRIM is chosen first, as the
code whose phase step from state 0 to state 4 lies closest to 90 deg at 2.45 GHz. TRIM is
chosen next, as the code with the least RMS phase error of the 16 states at 2.45 GHz, each of
the 16 codes being measured. Both codes are then held at every other supply and temperature.
For example, `make trim SEED=7` runs the procedure on mismatch sample 7 and prints both codes
and the error before and after. The sign-off trim bench finds the codes by ternary search,
which measures 6 or 7 of the 16 and gives the same codes where the error falls and then rises
with the code."""


def _table(headers, rows):
    lines = ["| " + " | ".join(headers) + " |", "|" + "---|" * len(headers)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def _stamp(path):
    return datetime.fromtimestamp(Path(path).stat().st_mtime, timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


def render(sources):
    macro_report, macro_rows = sources["macro"]
    core_report, core_rows = sources["core"]
    _, record_written, tables = sources["corner_record"]
    _, model_written, model_tables = sources["model_record"]
    config = sources["config"]
    samples = int(tables[("trim", "tt")]["phase_error_deg"]["runs"]) - 1

    out = ["# frovec datasheet", "",
           "This datasheet is generated by `make datasheet` (tools/datasheet.py) from the last full sign-off "
           "run, the corner record and the model record. Don't edit it by hand. Change the generator or the runs "
           "and run `make datasheet` again.", "",
           INTRODUCTION, "", "```", DIAGRAM, "```", ""]

    out += ["## Pins", "",
            _table(["pin", "direction", "description"],
                   [(f"`{name}`", *PINS[name]) for name in sources["pins"]]), ""]

    corners = [(corner["name"], corner["process"], f"{corner['vdd']:.2f}", f"{corner['temp']:g}",
                corner.get("res", "nominal")) for corner in config.get("corner", [])]
    out += ["## Operating conditions", "",
            "The specification's rows apply from 1.71 to 1.89 V and from -40 to 85 C, with a 50 ohm source at RF_IN, "
            "a differential load of 1 kohm || 200 fF and 50 uA into IREF. Sign-off runs the macro at these corners:", "",
            _table(["corner", "devices", "VDD (V)", "temperature (C)", "resistors and capacitors"], corners), ""]

    out += ["## Gain and trim", "", DEFINITIONS, ""]

    views_text = ("The view column says what was simulated. The extracted core is gilbert_core from its extracted "
                  "layout (capacitance only, parallel fingers merged) with every other block from its schematic "
                  "and estimated wire loads. A schematic row has no drawn block in its bench. The logic runs as "
                  "the kit's cells, which the pd bench takes from their extracted layouts.")
    out += ["## Results", "",
            f"From `signoff run signoff/frovec.toml` (signoff {macro_report['version']}, verdict "
            f"{macro_report['verdict']}, report written {sources['macro_stamp']}) and `signoff run "
            f"signoff/gilbert_core.toml` (verdict {core_report['verdict']}, report written {sources['core_stamp']}). "
            "Where gives the corner, and the mismatch sample where the row has samples. "
            "Rows marked pending stood in signoff/pending with their reason at the time of the run.", "", views_text, "",
            _table(["row", "what", "limit", "worst", "where", "view", "status"],
                   [(f"`{row.name}`", row.about, row.limit, row.worst, row.where, row.view, row.status)
                    for row in macro_rows]), "",
            "The drawn core on its own:", "",
            _table(["row", "what", "limit", "worst", "where", "view", "status"],
                   [(f"`{row.name}`", row.about, row.limit, row.worst, row.where, row.view, row.status)
                    for row in core_rows]), ""]
    checks = core_report["checks"]
    layout_checks = [(name, checks[name]["status"]) for name in ("drc", "lvs", "pex") if name in checks]
    if layout_checks:
        out += ["Layout checks of gilbert_core in that run: "
                + ", ".join(f"{name} {status}" for name, status in layout_checks) + ".", ""]

    out += ["Figures that the benches print beside their rows, from the nominal runs of the same sign-off run:", "",
            _table(["figure", *RECORD_CORNERS], sources["printed"]), ""]

    out += ["## Corners and mismatch", "",
            f"From the corner record (doc/corner_record.rst, written {record_written}). "
            f"Each corner has its nominal run and {samples} mismatch samples on the extracted core, and the "
            "wake-up bench runs once at each corner. A figure is given as its mean and its worst. "
            + RECORDS_CIRCUIT, "",
            _table(["figure", *RECORD_CORNERS],
                   [(label, *(_record_cell(tables[(bench, corner)][figure], side) for corner in RECORD_CORNERS))
                    for bench, figure, label, side in CORNER_ROWS]), "",
            "### The model", "",
            f"From the model record (doc/model_record.rst, written {model_written}). Every "
            "figure here is from the model, except the column headed transistors, which comes from the "
            "transistor macro in the same bench run.", ""]
    for heading, (header, body) in model_tables.items():
        out += [f"{heading}:", "", _table(header, body), ""]

    out += ["## Curves", ""]
    for path, title, source in PLOTS:
        out += [f"### {title}", "", f"Written by {source}.", "",
                f'<img src="{Path(path).relative_to("doc")}" alt="{title}" width="{360 if "layout" in path else 520}">', ""]
    return "\n".join(out)


def _record_cell(stats, side):
    if stats["runs"] <= 1:
        return f"{stats['mean']:.3g}"
    return f"{stats['mean']:.3g}, {side} {stats[side]:.3g}"


def gather(arguments, root=ROOT):
    config = load_config(root / "signoff/frovec.toml", root)
    core_config = load_config(root / "signoff/gilbert_core.toml", root)
    for path, _, _ in PLOTS:
        if not (root / path).is_file():
            raise DatasheetError(f"{path} is missing; its generator is named in the datasheet's curves")
    macro_report, macro_rows = row_results(arguments.frovec_report, "frovec", config, bench_views(config, root))
    core_report, core_rows = row_results(arguments.core_report, "gilbert_core", core_config,
                                         bench_views(core_config, root))
    return {
        "config": config,
        "macro": (macro_report, macro_rows), "macro_stamp": _stamp(arguments.frovec_report),
        "core": (core_report, core_rows), "core_stamp": _stamp(arguments.core_report),
        "corner_record": read_corner_record(arguments.corner_record),
        "model_record": read_model_record(arguments.model_record),
        "pins": macro_pins(root / "cells/frovec.spice"),
        "printed": printed_rows(Path(arguments.frovec_report).parent / "spec"),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--frovec-report", type=Path, default=ROOT / "build/signoff/frovec/report.json")
    parser.add_argument("--core-report", type=Path, default=ROOT / "build/signoff/gilbert_core/report.json")
    parser.add_argument("--corner-record", type=Path, default=ROOT / "doc/corner_record.rst")
    parser.add_argument("--model-record", type=Path, default=ROOT / "doc/model_record.rst")
    parser.add_argument("--root", type=Path, default=ROOT)
    parser.add_argument("--out", type=Path, default=ROOT / "doc/datasheet.md")
    arguments = parser.parse_args(argv)
    try:
        text = render(gather(arguments, arguments.root.resolve()))
    except DatasheetError as error:
        sys.exit(f"datasheet: {error}")
    arguments.out.write_text(text + "\n")
    print(f"wrote {arguments.out}")


if __name__ == "__main__":
    main()
