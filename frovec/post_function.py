"""After the function deck: phasor of each state, steps and gains, settling after each state change, output common mode and the worst state's VDD power."""

import numpy as np

from . import phase, post, post_wakeup, rawfile, tone

FREQUENCY = 2.45e9
START = 100e-9
STATE = 50e-9
FIT = 20e-9
GUARD = 1e-9
# The settled reference of a state change is the state's last 8 ns, so settling up to 41 ns
# can be told apart from the state's length.
SETTLED = 8e-9


def measure(plot, vdd):
    times = plot.scale.real
    if times[-1] < START + phase.STATES * STATE - 0.1e-9:
        raise rawfile.RawFileError(f"the transient stops at {times[-1] * 1e9:.1f} ns, before the last state ends")
    output = plot["v(outp)"] - plot["v(outn)"]
    source = plot["v(rf_in)"]
    current = -plot["i(vvdd)"]
    response, powers = np.zeros((phase.STATES, 1), dtype=complex), []
    for state in range(phase.STATES):
        end = START + (state + 1) * STATE
        chosen = tone.window(times, end - FIT - GUARD, end - GUARD)
        response[state, 0] = tone.phasor(times[chosen], output[chosen], FREQUENCY) / \
            tone.phasor(times[chosen], source[chosen], FREQUENCY)
        whole = tone.window(times, end - STATE + 5e-9, end)
        powers.append(vdd * np.trapezoid(current[whole], times[whole]) / (times[whole][-1] - times[whole][0]))
    return response, np.array(powers)


def settling(plot):
    """Seconds from each state change (states 1 to 15, from the change of the pins) until phase and gain
    stay within 5 deg and 0.5 dB of the state's settled response, and whether each was resolved."""
    times = plot.scale.real
    output = plot["v(outp)"] - plot["v(outn)"]
    source = plot["v(rf_in)"]
    settled_to = STATE - GUARD
    settled_from = settled_to - SETTLED
    result = {}
    for state in range(1, phase.STATES):
        change = START + state * STATE
        seconds, _ = post_wakeup.wakeup(times, output, source, change, settled_from, settled_to)
        result[state] = (seconds, seconds < settled_from - 1 / FREQUENCY)
    return result


def slowest_change(changes):
    """The state change that took longest to settle, as (state, seconds, resolved)."""
    if not changes:
        raise ValueError("no state change was measured")
    state = max(changes, key=lambda key: changes[key][0])
    return (state, *changes[state])


def common_mode(plot):
    """Mean output common mode of each state over its fit window, in volts."""
    times = plot.scale.real
    middle = (plot["v(outp)"] + plot["v(outn)"]) / 2
    levels = []
    for state in range(phase.STATES):
        end = START + (state + 1) * STATE
        chosen = tone.window(times, end - FIT - GUARD, end - GUARD)
        levels.append(np.trapezoid(middle[chosen], times[chosen]) / (times[chosen][-1] - times[chosen][0]))
    return np.array(levels)


def main():
    plot, vdd = post.run_plot("function.raw")
    response, powers = measure(plot, vdd)
    gains = phase.gain_db(response)[:, 0]
    steps = phase.wrap180(np.degrees(np.angle(response[:, 0] / np.roll(response[:, 0], 1))))
    levels = common_mode(plot)
    changes = settling(plot)
    for state in range(phase.STATES):
        line = (f"state {state}: gain {gains[state]:.2f} dB, step from {(state - 1) % 16} {steps[state]:.1f} deg, "
                f"power {powers[state] * 1e3:.2f} mW, output common mode {levels[state]:.3f} V")
        if state in changes:
            seconds, resolved = changes[state]
            line += f", settled {seconds * 1e9:.1f} ns after the change" + ("" if resolved else " or later")
        print(line)
    slowest, seconds, resolved = slowest_change(changes)
    if not resolved:
        print(f"the change into state {slowest} had not settled {seconds * 1e9:.1f} ns after it; "
              f"the settling figure is a lower bound")
    print(f"states_ok = {phase.states_ok(response)}")
    print(f"power_mw = {powers.max() * 1e3:.4f}")
    print(f"gain_avg_db = {gains.mean():.3f}")
    print(f"settling_ns = {seconds * 1e9:.2f}")
    print(f"settling_state = {slowest}")
    print(f"settling_resolved = {int(resolved)}")
    print(f"output_cm_min_v = {levels.min():.4f}")
    print(f"output_cm_max_v = {levels.max():.4f}")


if __name__ == "__main__":
    post.guarded(main, "function post")
