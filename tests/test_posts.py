import numpy as np
import pytest

from frovec import phase, post_function, post_iip3, post_wakeup, rawfile

FREQUENCY = 2.45e9


def transient(times, **vectors):
    plot = rawfile.Plot("case", "Transient Analysis", False, ["time", *vectors])
    plot.data["time"] = times
    plot.data.update(vectors)
    return plot


def test_function_recovers_each_state_and_the_worst_power():
    times = np.arange(0, 900e-9, 20e-12)
    source = 0.01 * np.cos(2 * np.pi * FREQUENCY * times)
    state = np.clip(((times - 100e-9) // 50e-9).astype(int), 0, 15)
    gains = 10 ** ((2.0 - 0.5 * (state % 2)) / 20)
    angles = np.radians(22.5 * state + 10.0)
    output = 0.01 * gains * np.cos(2 * np.pi * FREQUENCY * times + angles)
    current = -np.where(state == 6, 0.025, 0.020)
    plot = transient(times, **{"v(outp)": output / 2, "v(outn)": -output / 2, "v(rf_in)": source, "i(vvdd)": current})
    response, powers = post_function.measure(plot, 1.8)
    assert np.allclose(phase.relative_phase(response)[:, 0], 22.5 * np.arange(16), atol=1e-3)
    assert np.allclose(phase.gain_db(response)[:, 0], 2.0 - 0.5 * (np.arange(16) % 2), atol=1e-3)
    assert phase.states_ok(response) == 16
    assert np.isclose(powers.max(), 0.045, rtol=1e-3) and np.argmax(powers) == 6


def function_run(phase_off=None, gain_off=None, common=None):
    """The function deck's 16 states; phase_off and gain_off map a state to (degrees or dB, seconds after its change)."""
    times = np.arange(0, 900e-9, 20e-12)
    source = 0.01 * np.cos(2 * np.pi * FREQUENCY * times)
    state = np.clip(((times - 100e-9) // 50e-9).astype(int), 0, 15)
    since = times - (100e-9 + 50e-9 * state)
    angles = np.radians(22.5 * state)
    gains = np.ones_like(times)
    for target, (degrees, seconds) in (phase_off or {}).items():
        angles += np.radians(degrees) * ((state == target) & (since < seconds))
    for target, (decibels, seconds) in (gain_off or {}).items():
        gains *= np.where((state == target) & (since < seconds), 10 ** (decibels / 20), 1.0)
    output = 0.01 * gains * np.cos(2 * np.pi * FREQUENCY * times + angles)
    middle = np.zeros_like(times) if common is None else common[state]
    return transient(times, **{"v(outp)": middle + output / 2, "v(outn)": middle - output / 2, "v(rf_in)": source,
                               "i(vvdd)": -0.02 * np.ones_like(times)})


@pytest.mark.parametrize("slow, fast", [(5, 9), (9, 5)])
def test_state_settling_picks_the_slowest_change(slow, fast):
    plot = function_run(phase_off={slow: (10.0, 20e-9)}, gain_off={fast: (1.0, 12e-9)})
    changes = post_function.settling(plot)
    assert 19.5 < changes[slow][0] * 1e9 < 20.9 and changes[slow][1]
    assert 11.5 < changes[fast][0] * 1e9 < 12.9 and changes[fast][1]
    assert all(changes[state][0] == 0 for state in changes if state not in (slow, fast))
    state, seconds, resolved = post_function.slowest_change(changes)
    assert state == slow and resolved and np.isclose(seconds, changes[slow][0])


def test_state_settling_within_the_tolerance_counts_as_settled():
    plot = function_run(phase_off={3: (4.0, 30e-9)}, gain_off={3: (0.4, 30e-9)})
    assert post_function.settling(plot)[3][0] == 0


def test_state_settling_past_the_reference_window_is_a_lower_bound():
    plot = function_run(phase_off={7: (10.0, 45e-9)})
    seconds, resolved = post_function.settling(plot)[7]
    assert not resolved and seconds > 40e-9


def test_output_common_mode_of_each_state():
    levels = 0.6 + 0.01 * np.arange(16)
    assert np.allclose(post_function.common_mode(function_run(common=levels)), levels, atol=1e-6)


def test_function_fails_on_a_short_run():
    times = np.arange(0, 500e-9, 20e-12)
    zeros = np.zeros_like(times)
    plot = transient(times, **{"v(outp)": zeros, "v(outn)": zeros, "v(rf_in)": zeros, "i(vvdd)": zeros})
    with pytest.raises(rawfile.RawFileError, match="before the last state"):
        post_function.measure(plot, 1.8)


@pytest.mark.parametrize("settle_ns", [30.0, 90.0])
def test_wakeup_time_of_a_known_settling(settle_ns):
    """Gain rises with a 1/e time so that 0.5 dB is reached at settle_ns; the phase is steady."""
    times = np.arange(0, 450e-9, 10e-12)
    start = 50e-9
    tau = settle_ns * 1e-9 / -np.log(1 - 10 ** (-0.5 / 20))
    envelope = np.where(times > start, 1 - np.exp(-(times - start) / tau), 0.0)
    output = envelope * np.cos(2 * np.pi * FREQUENCY * times + 0.3)
    source = 0.01 * np.cos(2 * np.pi * FREQUENCY * times)
    seconds, settled = post_wakeup.wakeup(times, output, source, start)
    assert settle_ns - 1.0 < seconds * 1e9 < settle_ns + 1.0
    assert np.isclose(abs(settled), 100.0, rtol=1e-3)
    assert np.isclose(np.angle(settled), 0.3, atol=1e-3)


def test_wakeup_catches_a_late_phase_step():
    times = np.arange(0, 450e-9, 10e-12)
    start = 50e-9
    angle = np.where(times < start + 120e-9, 0.3 + np.radians(8), 0.3)
    output = np.cos(2 * np.pi * FREQUENCY * times + angle)
    source = np.cos(2 * np.pi * FREQUENCY * times)
    seconds, _ = post_wakeup.wakeup(times, output, source, start)
    assert 119.0 < seconds * 1e9 < 121.0


def test_rising_edge_fails_without_one():
    times = np.linspace(0, 100e-9, 101)
    with pytest.raises(ValueError, match="never rises"):
        post_wakeup.rising_edge(times, np.zeros_like(times), 50e-9, 1.8)


@pytest.mark.parametrize("iip3_volts", [0.2, 0.8])
def test_iip3_of_a_cubic(iip3_volts):
    """y = x - 4 x^3 / (3 A^2) has its input intercept at amplitude A of the open-circuit source."""
    times = np.arange(0, 500e-9, 5e-12)
    amplitude = np.sqrt(8 * 50 * 10 ** ((post_iip3.AVAILABLE_DBM - 30) / 10))
    source = amplitude * (np.cos(2 * np.pi * post_iip3.LOW * times) + np.cos(2 * np.pi * post_iip3.HIGH * times))
    cubic = 4 / (3 * iip3_volts ** 2)
    output = 3.0 * (source - cubic * source ** 3)
    low, high, third_low, third_high = post_iip3.amplitudes(times, output)
    assert np.isclose(third_low, third_high, rtol=1e-3)
    # two-tone products of a cubic, compression of the tones included
    tone = 3.0 * (amplitude - 9 / 4 * cubic * amplitude ** 3)
    third = 3.0 * 3 / 4 * cubic * amplitude ** 3
    assert np.isclose((low + high) / 2, tone, rtol=1e-3) and np.isclose(third_low, third, rtol=1e-3)
    found = post_iip3.iip3_dbm((low + high) / 2, third_low)
    intercept = 10 * np.log10(iip3_volts ** 2 / (8 * 50)) + 30
    compression = 20 * np.log10(1 - 9 / 4 * cubic * amplitude ** 2) / 2
    assert abs(found - (intercept + compression)) < 0.02


def test_wakeup_drift_shows_a_slow_tail():
    """A phase that still creeps by 2 deg between the earlier and the settled window is reported as drift."""
    times = np.arange(0, 450e-9, 10e-12)
    start = 50e-9
    angle = 0.3 + np.radians(2.0) * np.clip((times - start - 225e-9) / 122.5e-9, 0, 1)
    output = np.cos(2 * np.pi * FREQUENCY * times + angle)
    source = np.cos(2 * np.pi * FREQUENCY * times)
    phase_drift, gain_drift = post_wakeup.drift(times, output, source, start)
    assert 1.0 < phase_drift < 2.5 and abs(gain_drift) < 0.01
    steady = np.cos(2 * np.pi * FREQUENCY * times + 0.3)
    assert abs(post_wakeup.drift(times, steady, source, start)[0]) < 1e-3
