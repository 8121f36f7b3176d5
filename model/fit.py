import math
import os

# one thread per fit, like the measurements
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np
from scipy.optimize import least_squares

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
CELSIUS_ZERO = 273.15
TNOM = 27.0
MIN_POINTS = 5

# TRIM[3:0], two's complement
TRIM_BITS = 4
TRIM_CODES = range(-2 ** (TRIM_BITS - 1), 2 ** (TRIM_BITS - 1))
# logic threshold width of tacref.va (vsmooth)
LOGIC_SMOOTH = 0.05
# a step under this share of the string means the pins never reached the tap tree
MIN_STEP = 1e-6


class FitError(Exception):
    pass


def thermal_voltage(temp_c):
    return BOLTZMANN * (np.asarray(temp_c, dtype=float) + CELSIUS_ZERO) / CHARGE


def saturation_current(temp_c, is0, eg, xti, nf, tnom=TNOM):
    ratio = (np.asarray(temp_c, dtype=float) + CELSIUS_ZERO) / (tnom + CELSIUS_ZERO)
    return is0 * ratio ** (xti / nf) * np.exp(eg / (nf * thermal_voltage(temp_c)) * (ratio - 1.0))


def base_emitter_voltage(current, temp_c, pnp):
    is_t = saturation_current(temp_c, pnp["is0"], pnp["eg"], pnp["xti"], pnp["nf"])
    return pnp["nf"] * thermal_voltage(temp_c) * np.log(current / is_t + 1.0)


def resistance(temp_c, r0, tc1, tc2, tnom=TNOM):
    dt = np.asarray(temp_c, dtype=float) - tnom
    return r0 * (1.0 + tc1 * dt + tc2 * dt * dt)


def _check_series(temp_c, *series):
    temp_c = np.asarray(temp_c, dtype=float)
    if temp_c.ndim != 1 or temp_c.size < MIN_POINTS:
        raise FitError(f"need at least {MIN_POINTS} temperatures, have {temp_c.size}")
    if np.any(np.diff(temp_c) <= 0):
        raise FitError("temperatures do not increase")
    for values in series:
        values = np.asarray(values, dtype=float)
        if values.shape != temp_c.shape:
            raise FitError(f"{values.size} values against {temp_c.size} temperatures")
        if not np.all(np.isfinite(values)):
            raise FitError("non-finite value in the fit data")
        if np.any(values <= 0):
            raise FitError("a value that must be positive is not")
    return temp_c


def fit_pnp(temp_c, currents, vbe):
    # Ie = Is(T) exp(VBE / (nf VT)) through every current and temperature at once
    if len(currents) < 2 or len(currents) != len(vbe):
        raise FitError("the pnp fit needs VBE at two currents or more")
    temp_c = _check_series(temp_c, *vbe)
    currents = [float(current) for current in currents]
    if min(currents) <= 0 or len(set(currents)) != len(currents):
        raise FitError("pnp currents must be positive and distinct")

    vt = thermal_voltage(temp_c)
    low, high = np.argmin(currents), np.argmax(currents)
    slope = (np.asarray(vbe[high]) - np.asarray(vbe[low])) / (vt * math.log(currents[high] / currents[low]))
    nf_start = float(np.mean(slope))
    if not 0.5 < nf_start < 2.0:
        raise FitError(f"VBE moves {nf_start:.3g} VT per e-fold of current, not a junction")
    nominal = int(np.argmin(np.abs(temp_c - TNOM)))
    is_start = currents[low] / math.exp(vbe[low][nominal] / (nf_start * vt[nominal]))

    def residual(x):
        pnp = {"is0": math.exp(x[0]), "eg": x[1], "xti": x[2], "nf": x[3]}
        return np.concatenate([base_emitter_voltage(current, temp_c, pnp) - np.asarray(values)
                               for current, values in zip(currents, vbe)]) * 1e3

    start = [math.log(is_start), 1.12, 3.0, nf_start]
    result = least_squares(residual, start, x_scale=[1.0, 0.01, 0.1, 0.001], xtol=1e-14, ftol=1e-14,
                           gtol=1e-14, max_nfev=2000)
    if not result.success:
        raise FitError(f"pnp fit did not converge: {result.message}")
    pnp = {"is0": math.exp(result.x[0]), "eg": float(result.x[1]), "xti": float(result.x[2]),
           "nf": float(result.x[3])}
    pnp["rms_mv"] = float(np.sqrt(np.mean(result.fun ** 2)))
    return pnp


def fit_resistor(temp_c, values):
    temp_c = _check_series(temp_c, values)
    c2, c1, c0 = np.polyfit(temp_c - TNOM, values, 2)
    fitted = resistance(temp_c, c0, c1 / c0, c2 / c0)
    relative = float(np.max(np.abs(fitted / values - 1.0)))
    return {"r0": float(c0), "tc1": float(c1 / c0), "tc2": float(c2 / c0), "worst": relative}


def trim_bits(code):
    # TRIM3 first, as the pins are ordered
    if int(code) != code or code not in TRIM_CODES:
        raise FitError(f"trim code {code} is outside {TRIM_CODES.start} to {TRIM_CODES.stop - 1}")
    word = int(code) % 2 ** TRIM_BITS
    return [(word >> bit) & 1 for bit in reversed(range(TRIM_BITS))]


def decode_trim(pins, supply, smooth=LOGIC_SMOOTH):
    # as tacref.va reads the pins: each bit at half the supply, the MSB weighing -8
    levels = [0.5 * (1.0 + np.tanh((np.asarray(pin, dtype=float) - 0.5 * supply) / smooth)) for pin in pins]
    if len(levels) != TRIM_BITS:
        raise FitError(f"{len(levels)} trim pins, not {TRIM_BITS}")
    weights = [-2 ** (TRIM_BITS - 1)] + [2 ** bit for bit in reversed(range(TRIM_BITS - 1))]
    return sum(weight * level for weight, level in zip(weights, levels))


def tap_at_code(parameters, code):
    if not code:
        return parameters["tap_a"]
    return parameters["tap_a"] + code * parameters["delta"]


def fit_step(codes, taps):
    # straight line of the A tap against the code at each temperature; the slope is delta
    codes = [float(code) for code in codes]
    if len(codes) < 2 or len(set(codes)) != len(codes) or len(taps) != len(codes):
        raise FitError("the step fit needs the tap at two distinct codes or more")
    try:
        taps = np.array([np.asarray(tap, dtype=float) for tap in taps])
    except ValueError:
        raise FitError("the taps at each code must cover the same temperatures") from None
    if taps.ndim == 1:
        taps = taps[:, np.newaxis]
    if not np.all(np.isfinite(taps)):
        raise FitError("non-finite tap in the step fit")
    if np.any(taps <= 0) or np.any(taps > 1):
        raise FitError("a tap lies outside its string")
    codes = np.array(codes)
    centred = codes - codes.mean()
    slope = centred @ (taps - taps.mean(axis=0)) / (centred @ centred)
    if np.max(np.abs(slope)) < MIN_STEP:
        raise FitError("the A tap does not move with the trim code")
    line = taps.mean(axis=0) + np.outer(centred, slope)
    return {"delta": slope, "worst": float(np.max(np.abs(taps - line)))}


def junctions(parameters):
    return [{"is0": parameters[f"is{unit}"], "eg": parameters[f"eg{unit}"], "xti": parameters[f"xti{unit}"],
             "nf": parameters[f"nf{unit}"]} for unit in ("1", "2")]


def core_solution(temp_c, parameters, passes=12, code=0):
    # the amplifier holds tap_a V(A) - tap_b V(B) at its offset; Q1 takes the first branch
    # less its string's share, Q2 the second branch less its own, and dVBE drops across R2;
    # every term moves with the currents only through a logarithm, so a few passes settle it
    q1, q2 = junctions(parameters)
    r2 = resistance(temp_c, parameters["r2"], parameters["r2_tc1"], parameters["r2_tc2"])
    rs_a = resistance(temp_c, parameters["rs_a"], parameters["rs_a_tc1"], parameters["rs_a_tc2"])
    rs_b = resistance(temp_c, parameters["rs_b"], parameters["rs_b_tc1"], parameters["rs_b_tc2"])
    tap_b, vos, copy_a = (parameters[name] for name in ("tap_b", "vos", "copy_a"))
    tap_a = tap_at_code(parameters, code)

    vt = thermal_voltage(temp_c)
    is1 = saturation_current(temp_c, q1["is0"], q1["eg"], q1["xti"], q1["nf"])
    is2 = saturation_current(temp_c, q2["is0"], q2["eg"], q2["xti"], q2["nf"])
    iq2 = q1["nf"] * vt * np.log(is2 / is1) / r2
    va = base_emitter_voltage(iq2, temp_c, q1)
    for _ in range(passes):
        vb = (tap_a * va - vos) / tap_b
        iq1 = copy_a * (iq2 + vb / rs_b) - va / rs_a
        if np.any(iq1 <= 0):
            raise FitError("the core equations found no working point")
        va = base_emitter_voltage(iq1, temp_c, q1)
        vb = (tap_a * va - vos) / tap_b
        iq2 = (vb - base_emitter_voltage(iq2, temp_c, q2)) / r2
        if np.any(iq2 <= 0):
            raise FitError("the core equations found no working point")
    return {"va": va, "vb": vb, "iq1": iq1, "iq2": iq2, "branch": iq2 + vb / rs_b}


def area_ratio(temp_c, parameters):
    # the ratio that an ideal pair would need for the same dVBE at the working current
    q1, q2 = junctions(parameters)
    current = core_solution(temp_c, parameters)["iq2"]
    dvbe = base_emitter_voltage(current, temp_c, q1) - base_emitter_voltage(current, temp_c, q2)
    return np.exp(dvbe / (q1["nf"] * thermal_voltage(temp_c)))


def branch_current(temp_c, parameters, code=0):
    return core_solution(temp_c, parameters, code=code)["branch"]


def reference_voltage(temp_c, parameters, code=0):
    # the model's equations as in tacref.va, for studies that need no simulator
    rout = resistance(temp_c, parameters["rout"], parameters["rout_tc1"], parameters["rout_tc2"])
    return parameters["copy_vref"] * branch_current(temp_c, parameters, code) * rout

