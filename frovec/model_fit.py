"""Parameters of models/frovec.va fitted from the block runs of one corner."""

import numpy as np
from scipy.optimize import least_squares

from .model_blocks import UNITS, Setting, steering

FULL_SCALE_A = 160e-6
# a path below this share of the full scale has no pair current left, only its leak
OFF_SHARE = 1e-3

# Values of the schematic that the fit takes as they are. r_load only sets the scale of the VGA
# transconductances, which are fitted against it. The QAF runs can't tell a QTRIM switch's
# resistance from its branch's, so the unit switch is held at its on-resistance at tt and
# r_unit takes the rest.
FIXED = {
    "i_full": FULL_SCALE_A, "r_balun": 80.0, "l_qaf": 1.59e-9, "q_coil": 8.0, "f_coil": 2.45e9, "r_switch": 100.0,
    "r_load": 500.0, "v_out_cm": 0.75, "x_off": OFF_SHARE,
}

# AC settings of the block runs: every split with both Q polarities, the trim's ends at the
# 22.5-deg splits, and QTRIM across its range at the 45-deg split
SPLITS = [(units, 0) for units in (0, 4, 8, 12, 16)] + [(units, trim) for units in (4, 12) for trim in (7, -8)]
QTRIM_CODES = (0, 4, 12, 15)
# DAC operating points: each group alone, the phase table's splits and the trim's ends
DAC_SETTINGS = [Setting(units) for units in (0, 1, 2, 4, 8, 12, 16)] + [Setting(8, trim=7), Setting(8, trim=-8)]
PHASE_SPLITS = [0, 4, 8, 12, 16, 12, 8, 4]


class FitError(ValueError):
    pass


def ac_settings():
    settings = [Setting(units, sq=polarity, trim=trim) for units, trim in SPLITS for polarity in (1, 0)]
    return settings + [Setting(8, qtrim=code) for code in QTRIM_CODES]


# DAC

def group_flags(setting):
    """ST[4:0] of a setting as floats, group 0 first."""
    return np.array(steering(setting.units_q), dtype=float)


def dac_currents(parameters, setting):
    """IDAC_I and IDAC_Q of the model at a setting, as models/frovec.va computes them."""
    groups = np.array([parameters[f"i_group{index}"] for index in range(5)])
    flags = group_flags(setting)
    to_q = float(flags @ groups)
    to_i = float(groups.sum()) - to_q
    magnitude = abs(setting.trim)
    if setting.trim > 0:
        return to_i + magnitude * parameters["i_trim_source"], to_q - magnitude * parameters["i_trim_sink"]
    return to_i - magnitude * parameters["i_trim_sink"], to_q + magnitude * parameters["i_trim_source"]


def fit_dac(points):
    """Group currents from the TRIM 0 points, then trim source and sink per LSB from the others.

    points maps a Setting to the measured (IDAC_I, IDAC_Q) in amperes.
    """
    for setting, currents in points.items():
        if len(currents) != 2 or not all(np.isfinite(currents)):
            raise FitError(f"the DAC point at {setting} is not two finite currents")
    plain = {setting: currents for setting, currents in points.items() if setting.trim == 0}
    if len(plain) < 5:
        raise FitError("the DAC fit needs at least five steering codes at TRIM 0")
    rows, values = [], []
    for setting, (current_i, current_q) in plain.items():
        flags = group_flags(setting)
        rows += [1.0 - flags, flags]
        values += [current_i, current_q]
    groups, *_ = np.linalg.lstsq(np.array(rows), np.array(values), rcond=None)
    if np.linalg.matrix_rank(np.array(rows)) < 5:
        raise FitError("the steering codes do not separate the five groups")
    parameters = {f"i_group{index}": float(groups[index]) for index in range(5)}

    source, sink = [], []
    for setting, (current_i, current_q) in points.items():
        if setting.trim == 0:
            continue
        base = Setting(setting.units_q)
        if base not in plain:
            raise FitError(f"no TRIM 0 point at {setting.units_q} units for the trim at {setting.trim}")
        delta_i = current_i - plain[base][0]
        delta_q = current_q - plain[base][1]
        magnitude = abs(setting.trim)
        gained, lost = (delta_i, delta_q) if setting.trim > 0 else (delta_q, delta_i)
        source.append(gained / magnitude)
        sink.append(-lost / magnitude)
    if not source:
        raise FitError("the DAC fit needs a trim point")
    parameters["i_trim_source"] = float(np.mean(source))
    parameters["i_trim_sink"] = float(np.mean(sink))
    return parameters


GROUP_UNITS = (1, 1, 2, 4, 8)


def dac_unit_error_pct(parameters):
    """Worst |I_group / (its units x the mean unit current) - 1| over the five fitted groups, in percent."""
    groups = np.array([parameters.get(f"i_group{index}", np.nan) for index in range(len(GROUP_UNITS))])
    if not np.all(np.isfinite(groups)) or groups.sum() <= 0:
        raise FitError("the DAC fit gave no usable group currents")
    unit = groups.sum() / sum(GROUP_UNITS)
    return float(np.max(np.abs(groups / (np.array(GROUP_UNITS) * unit) - 1.0)) * 100.0)


def dac_sum_error_pct(points):
    """Worst |IDAC_I + IDAC_Q - 160 uA| over the 16 phase states at TRIM 0, in percent.

    points maps the number of units on Q to the measured (IDAC_I, IDAC_Q).
    """
    errors = []
    for state in range(16):
        units = PHASE_SPLITS[state % 8]
        if units not in points:
            raise FitError(f"no DAC point at {units} units on Q (state {state})")
        current_i, current_q = points[units]
        if not (np.isfinite(current_i) and np.isfinite(current_q)):
            raise FitError(f"the DAC point at {units} units is not finite")
        errors.append(abs(current_i + current_q - FULL_SCALE_A) / FULL_SCALE_A * 100.0)
    return float(max(errors))


# QAF network

def _node_solve(size, stamps, drive):
    """Node voltages of a network of two-terminal admittances; index -1 is ground."""
    matrix = np.zeros((size, size), dtype=complex)
    for first, second, admittance in stamps:
        for node, other in ((first, second), (second, first)):
            if node >= 0:
                matrix[node, node] += admittance
                if other >= 0:
                    matrix[node, other] -= admittance
    return np.linalg.solve(matrix, drive)


QAF_NODES = ["qafp", "qafn", "ip", "in", "qp", "qn"] + [
    f"{end}{chain}{bit}" for chain in (1, 2) for bit in range(4) for end in "st"]


def qaf_network(parameters, qtrim, load_i, load_q, omega):
    """V(ip, in), V(qp, qn) and V(qafp, qafn) for 0.5 A into qafp and out of qafn, as models/frovec.va wires it.

    load_i and load_q are the VGA input admittances of each output node (complex, one per omega).
    """
    index = {name: number for number, name in enumerate(QAF_NODES)}
    ground = -1
    r_coil = 2 * np.pi * parameters["f_coil"] * parameters["l_qaf"] / parameters["q_coil"]
    results = []
    for column, w in enumerate(np.atleast_1d(omega)):
        stamps = []

        def add(first, second, admittance):
            stamps.append((index[first], ground if second == "0" else index[second], admittance))

        for node in ("qafp", "qafn"):
            add(node, "0", 1 / parameters["r_balun"] + 1j * w * parameters["c_balun"])
        add("qafp", "qp", 1j * w * parameters["c_qaf"])
        add("qafn", "qn", 1j * w * parameters["c_qaf"])
        add("ip", "qafp", 1 / (r_coil + 1j * w * parameters["l_qaf"]))
        add("in", "qafn", 1 / (r_coil + 1j * w * parameters["l_qaf"]))
        for chain, (start, end) in ((1, ("qp", "in")), (2, ("qn", "ip"))):
            add(start, end, parameters["g_base"])
            for bit in range(4):
                weight = 2.0 ** bit
                on = (qtrim >> bit) & 1
                near, far = f"s{chain}{bit}", f"t{chain}{bit}"
                add(start, near, 2 * weight / parameters["r_unit"])
                add(far, end, 2 * weight / parameters["r_unit"])
                if on:
                    add(near, far, weight / parameters["r_switch"])
                switch_c = parameters["c_switch_on"] if on else parameters["c_switch_off"]
                add(near, "0", 1j * w * weight * switch_c)
                add(far, "0", 1j * w * weight * switch_c)
        for node, load in (("ip", load_i), ("in", load_i), ("qp", load_q), ("qn", load_q)):
            add(node, "0", np.atleast_1d(load)[column] + 1j * w * parameters["c_node"])
        drive = np.zeros(len(QAF_NODES), dtype=complex)
        drive[index["qafp"]], drive[index["qafn"]] = 0.5, -0.5
        volts = _node_solve(len(QAF_NODES), stamps, drive)
        results.append((volts[index["ip"]] - volts[index["in"]], volts[index["qp"]] - volts[index["qn"]],
                        volts[index["qafp"]] - volts[index["qafn"]]))
    results = np.array(results)
    return results[:, 0], results[:, 1], results[:, 2]


def input_load(parameters, path, share, omega):
    """Admittance of one VGA input node of a path at a share x of the full DAC current, c_node left out."""
    capacitance = parameters[f"c_in_{path}0"] + parameters[f"c_in_{path}1"] * share + parameters[f"c_in_{path}2"] * share ** 2
    conductance = parameters[f"g_in_{path}0"] + parameters[f"g_in_{path}1"] * share + parameters[f"g_in_{path}2"] * share ** 2
    return conductance + 1j * np.asarray(omega) * capacitance


def fit_loads(points, omega):
    """Quadratic C and G of each path's input against its share, from measured admittances per node.

    points maps a path ('i' or 'q') to a list of (share, admittances over omega).
    """
    parameters = {}
    for path in ("i", "q"):
        if len(points.get(path, [])) < 3:
            raise FitError(f"the load fit of path {path} needs three shares or more")
        shares = np.array([share for share, _ in points[path]])
        loads = np.array([np.asarray(admittance) for _, admittance in points[path]])
        basis = np.column_stack([np.ones_like(shares), shares, shares ** 2])
        capacitance = np.mean(loads.imag / np.asarray(omega)[None, :], axis=1)
        conductance = np.mean(loads.real, axis=1)
        for name, values in (("c_in", capacitance), ("g_in", conductance)):
            coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
            for order in range(3):
                parameters[f"{name}_{path}{order}"] = float(coefficients[order])
    return parameters


QAF_FITTED = ["c_qaf", "g_base", "r_unit", "c_switch_on", "c_switch_off", "c_node"]
QAF_START = [2.66e-12, 13.6e-3, 936.0, 15e-15, 7e-15, 30e-15]
QAF_LOW = [1e-12, 1e-3, 100.0, 0.0, 0.0, 0.0]
QAF_HIGH = [6e-12, 50e-3, 5000.0, 200e-15, 200e-15, 500e-15]


def _ratio_residuals(model, measured):
    ratio = np.asarray(model) / np.asarray(measured)
    return np.concatenate([np.log(np.abs(ratio)), np.angle(ratio)])


def fit_qaf(cases, parameters, omega):
    """QAF values from V(ip, in) and V(qp, qn) over V(qafp, qafn), with the fitted VGA loads in place.

    cases is a list of (qtrim, share_i, share_q, vi_over_vin, vq_over_vin).
    """
    if len(cases) < 3:
        raise FitError("the QAF fit needs three cases or more")
    scale = np.array(QAF_START)

    def residuals(vector):
        trial = dict(parameters, **dict(zip(QAF_FITTED, vector * scale)))
        parts = []
        for qtrim, share_i, share_q, vi, vq in cases:
            model_i, model_q, model_in = qaf_network(trial, qtrim, input_load(trial, "i", share_i, omega),
                                                     input_load(trial, "q", share_q, omega), omega)
            parts += [_ratio_residuals(model_i / model_in, vi), _ratio_residuals(model_q / model_in, vq)]
        return np.concatenate(parts)

    solution = least_squares(residuals, np.ones(len(scale)), bounds=(np.array(QAF_LOW) / scale, np.array(QAF_HIGH) / scale))
    if not solution.success:
        raise FitError(f"the QAF fit did not converge: {solution.message}")
    fitted = dict(zip(QAF_FITTED, (solution.x * scale).tolist()))
    return fitted, float(np.degrees(np.max(np.abs(solution.fun))))


def fit_balun(cases, parameters, omega):
    """Balun gm, lag and output capacitance from V(qafp, qafn) over V(RF_IN).

    cases is a list of (qtrim, share_i, share_q, vin_over_rf).
    """
    scale = np.array([0.05, 10e-12, 0.3e-12])

    def residuals(vector):
        trial = dict(parameters, gm_balun=vector[0] * scale[0], tau_balun=vector[1] * scale[1], c_balun=vector[2] * scale[2])
        parts = []
        for qtrim, share_i, share_q, measured in cases:
            _, _, model_in = qaf_network(trial, qtrim, input_load(trial, "i", share_i, omega),
                                         input_load(trial, "q", share_q, omega), omega)
            model = trial["gm_balun"] * model_in / (1 + 1j * omega * trial["tau_balun"])
            parts.append(_ratio_residuals(model, measured))
        return np.concatenate(parts)

    solution = least_squares(residuals, np.ones(3), bounds=([0, 0, 0], [20, 20, 20]))
    if not solution.success:
        raise FitError(f"the balun fit did not converge: {solution.message}")
    values = solution.x * scale
    return {"gm_balun": float(values[0]), "tau_balun": float(values[1]), "c_balun": float(values[2])}


def fit_rf_input(responses, omega, source_ohm=50.0):
    """Shunt G and C at RF_IN from V(RF_IN) behind the source resistance, with 1 V open circuit."""
    voltages = np.array([np.asarray(response) for response in responses])
    if not np.all(np.isfinite(voltages)) or np.any(voltages == 0):
        raise FitError("the RF_IN voltage is zero or not finite")
    admittance = (1 - voltages) / (source_ohm * voltages)
    return {"g_rf_in": float(np.mean(admittance.real)), "c_rf_in": float(np.mean(admittance.imag / omega))}


# VGA paths, shared load and buffer

PATH_FITTED = ["gm_full", "power", "bend", "tau_quad", "lead", "g_leak", "c_leak"]


def path_admittance(parameters, path, share, omega):
    """Transconductance of one path from its QAF output to the shared load, leak included."""
    omega = np.asarray(omega)
    leak = parameters[f"g_leak_{path}"] + 1j * omega * parameters[f"c_leak_{path}"]
    if share <= OFF_SHARE:
        return leak
    bend = parameters[f"bend_{path}"]
    gm = parameters[f"gm_full_{path}"] * share ** parameters[f"power_{path}"] * (1 + bend * share) / (1 + bend)
    tau = parameters[f"tau_quad_{path}"] / np.sqrt(share)
    return gm * (1 + 1j * omega * parameters[f"lead_{path}"]) / (1 + 1j * omega * tau) + leak


def load_response(parameters, omega):
    """Shared load with the excess delay, from the summed path current to the VGA output."""
    omega = np.asarray(omega)
    load = parameters["r_load"] / (1 + 1j * omega * parameters["r_load"] * parameters["c_load"])
    half = 0.5 * parameters["tau_delay"]
    return load * (1 - 1j * omega * half) / (1 + 1j * omega * half)


def fit_vga(points, parameters, omega):
    """Path laws, leaks, load capacitance and delay from the path responses V(VGA out) / V(QAF out).

    points maps a path to a list of (share, responses over omega); a share of zero is the leak.
    """
    for path in ("i", "q"):
        shares = [share for share, _ in points.get(path, [])]
        if len(shares) < 5 or min(shares) > OFF_SHARE:
            raise FitError(f"path {path} needs its leak point and four shares or more")
    common = ["c_load", "tau_delay"]
    names = common + [f"{name}_{path}" for path in ("i", "q") for name in PATH_FITTED]
    full = {path: max(points[path], key=lambda item: item[0])[1] for path in ("i", "q")}
    start = {"c_load": 50e-15, "tau_delay": 20e-12}
    middle = len(omega) // 2
    load = load_response(dict(parameters, **start), omega)[middle]
    for path in ("i", "q"):
        leak = min(points[path], key=lambda item: item[0])[1][middle] / load
        start.update({f"gm_full_{path}": abs(full[path][middle] / load), f"power_{path}": 0.85, f"bend_{path}": 0.0,
                      f"tau_quad_{path}": 7e-12, f"lead_{path}": 0.0, f"g_leak_{path}": float(leak.real),
                      f"c_leak_{path}": float(leak.imag / omega[middle])})
    scale = {name: (abs(start[name]) or 1.0) for name in names}
    scale.update({f"{kind}_{path}": size for path in ("i", "q")
                  for kind, size in (("lead", 10e-12), ("g_leak", 1e-4), ("c_leak", 1e-14), ("bend", 1.0), ("power", 1.0))})
    low = {name: -np.inf for name in names}
    high = {name: np.inf for name in names}
    for name in ("c_load", "tau_delay") + tuple(f"{kind}_{path}" for kind in ("gm_full", "tau_quad") for path in "iq"):
        low[name] = 0.0
    for path in ("i", "q"):
        low[f"bend_{path}"] = -0.9

    def trial_of(vector):
        return dict(parameters, **{name: value * scale[name] for name, value in zip(names, vector)})

    def residuals(vector):
        trial = trial_of(vector)
        load = load_response(trial, omega)
        parts = [_ratio_residuals(load * path_admittance(trial, path, share, omega), response)
                 for path in ("i", "q") for share, response in points[path]]
        return np.concatenate(parts)

    vector = np.array([start[name] / scale[name] for name in names])
    bounds = (np.array([low[name] / scale[name] for name in names]), np.array([high[name] / scale[name] for name in names]))
    solution = least_squares(residuals, np.clip(vector, bounds[0] + 1e-9, bounds[1] - 1e-9), bounds=bounds, x_scale="jac")
    if not solution.success:
        raise FitError(f"the VGA fit did not converge: {solution.message}")
    fitted = {name: float(value) for name, value in trial_of(solution.x).items() if name in names}
    return fitted, float(np.degrees(np.max(np.abs(solution.fun))))


def fit_buffer(responses, omega):
    """Gain and pole of the buffer from V(out) / V(VGA out)."""
    responses = [np.asarray(response) for response in responses]

    def residuals(vector):
        model = vector[0] / (1 + 1j * omega / (2 * np.pi * vector[1] * 1e10))
        return np.concatenate([_ratio_residuals(model, response) for response in responses])

    solution = least_squares(residuals, [0.9, 1.2], bounds=([0.01, 0.05], [10, 100]))
    if not solution.success:
        raise FitError(f"the buffer fit did not converge: {solution.message}")
    return {"a_buffer": float(solution.x[0]), "f_buffer": float(solution.x[1] * 1e10)}


# linearity from the pairs' operating points

def linear_range(gm_over_id):
    """Input amplitude scale of a tanh pair whose third-order term matches a square-law pair at this gm/ID."""
    if not gm_over_id > 0:
        raise FitError(f"gm/ID of {gm_over_id} gives no linear range")
    return float(np.sqrt(8.0 / 3.0) * 2.0 / gm_over_id)


def fit_linearity(gm_over_id):
    """Linear ranges of the balun and of a VGA path, whose range follows sqrt(w^2 + (f^2 - w^2) x) with its share x.

    gm_over_id holds the balun pair's and the VGA pair's at full share and at a quarter.
    """
    full = linear_range(gm_over_id["vga_full"])
    quarter = linear_range(gm_over_id["vga_quarter"])
    weak_squared = (quarter ** 2 - 0.25 * full ** 2) / 0.75
    if weak_squared <= 0:
        raise FitError("the VGA pair's linear range grows faster than the square root of its current")
    return {"v_lin_balun": linear_range(gm_over_id["balun"]), "v_lin_full": full, "v_lin_weak": float(np.sqrt(weak_squared))}


def path_responses(data, units_q, trim):
    """V(VGA out) over V(QAF out) of the I and Q paths at one split, from the runs with both Q polarities."""
    first, second = data.ac[Setting(units_q, sq=1, trim=trim)], data.ac[Setting(units_q, sq=0, trim=trim)]
    path_i = np.zeros(len(data.frequencies), dtype=complex)
    path_q = np.zeros(len(data.frequencies), dtype=complex)
    for column in range(len(data.frequencies)):
        matrix = np.array([[first["vi"][column], first["vq"][column]], [second["vi"][column], -second["vq"][column]]])
        path_i[column], path_q[column] = np.linalg.solve(matrix, [first["vga"][column], second["vga"][column]])
    return path_i, path_q


def fit_all(data):
    """Every parameter of the model from one corner's block data, with the worst residual of each fit."""
    omega = 2 * np.pi * np.asarray(data.frequencies)
    parameters = dict(FIXED)
    parameters.update(fit_dac(data.dac))

    def shares(setting):
        current_i, current_q = dac_currents(parameters, setting)
        return current_i / FULL_SCALE_A, current_q / FULL_SCALE_A

    load_points = {"i": [], "q": []}
    vga_points = {"i": [], "q": []}
    for units, trim in SPLITS:
        share_i, share_q = shares(Setting(units, trim=trim))
        run = data.ac[Setting(units, trim=trim)]
        load_points["i"].append((share_i, run["ii"] / (run["vi"] / 2)))
        load_points["q"].append((share_q, run["iq"] / (run["vq"] / 2)))
        path_i, path_q = path_responses(data, units, trim)
        vga_points["i"].append((0.0 if units == UNITS else share_i, path_i))
        vga_points["q"].append((0.0 if units == 0 else share_q, path_q))
    parameters.update(fit_loads(load_points, omega))

    qaf_cases = []
    balun_cases = []
    for setting in [Setting(units) for units in (0, 4, 8, 12, 16)] + [Setting(8, qtrim=code) for code in QTRIM_CODES]:
        run = data.ac[setting]
        share_i, share_q = shares(setting)
        qaf_cases.append((setting.qtrim, share_i, share_q, run["vi"] / run["qaf_in"], run["vq"] / run["qaf_in"]))
        balun_cases.append((setting.qtrim, share_i, share_q, run["qaf_in"] / run["rf"]))
    parameters["c_balun"] = 0.3e-12
    qaf, qaf_residual = fit_qaf(qaf_cases, parameters, omega)
    parameters.update(qaf)
    parameters.update(fit_balun(balun_cases, parameters, omega))
    parameters.update(fit_rf_input([run["rf"] for run in data.ac.values()], omega))

    vga, vga_residual = fit_vga(vga_points, parameters, omega)
    parameters.update(vga)
    parameters.update(fit_buffer([run["out"] / run["vga"] for run in data.ac.values()], omega))

    parameters.update(fit_linearity(data.gm_over_id))
    residuals = {"qaf_fit_residual_deg": qaf_residual, "vga_fit_residual_deg": vga_residual}
    return parameters, residuals

