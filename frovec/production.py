"""The production procedure on one part: untrimmed sweep, QTRIM and TRIM search at 1.8 V and 25 C, held codes."""

import numpy as np

from . import phase, trim
from .macro import BAND_HZ, CENTRE_HZ, QTRIM_MID

TRIM_VDD = 1.8
TRIM_TEMP = 25.0
AXIS_STATES = (0, 4, 8, 12)
MIXED_STATES = tuple(state for state in range(phase.STATES) if state not in AXIS_STATES)


def sweep(macro, qtrim, code):
    macro.set(qtrim=qtrim, trim=code)
    return macro.states(BAND_HZ)


def search(macro, scan=True):
    """Codes found at 1.8 V and 25 C on this part, with the RMS error at 2.45 GHz for each TRIM code tried.

    With scan, every code is measured. Without it, both codes are found by ternary search,
    which gives the same codes where the error falls and then rises with the code.
    """
    macro.set(trim=0)
    steps = {}

    def quadrature_step(code):
        macro.set(qtrim=code)
        response = macro.states(CENTRE_HZ, states=(0, 4), known=np.ones((phase.STATES, 1)))
        steps[code] = phase.relative_phase(response)[4, 0]
        return steps[code]

    if scan:
        qtrim, step = trim.pick_qtrim(quadrature_step)
    else:
        qtrim, _, _ = trim.search_trim(lambda code: abs(quadrature_step(code) - trim.QUADRATURE_DEG), trim.QTRIM_CODES)
        step = steps[qtrim]
    macro.set(qtrim=qtrim, trim=0)
    axis = macro.states(CENTRE_HZ, states=AXIS_STATES, known=np.ones((phase.STATES, 1)))
    errors = {}

    def rms_error(code):
        macro.set(trim=code)
        errors[code] = float(phase.rms_phase_error(macro.states(CENTRE_HZ, states=MIXED_STATES, known=axis))[0])
        return errors[code]

    if scan:
        code, _ = trim.pick_trim(rms_error)
    else:
        code, _, _ = trim.search_trim(rms_error)
    return qtrim, step, code, errors


def worst_supply_gain(responses):
    """Worst state's differential output per volt on VDD, in dB, and that state."""
    responses = np.asarray(responses, dtype=complex)
    if responses.shape != (phase.STATES,):
        raise ValueError(f"expected one supply response for each of {phase.STATES} states, got shape {responses.shape}")
    if not np.all(np.isfinite(responses)) or np.any(responses == 0):
        raise ValueError("a supply response is zero or not finite")
    gains = 20.0 * np.log10(np.abs(responses))
    state = int(np.argmax(gains))
    return float(gains[state]), state


def supply_gains(macro):
    """Supply response at 2.45 GHz in every state, with the codes already set."""
    responses = np.zeros(phase.STATES, dtype=complex)
    for state in range(phase.STATES):
        macro.set(phase=state)
        responses[state] = macro.supply_response(CENTRE_HZ)[0]
    return responses


def run(macro, corner_vdd, corner_temp, printer=print, scan=True):
    """All figures of the trim bench at one corner; the part's process and mismatch stay as loaded."""
    untrimmed = sweep(macro, QTRIM_MID, 0)
    pretrim, pretrim_at = phase.worst_rms_phase_error(untrimmed, BAND_HZ)

    macro.supply(TRIM_VDD)
    macro.temperature(TRIM_TEMP)
    qtrim, step, code, errors = search(macro, scan)
    at_trim = errors[code]

    macro.supply(corner_vdd)
    macro.temperature(corner_temp)
    trimmed = sweep(macro, qtrim, code)
    error, error_at = phase.worst_rms_phase_error(trimmed, BAND_HZ)
    centre = int(np.argmin(np.abs(BAND_HZ - CENTRE_HZ)))
    average, spread = phase.gain_figures(trimmed[:, centre:centre + 1])
    supply_gain, supply_state = worst_supply_gain(supply_gains(macro))

    figures = {
        "phase_error_deg": error, "phase_error_at_ghz": error_at / 1e9,
        "phase_error_pretrim_deg": pretrim, "phase_error_pretrim_at_ghz": pretrim_at / 1e9,
        "gain_spread_db": spread, "gain_avg_db": average,
        "supply_gain_db": supply_gain, "supply_gain_state": supply_state,
        "qtrim_code": qtrim, "trim_code": code, "quadrature_step_deg": step,
        "trim_search_error_deg": at_trim, "trim_codes_measured": len(errors), "ac_runs": macro.runs,
    }
    for name, value in figures.items():
        printer(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return figures, untrimmed, trimmed
