"""After the pattern deck: each write through LOAD and TLOAD read back from the phase and gain it sets."""

from dataclasses import dataclass

import numpy as np

from . import phase, post, rawfile, tone

FREQUENCY = 2.45e9
FIT = 6e-9
GUARD = 1e-9
STATE_WINDOW_DEG = phase.FUNCTION_WINDOW_DEG
STATE_GAIN_DB = phase.FUNCTION_GAIN_DB
# A trim code that arrived moves the phase by a few degrees, far more than the fit resolves.
TRIM_MOVE_MIN_DEG = 1.0
# strobe times may differ from the table by the host driver's delay
STROBE_SLACK = 1.5e-9


@dataclass(frozen=True)
class Write:
    time: float
    load: bool
    tload: bool
    phase_in: int
    trim_in: int
    qtrim_in: int
    # for a trim write: the sign of the phase move against the last state write
    move: int = 0


# The deck's writes in order. The first sets every register and is the reference. States 6,
# 9 and 10 set every PHASE bit both ways, and the steps between them are within about 6 deg
# of nominal at every corner untrimmed (function bench). Both paths carry current in each of
# them, because a tail that carried none takes 20 to 30 ns to start.
WRITES = (
    Write(20e-9, True, True, 6, 0, 8),
    Write(60e-9, True, False, 9, 6, 12),
    Write(80e-9, True, False, 10, 12, 5),
    # in state 10 (225 deg) TRIM > 0 moves current to I, which turns the phase towards 180 deg
    Write(100e-9, False, True, 2, 7, 8, move=-1),
    Write(120e-9, False, True, 13, 8, 8, move=+1),
    # QTRIM 15 and 0 lie on either side of 8, so their moves have opposite signs
    Write(140e-9, False, True, 1, 0, 15),
    Write(160e-9, False, True, 4, 0, 0),
)
END = 180e-9


def rising_edges(times, values, threshold):
    above = values > threshold
    crossings = np.nonzero(~above[:-1] & above[1:])[0]
    return times[crossings + 1]


def code_at(plot, name, time, threshold):
    times = plot.scale.real
    index = int(np.searchsorted(times, time))
    if index >= times.size:
        raise rawfile.RawFileError(f"the transient stops before {time * 1e9:.1f} ns")
    return sum(int(plot[f"v({name}{bit})"][index] > threshold) << bit for bit in range(4))


def check_stimulus(plot, vdd, writes=WRITES):
    """The deck's strobes and pins must match the table, or the readback would judge another pattern."""
    times = plot.scale.real
    half = vdd / 2
    clock = rising_edges(times, plot["v(clk)"], half)
    for strobe in ("load", "tload"):
        seen = rising_edges(times, plot[f"v({strobe})"], half)
        wanted = np.array([write.time for write in writes if getattr(write, strobe)])
        if seen.size != wanted.size or np.any(np.abs(seen - wanted) > STROBE_SLACK):
            raise ValueError(f"{strobe.upper()} rises at {np.round(seen * 1e9, 1)} ns, the table says "
                             f"{np.round(wanted * 1e9, 1)} ns")
    for write in writes:
        earlier = clock[clock < write.time]
        if not earlier.size:
            raise ValueError(f"no clock edge before the write at {write.time * 1e9:.0f} ns")
        # the shadow takes PHASE_IN at the last clock edge, and TLOAD the trims from the pins
        pins = {"phase_in": code_at(plot, "phase", earlier[-1] - 1e-9, half),
                "trim_in": code_at(plot, "trim", write.time, half),
                "qtrim_in": code_at(plot, "qtrim", write.time, half)}
        for field, code in pins.items():
            if code != getattr(write, field):
                raise ValueError(f"the write at {write.time * 1e9:.0f} ns has {field.upper()} {code}, the table "
                                 f"{getattr(write, field)}")


def responses(plot, writes=WRITES, end=END):
    """Output over RF_IN at 2.45 GHz in the last FIT before the next write, for each write."""
    times = plot.scale.real
    if times[-1] < end - 0.1e-9:
        raise rawfile.RawFileError(f"the transient stops at {times[-1] * 1e9:.1f} ns, before {end * 1e9:.0f} ns")
    output = plot["v(outp)"] - plot["v(outn)"]
    source = plot["v(rf_in)"]
    stops = [write.time for write in writes[1:]] + [end]
    result = []
    for stop in stops:
        chosen = tone.window(times, stop - GUARD - FIT, stop - GUARD)
        result.append(tone.phasor(times[chosen], output[chosen], FREQUENCY)
                      / tone.phasor(times[chosen], source[chosen], FREQUENCY))
    result = np.array(result)
    if not np.all(np.isfinite(result)) or np.any(result == 0):
        raise ValueError("a window's response is zero or not finite")
    return result


def read_back(response, writes=WRITES):
    """A line for each write after the first, and whether each read back."""
    state_gains = [20 * np.log10(abs(value)) for write, value in zip(writes, response) if write.load]
    mean_gain = float(np.mean(state_gains))

    lines, flags, moves = [], [], {}
    state, reference = writes[0].phase_in, 0
    for index in range(1, len(writes)):
        write, value = writes[index], response[index]
        gain = 20 * np.log10(abs(value))
        if write.load:
            # judged by its step from the last state, as the function row judges steps
            step = float(phase.wrap180(np.degrees(np.angle(value / response[reference]))))
            error = float(phase.wrap180(step - phase.STEP_DEG * (write.phase_in - state)))
            ok = abs(error) <= STATE_WINDOW_DEG and abs(gain - mean_gain) <= STATE_GAIN_DB
            lines.append(f"write {index}: state {state} to {write.phase_in}, step {step:+.1f} deg ({error:+.1f}), "
                         f"gain {gain:.2f} dB")
            state, reference = write.phase_in, index
        else:
            move = float(phase.wrap180(np.degrees(np.angle(value / response[reference]))))
            moves[index] = move
            ok = TRIM_MOVE_MIN_DEG <= abs(move) <= STATE_WINDOW_DEG and (not write.move or np.sign(move) == write.move)
            trim = write.trim_in - 16 if write.trim_in >= 8 else write.trim_in
            lines.append(f"write {index}: TRIM {trim}, QTRIM {write.qtrim_in} in state {state}: "
                         f"moved {move:+.2f} deg, gain {gain:.2f} dB")
        flags.append(bool(ok))

    # QTRIM either side of mid-scale must move the phase opposite ways
    pair = [index for index in moves if writes[index].move == 0]
    if len(pair) == 2 and np.sign(moves[pair[0]]) == np.sign(moves[pair[1]]):
        for index in pair:
            flags[index - 1] = False
        lines.append(f"writes {pair[0]} and {pair[1]}: the QTRIM moves have the same sign")
    for index, ok in enumerate(flags):
        if not ok:
            lines[index] += "  (not read back)"
    return lines, flags


def main():
    plot, vdd = post.run_plot("pattern.raw")
    check_stimulus(plot, vdd)
    lines, flags = read_back(responses(plot))
    for line in lines:
        print(line)
    print(f"writes = {len(flags)}")
    print(f"writes_ok = {sum(flags)}")


if __name__ == "__main__":
    post.guarded(main, "pattern post")
