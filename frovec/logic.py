"""Expected outputs of ctrl_regs and the phase decoder, the check of a logic bench's samples, and the model check on the decoded bits."""

import random
import re
from dataclasses import dataclass

import numpy as np

from . import phase

# Units on the Q tail for k mod 8, with 4 units on the weak path (A_SPLIT)
WEAK_UNITS = 4
Q_UNITS = (0, WEAK_UNITS, 8, 16 - WEAK_UNITS, 16, 16 - WEAK_UNITS, 8, WEAK_UNITS)
# units steered by ST0 to ST4
GROUP_UNITS = (1, 1, 2, 4, 8)

RESET_PHASE, RESET_TRIM, RESET_QTRIM = 0, 0, 8
WALK_SEED = 2026

FIELDS = ("phase", "trim", "qtrim", "en", "st", "si", "sib", "sq", "sqb", "tm", "tdir", "qt", "ena", "enb")
WIDTHS = {"phase": 4, "trim": 4, "qtrim": 4, "st": 5, "tm": 4, "qt": 4}
SAMPLE = re.compile(r"^(\d+) (reset|before|after) " + " ".join(
    rf"([01xzXZ]{{{WIDTHS.get(field, 1)}}})" for field in FIELDS) + "$")
# compared per sample, with the steering word judged by the units it sends to Q
CHECKS = ("phase", "trim", "qtrim", "en", "units_q", "si", "sib", "sq", "sqb", "tm", "tdir", "qt", "ena", "enb")


class BenchOutputError(ValueError):
    pass


@dataclass(frozen=True)
class Operation:
    phase: int
    trim: int
    qtrim: int
    enable: int = 1
    load: int = 1
    tload: int = 1
    reset: int = 0

    def word(self):
        return (self.phase | self.trim << 4 | self.qtrim << 8 | self.enable << 12 | self.load << 13
                | self.tload << 14 | self.reset << 15)


def signed_trim(code):
    return code - 16 if code >= 8 else code


def decoded(phase, trim, qtrim, enable):
    """Decoder outputs from the tables of the architecture (Decoder outputs and the phase table)."""
    t = signed_trim(trim)
    mixed = phase % 4 != 0
    si = int(not 5 <= phase <= 12)
    sq = int(not 8 <= phase <= 15)
    magnitude = abs(t) if mixed else 0
    return {
        "units_q": Q_UNITS[phase % 8],
        "si": si, "sib": 1 - si, "sq": sq, "sqb": 1 - sq,
        "tm": magnitude, "tdir": int(magnitude > 0 and t > 0),
        "qt": qtrim, "ena": enable, "enb": 1 - enable,
    }


def walk():
    """Every PHASE, TRIM and QTRIM code once, then strobes, enable and resets mixed."""
    operations = [Operation(0, 0, 0, enable=1, load=0, tload=0, reset=1)]

    # Each step changes all three codes, so a register that holds its old value shows
    for index in range(16 ** 3):
        phase, lap, turn = index % 16, (index // 16) % 16, index // 256
        operations.append(Operation(phase, (lap + phase) % 16, (turn + lap + phase) % 16))

    draw = random.Random(WALK_SEED)
    for index in range(64):
        strobes = index % 4
        operations.append(Operation(draw.randrange(16), draw.randrange(16), draw.randrange(16),
                                    enable=(index // 4) % 2, load=strobes & 1, tload=strobes >> 1,
                                    reset=int(index in (21, 42, 63))))
    return operations


def expected_samples(operations):
    """(index, kind, outputs) in the order the bench prints them."""
    phase, trim, qtrim = None, None, None
    samples = []

    def outputs(enable):
        if phase is None:
            raise ValueError("the first operation must reset the register")
        row = {"phase": phase, "trim": trim, "qtrim": qtrim, "en": enable}
        row.update(decoded(phase, trim, qtrim, enable))
        return row

    for index, operation in enumerate(operations):
        if operation.reset:
            phase, trim, qtrim = RESET_PHASE, RESET_TRIM, RESET_QTRIM
            samples.append((index, "reset", outputs(0)))
        samples.append((index, "before", outputs(operation.enable)))
        if operation.load:
            phase = operation.phase
        if operation.tload:
            trim, qtrim = operation.trim, operation.qtrim
        samples.append((index, "after", outputs(operation.enable)))
    return samples


def parse_fields(values):
    """Outputs of one printed sample, with None for a field that has an unknown bit."""
    row = {}
    for field, text in zip(FIELDS, values):
        row[field] = int(text, 2) if re.fullmatch("[01]+", text) else None
    if row["st"] is None:
        row["units_q"] = None
    else:
        row["units_q"] = sum(units for bit, units in enumerate(GROUP_UNITS) if row["st"] >> bit & 1)
    return row


def read_samples(text, count):
    """Samples of a bench run over count operations. A short, garbled or unterminated output is an error."""
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines or lines[-1].strip() != f"end {count}":
        raise BenchOutputError(f"the bench output does not end with 'end {count}'")
    samples = []
    for line in lines[:-1]:
        match = SAMPLE.match(line.strip())
        if not match:
            raise BenchOutputError(f"unreadable bench line: {line[:80]!r}")
        samples.append((int(match[1]), match[2], parse_fields(match.groups()[2:])))
    return samples


def failures(expected, samples):
    """Failed checks, one for each output field that differs or is unknown, as readable lines."""
    if len(samples) != len(expected):
        raise BenchOutputError(f"the bench printed {len(samples)} samples, {len(expected)} expected")
    missed = []
    for (index, kind, want), (got_index, got_kind, got) in zip(expected, samples):
        if (index, kind) != (got_index, got_kind):
            raise BenchOutputError(f"sample {got_index} {got_kind} where {index} {kind} was expected")
        for check in CHECKS:
            if got[check] != want[check]:
                missed.append(f"operation {index} {kind}: {check} is {got[check]}, expected {want[check]}")
    return missed


def unknown_bits(text):
    """Output bits that are not 0 or 1 in the reset test's samples, and the number of samples."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines or lines[-1] != ["end"]:
        raise BenchOutputError("the reset test output does not end with 'end'")
    count = 0
    for fields in lines[:-1]:
        if len(fields) != 1 + len(FIELDS) or any(
                not re.fullmatch(f"[01xzXZ]{{{WIDTHS.get(name, 1)}}}", value) for name, value in zip(FIELDS, fields[1:])):
            raise BenchOutputError(f"unreadable reset test line: {' '.join(fields)[:80]!r}")
        count += sum(len(re.findall("[xzXZ]", value)) for value in fields[1:])
    if len(lines) < 2:
        raise BenchOutputError("the reset test printed no sample")
    return count, len(lines) - 1


DECODED_HEADER = ("phase", "trim", "qtrim", "st", "si", "sib", "sq", "sqb", "tm", "tdir", "qt", "ena", "enb", "units_q")
DECODED_MAX = {"phase": 15, "trim": 15, "qtrim": 15, "tm": 15, "qt": 15, "units_q": 16}


def write_decoded(path, operations, samples):
    """Decoded bits after the first write of each code with EN high, for a model run to read."""
    written = set()
    with open(path, "w") as handle:
        handle.write(",".join(DECODED_HEADER) + "\n")
        for index, kind, row in samples:
            operation = operations[index]
            if kind != "after" or not (operation.load and operation.tload and operation.enable) or operation.reset:
                continue
            if any(row[field] is None for field in FIELDS) or (row["phase"], row["trim"], row["qtrim"]) in written:
                continue
            written.add((row["phase"], row["trim"], row["qtrim"]))
            handle.write(",".join(str(value) for value in (
                row["phase"], row["trim"], row["qtrim"], format(row["st"], "05b"), row["si"], row["sib"],
                row["sq"], row["sqb"], row["tm"], row["tdir"], row["qt"], row["ena"], row["enb"],
                row["units_q"])) + "\n")


def read_decoded(path):
    """Rows of a decoded-state file as dicts of ints (st stays the ST[4:0] string)."""
    with open(path) as handle:
        header = tuple(handle.readline().strip().split(","))
        if header != DECODED_HEADER:
            raise BenchOutputError(f"{path}: the header is {','.join(header)!r}")
        rows = []
        for number, line in enumerate(handle, start=2):
            values = line.strip().split(",")
            if len(values) != len(header):
                raise BenchOutputError(f"{path}: a row has {len(values)} fields, the header {len(header)}")
            row = {}
            for name, value in zip(header, values):
                if name == "st" and re.fullmatch("[01]{5}", value):
                    row[name] = value
                elif name != "st" and re.fullmatch("[0-9]+", value) and int(value) <= DECODED_MAX.get(name, 1):
                    row[name] = int(value)
                else:
                    raise BenchOutputError(f"{path} line {number}: {name} is {value!r}")
            rows.append(row)
    return rows


# Model check: the 16 states at TRIM 0 and QTRIM 8, and each trim's end codes on one mixed state
MODEL_TRIM, MODEL_QTRIM = 0, 8
MOVED_STATE = 2
MOVES = (("TRIM +7", "TRIM -8", (7, MODEL_QTRIM), (8, MODEL_QTRIM)),
         ("QTRIM 15", "QTRIM 0", (MODEL_TRIM, 15), (MODEL_TRIM, 0)))
# Separate instances at equal codes can differ by rounding, so a smaller move counts as none.
LEAST_MOVE_DEG = 0.01


def model_cases():
    """(label, PHASE, TRIM, QTRIM) of every instance the model check runs."""
    cases = [(f"state {state}", state, MODEL_TRIM, MODEL_QTRIM) for state in range(16)]
    for plus, minus, plus_codes, minus_codes in MOVES:
        cases += [(plus, MOVED_STATE, *plus_codes), (minus, MOVED_STATE, *minus_codes)]
    return cases


def model_rows(rows):
    """Decoded rows of the model cases by label; the labels of the cases with no row are returned too."""
    table = {(row["phase"], row["trim"], row["qtrim"]): row for row in rows}
    found, missing = {}, []
    for label, *codes in model_cases():
        if tuple(codes) in table:
            found[label] = table[tuple(codes)]
        else:
            missing.append(f"no decoded row for {label} (PHASE {codes[0]}, TRIM {codes[1]}, QTRIM {codes[2]})")
    return found, missing


def pin_levels(row):
    """0 or 1 on each code pin of frovec_model from one decoded row."""
    levels = {f"st{bit}": int(row["st"][4 - bit]) for bit in range(5)}
    levels.update({name: row[name] for name in ("si", "sib", "sq", "sqb", "tdir", "ena")})
    levels.update({f"tm{bit}": row["tm"] >> bit & 1 for bit in range(4)})
    levels.update({f"qt{bit}": row["qt"] >> bit & 1 for bit in range(4)})
    return levels


def model_misses(responses):
    """Failed model checks as readable lines, from the complex gain of each model case at one frequency."""
    dead = {label for label, value in responses.items() if not np.isfinite(value) or value == 0}
    missed = [f"model {label}: no output" for label, *_ in model_cases() if label in dead]
    labels = [f"state {state}" for state in range(phase.STATES)]

    # steps and gains of the 16 states
    if dead & set(labels):
        missed.append("model states: steps and gains not judged, because a state has no output")
    else:
        states = np.array([responses[label] for label in labels], dtype=complex)
        gains = phase.gain_db(states)[:, 0]
        angles = np.degrees(np.angle(states))
        steps = phase.wrap180(angles - np.roll(angles, 1))
        mean = float(np.mean(gains))
        for state in range(phase.STATES):
            step_ok = abs(steps[state] - phase.STEP_DEG) <= phase.FUNCTION_WINDOW_DEG
            gain_ok = abs(gains[state] - mean) <= phase.FUNCTION_GAIN_DB
            if not (step_ok and gain_ok):
                missed.append(f"model state {state}: step from state {(state - 1) % phase.STATES} "
                              f"{steps[state]:+.2f} deg, gain {gains[state]:.2f} dB against a mean of {mean:.2f} dB")

    # trim moves of the mixed state
    for plus, minus, _, _ in MOVES:
        if dead & {plus, minus, f"state {MOVED_STATE}"}:
            missed.append(f"model state {MOVED_STATE}: {plus} and {minus} not judged, because a case has no output")
            continue
        moves = model_moves(responses, (plus, minus))
        if not (min(map(abs, moves.values())) >= LEAST_MOVE_DEG and moves[plus] * moves[minus] < 0):
            missed.append(f"model state {MOVED_STATE}: {plus} moves the phase {moves[plus]:+.3f} deg and "
                          f"{minus} {moves[minus]:+.3f} deg, not in opposite directions")
    return missed


def model_moves(responses, labels):
    """Phase moves of the labelled cases against the moved state at TRIM 0 and QTRIM 8, in deg."""
    reference = responses[f"state {MOVED_STATE}"]
    return {label: float(phase.wrap180(np.degrees(np.angle(responses[label] / reference)))) for label in labels}
