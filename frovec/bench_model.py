"""Command bench for sign-off: the model fitted from block runs at the corner and held against the transistors."""

import json
import sys

import numpy as np

from . import model, model_fit, phase, production
from .macro import BAND_HZ, CENTRE_HZ, QTRIM_MID, signoff_corner
from .model_blocks import BlockChain
from .ngspice import Session, SimulationError

FIT_HZ = np.array([2.40e9, 2.45e9, 2.50e9])
CARD = "frovec_corner"
# the model in the macro's circuit and the model array see the same card values, so they may
# differ only by what ngspice's solver leaves
SAME_RESPONSE = 1e-6


def fit_at(chain, vdd, temp):
    chain.supply(vdd)
    chain.temperature(temp)
    data = chain.measure(FIT_HZ, model_fit.ac_settings(), model_fit.DAC_SETTINGS)
    parameters, residuals = model_fit.fit_all(data)
    return data, parameters, residuals


def dac_points(data):
    return {setting.units_q: currents for setting, currents in data.dac.items() if setting.trim == 0}


def agreement(errors):
    """Magnitude of model minus transistor RMS error for each code set, and the worst of them.

    errors maps a label to (model error, transistor error) in degrees.
    """
    if not errors:
        raise ValueError("no code set was compared")
    differences = {label: abs(model_error - transistor_error) for label, (model_error, transistor_error) in errors.items()}
    if not all(np.isfinite(list(differences.values()))):
        raise ValueError("an RMS phase error is not finite")
    return differences, max(differences.values())


def state_agreement(model_response, transistor_response):
    """Model minus transistor phase of states 1 to 15 relative to state 0, in degrees: the RMS over the
    states at the worst frequency, and the least and greatest difference of any state and frequency."""
    difference = phase.wrap180(phase.relative_phase(model_response) - phase.relative_phase(transistor_response))[1:]
    if not np.all(np.isfinite(difference)):
        raise ValueError("a state's phase difference is not finite")
    rms = np.sqrt(np.mean(difference ** 2, axis=0))
    return float(rms.max()), float(difference.min()), float(difference.max())


def chain_states(chain, qtrim, trim_code, frequencies):
    """The 16 states on the block chain the model was fitted from, with the decoder's outputs for each."""
    return np.array([chain.state_response(model.decode(state, trim_code, qtrim), frequencies)
                     for state in range(phase.STATES)])


def compare(macro, array, qtrim, trim_code):
    macro.set(qtrim=qtrim, trim=trim_code)
    transistors, beside = macro.both(BAND_HZ)
    alone = array.sweep(qtrim, trim_code, BAND_HZ)
    mismatch = np.max(np.abs(alone - beside) / np.abs(beside))
    if mismatch > SAME_RESPONSE:
        raise SimulationError(f"the model on the macro's decoder and the model array differ by {mismatch:.2g} "
                              f"at QTRIM {qtrim}, TRIM {trim_code}; the decoding in frovec/model.py is off")
    return transistors, beside


def main():
    corner = signoff_corner("model bench")
    folder = corner.folder
    osdi = model.compile_model(folder / "osdi")
    session = Session(folder / "ngspice")
    session.command(f"osdi {osdi}")

    # fit at the corner and at the trim conditions, from the same blocks
    chain = BlockChain(session, corner.header, corner.netlist, corner.vdd)
    data, fitted, residuals = fit_at(chain, corner.vdd, corner.temp)
    at_trim = (corner.vdd, corner.temp) == (production.TRIM_VDD, production.TRIM_TEMP)
    trim_fitted = fitted if at_trim else fit_at(chain, production.TRIM_VDD, production.TRIM_TEMP)[1]
    (folder / "model_fit.json").write_text(json.dumps({"corner": fitted, "trim": trim_fitted}, indent=1))

    # the model's own production trim, held at the corner
    array = model.ModelArray(session)
    array.parameters(trim_fitted, fitted)
    qtrim, step, trim_code, search_error = array.search()

    macro = model.MacroWithModel(session, corner.header, corner.netlist, corner.vdd, CARD)
    model.alter_card(session, CARD, fitted)
    figures, errors = {}, {}
    centre = int(np.argmin(np.abs(BAND_HZ - CENTRE_HZ)))
    for label, codes in (("untrimmed", (QTRIM_MID, 0)), ("trimmed", (qtrim, trim_code))):
        transistors, beside = compare(macro, array, *codes)
        transistor_error, _ = phase.worst_rms_phase_error(transistors, BAND_HZ)
        model_error, _ = phase.worst_rms_phase_error(beside, BAND_HZ)
        errors[label] = (model_error, transistor_error)
        figures[f"transistor_error_{label}_deg"] = transistor_error
        figures[f"model_error_{label}_deg"] = model_error
        figures[f"transistor_gain_{label}_db"] = phase.gain_figures(transistors[:, centre:centre + 1])[0]
        figures[f"model_gain_{label}_db"] = phase.gain_figures(beside[:, centre:centre + 1])[0]

    # The block chain is the instance the model was fitted from, mismatch draw included, so the
    # model is held against it state by state. The macro above is a second draw of the same part.
    chain.supply(corner.vdd)
    chain.temperature(corner.temp)
    worst = (0.0, 0.0, 0.0)
    for label, (qtrim_code, code) in (("untrimmed", (QTRIM_MID, 0)), ("trimmed", (qtrim, trim_code))):
        on_chain = chain_states(chain, qtrim_code, code, BAND_HZ)
        rms, low, high = state_agreement(array.sweep(qtrim_code, code, BAND_HZ), on_chain)
        figures[f"chain_error_{label}_deg"] = phase.worst_rms_phase_error(on_chain, BAND_HZ)[0]
        figures[f"state_agreement_{label}_deg"] = rms
        worst = (max(worst[0], rms), min(worst[1], low), max(worst[2], high))
    figures["state_agreement_deg"], figures["state_difference_min_deg"], figures["state_difference_max_deg"] = worst
    session.close()

    differences, figures["agreement_deg"] = agreement(errors)
    figures.update({f"agreement_{label}_deg": value for label, value in differences.items()})
    figures["dac_sum_error_pct"] = model_fit.dac_sum_error_pct(dac_points(data))
    figures["dac_unit_error_pct"] = model_fit.dac_unit_error_pct(fitted)
    figures["iref_ua"] = data.reference[model_fit.Setting(8)] * 1e6
    figures.update(residuals)
    print(f"model trim at {production.TRIM_VDD} V and {production.TRIM_TEMP:g} C: QTRIM {qtrim} "
          f"(0-to-4 step {step:.2f} deg), TRIM {trim_code} (error {search_error:.2f} deg at 2.45 GHz)")
    print(f"qtrim_code = {qtrim}")
    print(f"trim_code = {trim_code}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"ac_runs = {chain.runs + macro.runs}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, model_fit.FitError, ValueError) as problem:
        sys.exit(f"model bench: {problem}")
