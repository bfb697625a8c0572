"""After the wake-up deck: time from each EN rise until phase and gain stay within 5 deg and 0.5 dB of settled."""

import numpy as np

from . import phase, post, tone

FREQUENCY = 2.45e9
PHASE_DEG = 5.0
GAIN_DB = 0.5
SETTLED_FROM = 300e-9
SETTLED_TO = 395e-9
# a window a full 100 ns before the settled one, to show that no slow tail is left
EARLIER_FROM = 200e-9
EARLIER_TO = 250e-9
EVENTS = {"state0": 50e-9, "state3_trim_m8": 650e-9}


def ratio(times, output, source, begin, end):
    chosen = tone.window(times, begin, end)
    return tone.phasor(times[chosen], output[chosen], FREQUENCY) / tone.phasor(times[chosen], source[chosen], FREQUENCY)


def drift(times, output, source, start):
    """Phase (deg) and gain (dB) of the settled window against the earlier one."""
    settled = ratio(times, output, source, start + SETTLED_FROM, start + SETTLED_TO)
    earlier = ratio(times, output, source, start + EARLIER_FROM, start + EARLIER_TO)
    return float(phase.wrap180(np.degrees(np.angle(settled / earlier)))), float(20 * np.log10(abs(settled / earlier)))


def rising_edge(times, enable, after, vdd):
    later = np.nonzero((times > after - 5e-9) & (enable > vdd / 2))[0]
    if not later.size:
        raise ValueError(f"EN never rises after {after * 1e9:.0f} ns")
    return times[later[0]]


def wakeup(times, output, source, start, settled_from=SETTLED_FROM, settled_to=SETTLED_TO):
    """Seconds from start to the end of the last cycle outside the window around the settled response.

    The settled response is taken from settled_from to settled_to after start, and cycles are
    checked up to settled_from, so a result that reaches settled_from is a lower bound.
    """
    settled = ratio(times, output, source, start + settled_from, start + settled_to)
    last_bad = start
    for begin, value in tone.cycles(times, output, FREQUENCY, start, start + settled_from):
        chosen = tone.window(times, begin, begin + 1 / FREQUENCY)
        response = value / tone.phasor(times[chosen], source[chosen], FREQUENCY)
        if abs(response) == 0:
            last_bad = begin + 1 / FREQUENCY
            continue
        phase_off = abs(phase.wrap180(np.degrees(np.angle(response / settled))))
        gain_off = abs(20 * np.log10(abs(response) / abs(settled)))
        if phase_off > PHASE_DEG or gain_off > GAIN_DB:
            last_bad = begin + 1 / FREQUENCY
    return last_bad - start, settled


def main():
    plot, vdd = post.run_plot("wakeup.raw")
    times = plot.scale.real
    output, source = plot["v(outp)"] - plot["v(outn)"], plot["v(rf_in)"]
    worst = 0.0
    for name, nominal in EVENTS.items():
        start = rising_edge(times, plot["v(en)"], nominal, vdd)
        if times[-1] < start + SETTLED_TO:
            raise ValueError(f"the transient ends before the settled window of {name}")
        seconds, settled = wakeup(times, output, source, start)
        print(f"wakeup_{name}_ns = {seconds * 1e9:.2f}")
        print(f"settled_gain_{name}_db = {20 * np.log10(abs(settled)):.2f}")
        print(f"settled_phase_{name}_deg = {np.degrees(np.angle(settled)):.2f}")
        phase_drift, gain_drift = drift(times, output, source, start)
        print(f"settled_drift_{name}_deg = {phase_drift:.3f}")
        print(f"settled_drift_{name}_db = {gain_drift:.3f}")
        worst = max(worst, seconds)
    print(f"wakeup_ns = {worst * 1e9:.2f}")


if __name__ == "__main__":
    post.guarded(main, "wakeup post")
