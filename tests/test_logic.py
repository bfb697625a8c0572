import shutil

import pytest

from frovec import bench_logic, logic


def line(index, kind, row):
    bits = " ".join(format(row[field], f"0{logic.WIDTHS.get(field, 1)}b") for field in logic.FIELDS)
    return f"{index} {kind} {bits}"


def as_printed(row):
    """An expected row as the bench prints it, with an ST word that sends units_q to Q."""
    printed = dict(row)
    printed["st"] = 0b11111 if row["units_q"] == 16 else (row["units_q"] & 0xF) << 1
    return printed


def bench_text(expected, count):
    return "\n".join(line(index, kind, as_printed(row)) for index, kind, row in expected) + f"\nend {count}\n"


def test_decoded_known_states():
    # state 3: 12 units on Q, both quads positive, TRIM -1 takes 1 step from I (TDIR 0)
    assert logic.decoded(3, 0b1111, 5, 1) == {
        "units_q": 12, "si": 1, "sib": 0, "sq": 1, "sqb": 0, "tm": 1, "tdir": 0, "qt": 5, "ena": 1, "enb": 0}
    # state 10: 8 units, I negative, Q negative, TRIM +3 towards I
    assert logic.decoded(10, 3, 0, 0) == {
        "units_q": 8, "si": 0, "sib": 1, "sq": 0, "sqb": 1, "tm": 3, "tdir": 1, "qt": 0, "ena": 0, "enb": 1}
    # TRIM -8 reaches 8 steps
    assert logic.decoded(1, 8, 0, 1)["tm"] == 8


@pytest.mark.parametrize("state, si, sq", [(0, 1, 1), (4, 1, 1), (8, 0, 0), (12, 0, 0)])
def test_idle_path_follows_the_other(state, si, sq):
    row = logic.decoded(state, 7, 8, 1)
    assert (row["si"], row["sq"], row["tm"], row["tdir"]) == (si, sq, 0, 0)


def test_register_model_follows_the_strobes():
    operations = [logic.Operation(0, 0, 0, load=0, tload=0, reset=1),
                  logic.Operation(5, 3, 9, load=1, tload=0),
                  logic.Operation(7, 2, 4, load=0, tload=1),
                  logic.Operation(1, 1, 1, load=0, tload=0, reset=1)]
    samples = logic.expected_samples(operations)
    registers = [(index, kind, row["phase"], row["trim"], row["qtrim"], row["en"]) for index, kind, row in samples]
    assert registers == [
        (0, "reset", 0, 0, 8, 0), (0, "before", 0, 0, 8, 1), (0, "after", 0, 0, 8, 1),
        (1, "before", 0, 0, 8, 1), (1, "after", 5, 0, 8, 1),
        (2, "before", 5, 0, 8, 1), (2, "after", 5, 2, 4, 1),
        (3, "reset", 0, 0, 8, 0), (3, "before", 0, 0, 8, 1), (3, "after", 0, 0, 8, 1)]


def test_walk_covers_every_code_and_changes_all_three():
    operations = logic.walk()
    codes = {(operation.phase, operation.trim, operation.qtrim) for operation in operations[1:4097]}
    assert len(codes) == 16 ** 3
    for first, second in zip(operations[1:4097], operations[2:4097]):
        assert first.phase != second.phase and first.trim != second.trim and first.qtrim != second.qtrim
    assert operations[0].reset and operations == logic.walk()


def test_a_clean_output_has_no_failure():
    operations = logic.walk()[:40]
    expected = logic.expected_samples(operations)
    samples = logic.read_samples(bench_text(expected, len(operations)), len(operations))
    assert logic.failures(expected, samples) == []


def test_a_flipped_or_unknown_bit_is_one_failure_each():
    operations = logic.walk()[:10]
    expected = logic.expected_samples(operations)
    lines = bench_text(expected, len(operations)).splitlines()
    fields = lines[5].split()
    fields[2 + logic.FIELDS.index("si")] = "1" if fields[2 + logic.FIELDS.index("si")] == "0" else "0"
    fields[2 + logic.FIELDS.index("qt")] = "10x1"
    lines[5] = " ".join(fields)
    missed = logic.failures(expected, logic.read_samples("\n".join(lines), len(operations)))
    assert len(missed) == 2 and "si" in missed[0] and "qt is None" in missed[1]


def test_a_wrong_trim_sign_is_caught():
    operations = [logic.Operation(0, 0, 0, load=0, tload=0, reset=1), logic.Operation(2, 3, 8)]
    expected = logic.expected_samples(operations)
    text = bench_text(expected, 2).replace(" 0011 1 1000 ", " 0011 0 1000 ")
    assert len(logic.failures(expected, logic.read_samples(text, 2))) == 1


@pytest.mark.parametrize("damage", ["truncate", "garble", "no_end", "wrong_order"])
def test_a_damaged_output_fails(damage):
    operations = logic.walk()[:6]
    expected = logic.expected_samples(operations)
    lines = bench_text(expected, len(operations)).splitlines()
    if damage == "truncate":
        lines = lines[:4] + lines[-1:]
    elif damage == "garble":
        lines[3] = lines[3][:-5]
    elif damage == "no_end":
        lines = lines[:-1]
    else:
        lines[3], lines[4] = lines[4], lines[3]
    with pytest.raises(logic.BenchOutputError):
        logic.failures(expected, logic.read_samples("\n".join(lines), len(operations)))


def test_unknown_bits_are_counted():
    clean = "reset 0000 0000 1000 0 00000 1 0 1 0 0000 0 1000 0 1"
    text = "\n".join([clean, clean.replace("1000 0 1", "1z00 0 x").replace("00000", "0x0x0"), "end"])
    assert logic.unknown_bits(text) == (4, 2)
    assert logic.unknown_bits(clean + "\nend") == (0, 1)


@pytest.mark.parametrize("text", ["", "reset 0000\nend", "end", "reset 0000 0000 1000 0 00000 1 0 1 0 0000 0 1000 0 1"])
def test_a_damaged_reset_output_fails(text):
    with pytest.raises(logic.BenchOutputError):
        logic.unknown_bits(text)


def test_decoded_file_round_trip(tmp_path):
    operations = logic.walk()[:20]
    expected = logic.expected_samples(operations)
    samples = logic.read_samples(bench_text(expected, len(operations)), len(operations))
    path = tmp_path / "decoded_states.csv"
    logic.write_decoded(path, operations, samples)
    rows = logic.read_decoded(path)
    assert len(rows) == 19
    assert rows[2]["phase"] == operations[3].phase and rows[2]["units_q"] == logic.Q_UNITS[operations[3].phase % 8]


def test_rtl_walk_and_reset(tmp_path):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    operations = logic.walk()
    expected = logic.expected_samples(operations)
    _, missed = bench_logic.walk_view(tmp_path, "rtl", operations, expected)
    assert missed == []
    assert bench_logic.reset_view(tmp_path, "rtl") == (0, 4)
