import numpy as np
import pytest

from frovec import post_pattern, rawfile

FREQUENCY = 2.45e9
VDD = 1.8
STEP = 20e-12


def digital(times, changes, start=0):
    """A rail-to-rail signal from (time, level) changes."""
    level = np.full(times.shape, float(start))
    for time, value in changes:
        level[times >= time] = value
    return VDD * level


def stimulus(times, writes=post_pattern.WRITES):
    """Clock, strobes and pins as the deck drives them."""
    clock = np.where(((times - 10e-9) % 20e-9 < 10e-9) & (times >= 10e-9), VDD, 0.0)
    vectors = {"v(clk)": clock}
    for strobe in ("load", "tload"):
        changes = []
        for write in writes:
            if getattr(write, strobe):
                changes += [(write.time, 1), (write.time + 10e-9, 0)]
        vectors[f"v({strobe})"] = digital(times, changes)
    for name, field, ahead in (("phase", "phase_in", 28e-9), ("trim", "trim_in", 8e-9), ("qtrim", "qtrim_in", 8e-9)):
        for bit in range(4):
            changes = [(0.0 if index == 0 else write.time - ahead, getattr(write, field) >> bit & 1)
                       for index, write in enumerate(writes)]
            vectors[f"v({name}{bit})"] = digital(times, changes)
    return vectors


def plot(angles_deg, gains_db, stop=post_pattern.END, writes=post_pattern.WRITES, **overrides):
    times = np.arange(0, stop, STEP)
    angle = np.zeros_like(times)
    gain = np.zeros_like(times)
    for write, value, level in zip(writes, angles_deg, gains_db):
        angle[times >= write.time + 2e-9] = np.radians(value)
        gain[times >= write.time + 2e-9] = 10 ** (level / 20)
    source = 0.01 * np.cos(2 * np.pi * FREQUENCY * times)
    output = 0.01 * gain * np.cos(2 * np.pi * FREQUENCY * times + angle)
    vectors = {"v(outp)": output / 2, "v(outn)": -output / 2, "v(rf_in)": source, **stimulus(times, writes)}
    vectors.update(overrides)
    result = rawfile.Plot("case", "Transient Analysis", False, ["time", *vectors])
    result.data["time"] = times
    result.data.update(vectors)
    return result


# state 6 as reference, states 9 and 10, then TRIM +7, TRIM -8, QTRIM 15 and QTRIM 0 in state 10
STATE_10 = 30 + 67.5 + 1.6 + 22.5 - 0.5
GOOD_ANGLES = [30.0, 30 + 67.5 + 1.6, STATE_10, STATE_10 - 4.8, STATE_10 + 5.4, STATE_10 + 2.6, STATE_10 - 5.4]
GOOD_GAINS = [2.4, 2.8, 1.9, 2.0, 1.8, 0.0, 4.6]


def read(angles, gains=GOOD_GAINS, **overrides):
    raw = plot(angles, gains, **overrides)
    post_pattern.check_stimulus(raw, VDD)
    return post_pattern.read_back(post_pattern.responses(raw))


def test_every_write_reads_back():
    lines, flags = read(GOOD_ANGLES)
    assert flags == [True] * 6, lines
    assert "state 6 to 9, step +69.1 deg (+1.6)" in lines[0]
    assert "state 9 to 10, step +22.0 deg (-0.5)" in lines[1]
    assert "moved -4.80 deg" in lines[2] and "moved +5.40 deg" in lines[3] and "moved +2.60 deg" in lines[4]


def test_a_doubled_step_fails_both_states_it_touches():
    angles = list(GOOD_ANGLES)
    angles[1] = angles[0] + 2 * 67.5
    _, flags = read(angles)
    assert flags[:2] == [False, False] and flags[2:] == [True] * 4


def test_a_state_one_step_off_fails():
    angles = list(GOOD_ANGLES)
    angles[1] += 22.5
    _, flags = read(angles)
    assert flags[0] is False


@pytest.mark.parametrize("index", [3, 4])
def test_a_swapped_trim_sign_fails(index):
    angles = list(GOOD_ANGLES)
    angles[index] = 2 * angles[2] - angles[index]
    _, flags = read(angles)
    assert flags[index - 1] is False and sum(flags) == 5


@pytest.mark.parametrize("order", [(5, 6), (6, 5)])
def test_qtrim_moves_of_one_sign_fail_both(order):
    angles = list(GOOD_ANGLES)
    angles[order[0]] = angles[2] + 3.0
    angles[order[1]] = angles[2] + 6.0
    lines, flags = read(angles)
    assert flags[4] is False and flags[5] is False and sum(flags) == 4
    assert "same sign" in lines[-1]


def test_a_trim_that_did_not_arrive_fails():
    angles = list(GOOD_ANGLES)
    angles[3] = angles[2] - 0.3
    _, flags = read(angles)
    assert flags[2] is False


def test_a_phase_taken_on_tload_fails():
    angles = list(GOOD_ANGLES)
    angles[4] = angles[2] + 3 * 22.5
    _, flags = read(angles)
    assert flags[3] is False


def test_a_state_gain_far_from_the_mean_fails():
    gains = list(GOOD_GAINS)
    gains[1] = -5.0
    _, flags = read(GOOD_ANGLES, gains)
    assert flags[0] is False


def test_a_pin_that_differs_from_the_table_fails():
    times = np.arange(0, post_pattern.END, STEP)
    with pytest.raises(ValueError, match="PHASE_IN"):
        read(GOOD_ANGLES, **{"v(phase2)": np.zeros_like(times)})


def test_a_missing_strobe_fails():
    times = np.arange(0, post_pattern.END, STEP)
    with pytest.raises(ValueError, match="TLOAD"):
        read(GOOD_ANGLES, **{"v(tload)": np.zeros_like(times)})


def test_a_short_run_fails():
    raw = plot(GOOD_ANGLES, GOOD_GAINS, stop=150e-9)
    with pytest.raises(rawfile.RawFileError, match="stops"):
        post_pattern.responses(raw)


def test_a_missing_vector_fails():
    raw = plot(GOOD_ANGLES, GOOD_GAINS)
    del raw.data["v(rf_in)"]
    with pytest.raises(rawfile.RawFileError):
        post_pattern.responses(raw)
