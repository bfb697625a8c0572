import numpy as np
import pytest

from frovec import production


class RecordingMacro:
    """Stands in for MacroAC: each state's supply response is 0.001 (state + 1) at 30 deg."""

    def __init__(self):
        self.codes = {"phase": None}
        self.frequencies = []

    def set(self, **codes):
        self.codes.update(codes)

    def supply_response(self, frequencies):
        self.frequencies.append(frequencies)
        return np.array([1e-3 * (self.codes["phase"] + 1) * np.exp(1j * np.pi / 6)])


def test_worst_state_and_its_gain():
    responses = np.full(16, 0.01 + 0j)
    responses[5] = 0.02j
    gain, state = production.worst_supply_gain(responses)
    assert state == 5
    assert gain == pytest.approx(20 * np.log10(0.02))


@pytest.mark.parametrize("worst", [0, 15])
def test_worst_state_in_both_orders(worst):
    responses = np.linspace(0.001, 0.004, 16) + 0j
    if worst == 0:
        responses = responses[::-1]
    responses[7] = -0.003
    assert production.worst_supply_gain(responses) == (pytest.approx(20 * np.log10(0.004)), worst)


def test_each_state_is_measured_at_its_own_code():
    macro = RecordingMacro()
    responses = production.supply_gains(macro)
    assert np.allclose(np.abs(responses), 1e-3 * np.arange(1, 17))
    assert np.allclose(np.angle(responses, deg=True), 30.0)
    assert macro.frequencies == [production.CENTRE_HZ] * 16
    assert production.worst_supply_gain(responses) == (pytest.approx(20 * np.log10(0.016)), 15)


@pytest.mark.parametrize("responses", [
    np.full(15, 0.01 + 0j),
    np.full((16, 2), 0.01 + 0j),
    np.where(np.arange(16) == 3, np.nan, 0.01) + 0j,
    np.where(np.arange(16) == 9, 0.0, 0.01) + 0j,
])
def test_missing_or_garbled_responses_fail(responses):
    with pytest.raises(ValueError):
        production.worst_supply_gain(responses)
