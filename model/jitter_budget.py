# jitter_budget.py  Random-jitter budget from device noise and sensitivities
# ==============================================================================
#
# Each block's noise comes from .noise at its bias point, turns into a timing error of the
# edges it moves, and reaches the output through the loop. The output's in-band phase is the
# mean of the rising edges in a reference period (the set taps). Tap-to-tap differences sit at
# offsets near the reference frequency, outside the band. The reference is taken as clean.
#
# The PFD compares tb8 with tb0r once a period. A timing disturbance e in that comparison
# moves every stage by the same amount and the mean set tap by -m H e, where m is the mean of
# (tap + 1) / 8 over the set taps and H is the DLL's closed loop (see closed_loop).
#
# A noise current that acts only while an edge is made is seen once a period, averaged over a
# window tau. Its flicker part passes as it is. Its white part W aliases into the band as
# W T / tau, since the sum of sinc^2 over the aliases is exactly T / tau for tau <= T.

import sys
import pathlib

import numpy as np
from scipy.integrate import trapezoid

# ---- band and output -------------------------------------------------------------

F_LOW = 1e4
F_HIGH = 1e8
POINTS = 801
SET_TAPS = (0, 2, 4, 6)
STAGES = 9

# ---- gate crossings per block (inverter-equivalent) ---------------------------------

CROSSINGS = {
    "refbuf_shared": 2,
    "refbuf_line": 4,
    "refbuf_replica": 4,
    "pfd_path": 4,
    "combiner_tap": 3,
    "combiner_shared": 1,
    "outbuf": 4,
}

SCALARS = (
    "fref", "beta", "vdd", "code", "vc", "stage_delay", "s_n", "s_p",
    "i_n", "i_p", "gm_n", "gm_p", "i_dev_n", "i_dev_p", "i_dev_cn", "i_dev_cp",
    "icp", "t_on", "slew_tap", "slew_gate", "tv2i",
)
SPECTRA = ("rail_n", "rail_p", "rail_np", "pump", "dev_n", "dev_p", "dev_cn", "dev_cp", "inv")
TEXT = ("corner",)
SOURCES = ("line", "v2i_bias", "pump", "pfd", "tapbuf", "refbuf", "combiner", "outbuf")


class BudgetError(Exception):
    pass


# ---- inputs ---------------------------------------------------------------------------

# Frequency and noise density (unit/sqrt(Hz)) as written by ngspice's wrdata
def read_spectrum(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise BudgetError(f"spectrum {path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        try:
            values = [float(x) for x in fields]
        except ValueError:
            raise BudgetError(f"{path}:{number}: not a number in '{line.strip()}'")
        if len(values) != 2:
            raise BudgetError(f"{path}:{number}: expected frequency and density")
        rows.append(values)
    if len(rows) < 2:
        raise BudgetError(f"{path}: fewer than two points")
    data = np.array(rows)
    f, density = data[:, 0], data[:, 1]
    if not np.all(np.isfinite(data)) or np.any(f <= 0) or np.any(density < 0):
        raise BudgetError(f"{path}: a frequency or density is not finite and positive")
    if np.any(np.diff(f) <= 0):
        raise BudgetError(f"{path}: frequencies do not rise")
    return f, density


def read_inputs(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise BudgetError(f"inputs {path} are missing")
    raw = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        key, sep, value = line.partition("=")
        key, value = key.strip(), value.strip()
        if not sep or not key or not value or " " in key:
            raise BudgetError(f"{path}:{number}: not 'name = value': '{line.strip()}'")
        if key in raw:
            raise BudgetError(f"{path}:{number}: {key} given twice")
        raw[key] = value
    inputs = {}
    for key in SCALARS:
        if key not in raw:
            raise BudgetError(f"{path}: {key} is missing")
        try:
            inputs[key] = float(raw[key])
        except ValueError:
            raise BudgetError(f"{path}: {key} = '{raw[key]}' is not a number")
        if not np.isfinite(inputs[key]):
            raise BudgetError(f"{path}: {key} is not finite")
    for key in ("fref", "stage_delay", "i_n", "i_p", "gm_n", "gm_p", "i_dev_n", "i_dev_p",
                "i_dev_cn", "i_dev_cp", "icp", "t_on", "slew_tap", "slew_gate", "vdd", "tv2i"):
        if inputs[key] <= 0:
            raise BudgetError(f"{path}: {key} must be positive")
    if not 0 < inputs["beta"] < 1:
        raise BudgetError(f"{path}: beta must lie in (0, 1)")
    for key in SPECTRA:
        name = "spectrum_" + key
        if name not in raw:
            raise BudgetError(f"{path}: {name} is missing")
        inputs[name] = read_spectrum(path.parent / raw[name])
    for key in TEXT:
        inputs[key] = raw.get(key, "")
    known = set(SCALARS) | set(TEXT) | {"spectrum_" + k for k in SPECTRA}
    unknown = set(raw) - known
    if unknown:
        raise BudgetError(f"{path}: unknown names {sorted(unknown)}")
    return inputs


# ---- spectra --------------------------------------------------------------------------

# One-sided power density at f, log-log interpolated; f must lie inside the data
def psd(spectrum, f):
    fs, density = spectrum
    if f.min() < fs[0] * (1 - 1e-9) or f.max() > fs[-1] * (1 + 1e-9):
        raise BudgetError(f"spectrum covers {fs[0]:.3g}-{fs[-1]:.3g} Hz, not {f.min():.3g}-{f.max():.3g} Hz")
    power = np.maximum(density ** 2, 1e-300)
    return np.exp(np.interp(np.log(f), np.log(fs), np.log(power)))


# The white floor: the density at the highest frequency, which must be past 300 MHz
def white_level(spectrum):
    fs, density = spectrum
    if fs[-1] < 3e8:
        raise BudgetError("spectrum ends below 300 MHz: no white floor")
    return density[-1] ** 2


# Noise seen once a period over a window: flicker as is, white aliased by T / tau
def sampled(power, white, period, window):
    if window <= 0 or window > period:
        raise BudgetError("sampling window outside (0, T]")
    return np.maximum(power - white, 0.0) + white * period / window


# ---- loop -------------------------------------------------------------------------------

# A correction decided at reference edge n first reaches the edge that leaves tap 0 at that
# moment, which the PFD compares at edge n + 1. The line follows vc through the v2i pole tv2i,
# and each of the eight stages takes the step response at the time it switches, as the fit
# measures it. The edge launched k periods after the step therefore sees 1 - c a^k of it:
#
#   a = exp(-T / tv2i)                                  discrete pole
#   c = mean over j = 0..7 of exp(-(j + 1/2) T / (8 tv2i))
#   L = beta z^-1 (1 / (1 - z^-1) - c / (1 - a z^-1))   loop gain
#   H = L / (1 + L)
#
# Without the pole (a = c = 0), H = beta z^-1 / (1 - (1 - beta) z^-1).
def v2i_pole(tv2i, fref):
    if not tv2i > 0:
        raise BudgetError("tv2i must be positive")
    period = 1.0 / fref
    a = np.exp(-period / tv2i)
    c = np.mean(np.exp(-(np.arange(8) + 0.5) * period / (8 * tv2i)))
    return a, c


# H from a timing disturbance at the PFD to the line's delay
def closed_loop(f, beta, fref, tv2i):
    a, c = v2i_pole(tv2i, fref)
    w = np.exp(-2j * np.pi * np.asarray(f) / fref)
    correction = beta * w * ((1 - c) - (a - c) * w)
    integrator = (1 - w) * (1 - a * w)
    return correction / (integrator + correction)


# Integral of a one-sided power density from low to high (trapezoids on the grid)
def integrate(f, power, low=F_LOW, high=F_HIGH):
    if f[0] > low * (1 + 1e-9) or f[-1] < high * (1 - 1e-9):
        raise BudgetError("grid does not cover the band")
    inside = (f >= low * (1 - 1e-12)) & (f <= high * (1 + 1e-12))
    return trapezoid(power[inside], f[inside])


def grid():
    return np.logspace(np.log10(F_LOW), np.log10(F_HIGH), POINTS)


# ---- the budget -------------------------------------------------------------------------

# Share of each stage's delay in the mean set edge, and m (the loop's share)
def tap_weights(set_taps=SET_TAPS, stages=STAGES):
    direct = np.array([sum(1 for j in set_taps if j >= i) / len(set_taps) for i in range(stages)])
    m = np.mean([j + 1 for j in set_taps]) / (stages - 1)
    return direct, m


# Output timing-noise density (s^2/Hz, one-sided) of each source on the grid f
def budget(inputs, f=None):
    f = grid() if f is None else f
    period = 1.0 / inputs["fref"]
    d = inputs["stage_delay"]
    h = closed_loop(f, inputs["beta"], inputs["fref"], inputs["tv2i"])
    direct, m = tap_weights()
    spectra = {k: inputs["spectrum_" + k] for k in SPECTRA}
    out = {}

    # line stages: each rail's switching devices (starving plus coupling) against their current
    rail_n = sampled(psd(spectra["dev_n"], f) + psd(spectra["dev_cn"], f),
                     white_level(spectra["dev_n"]) + white_level(spectra["dev_cn"]), period, d)
    rail_p = sampled(psd(spectra["dev_p"], f) + psd(spectra["dev_cp"], f),
                     white_level(spectra["dev_p"]) + white_level(spectra["dev_cp"]), period, d)
    stage = d ** 2 * (inputs["s_n"] ** 2 * rail_n / (inputs["i_dev_n"] + inputs["i_dev_cn"]) ** 2
                      + inputs["s_p"] ** 2 * rail_p / (inputs["i_dev_p"] + inputs["i_dev_cp"]) ** 2)
    line_gain = sum(np.abs(w - m * h) ** 2 for w in direct) + np.abs(m * h) ** 2
    out["line"] = stage * line_gain

    # v2i and bias: both rails at once, with their correlation, high-passed by the loop
    a = inputs["s_n"] * inputs["gm_n"] / inputs["i_n"]
    b = inputs["s_p"] * inputs["gm_p"] / inputs["i_p"]
    s_nn, s_pp = psd(spectra["rail_n"], f), psd(spectra["rail_p"], f)
    cross = 0.5 * (s_nn + s_pp - psd(spectra["rail_np"], f))
    relative = np.maximum(a ** 2 * s_nn + b ** 2 * s_pp - 2 * a * b * cross, 0.0)
    out["v2i_bias"] = (direct.sum() * d) ** 2 * np.abs(1 - h) ** 2 * relative

    # pump: its noise charge over the overlap, as a timing error at the PFD, low-passed
    pump = sampled(psd(spectra["pump"], f), white_level(spectra["pump"]), period, inputs["t_on"])
    pump_timing = (inputs["t_on"] / inputs["icp"]) ** 2 * pump
    out["pump"] = np.abs(m * h) ** 2 * pump_timing

    # gates: input-referred noise of an inverter at its trip point over the input slew
    inverter = psd(spectra["inv"], f)
    inverter_white = white_level(spectra["inv"])

    def crossing(slew):
        return sampled(inverter, inverter_white, period, inputs["vdd"] / slew) / slew ** 2

    sharp = crossing(inputs["slew_gate"])
    tapbuf = crossing(inputs["slew_tap"]) + sharp
    n_set = len(SET_TAPS)
    out["pfd"] = np.abs(m * h) ** 2 * 2 * CROSSINGS["pfd_path"] * sharp
    out["tapbuf"] = tapbuf / n_set + np.abs(m * h) ** 2 * 2 * tapbuf
    out["refbuf"] = sharp * (CROSSINGS["refbuf_shared"]
                             + CROSSINGS["refbuf_line"] * np.abs(1 - m * h) ** 2
                             + CROSSINGS["refbuf_replica"] * np.abs(m * h) ** 2)
    out["combiner"] = sharp * (CROSSINGS["combiner_tap"] / n_set + CROSSINGS["combiner_shared"])
    out["outbuf"] = sharp * CROSSINGS["outbuf"] * np.ones_like(f)
    return f, out


def summarize(f, out):
    variance = {k: integrate(f, v) for k, v in out.items()}
    total = sum(variance.values())
    if not np.isfinite(total) or total <= 0:
        raise BudgetError("the integrated jitter is not a positive number")
    result = {"rj_ps": np.sqrt(total) * 1e12}
    for k in SOURCES:
        result[f"share_{k}_pct"] = 100 * variance[k] / total
    return result


def write_result(path, inputs, result, f, out):
    lines = [f"rj_ps = {result['rj_ps']:.6g}"]
    lines += [f"share_{k}_pct = {result[f'share_{k}_pct']:.4g}" for k in SOURCES]
    lines += [f"{k} = {inputs[k]:.6g}" for k in ("fref", "beta", "tv2i", "code", "vc")]
    lines.append("note: random jitter is an estimate from .noise and delay sensitivities, "
                 "not a transient noise simulation")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")
    table = np.column_stack([f] + [out[k] for k in SOURCES])
    np.savetxt(pathlib.Path(path).with_name("jitter_psd.txt"), table, fmt="%.6e",
               header="frequency_hz " + " ".join(f"{k}_s2_per_hz" for k in SOURCES))


# ---- phase noise by source ---------------------------------------------------------

# Single-sideband phase noise (dBc/Hz) of a one-sided timing-noise density at a carrier
def phase_noise_dbc(timing, carrier):
    return 10 * np.log10(np.maximum((2 * np.pi * carrier) ** 2 * np.asarray(timing) / 2, 1e-300))


# Integrated rms (ps) of each source and of their sum, and L(f) of each at the x4 carrier
def spectra_table(inputs, f, out):
    carrier = len(SET_TAPS) * inputs["fref"]
    total = sum(out[k] for k in SOURCES)
    rms = {k: np.sqrt(integrate(f, out[k])) * 1e12 for k in SOURCES}
    rms["total"] = np.sqrt(integrate(f, total)) * 1e12
    columns = [phase_noise_dbc(out[k], carrier) for k in SOURCES] + [phase_noise_dbc(total, carrier)]
    return carrier, rms, np.column_stack([f] + columns)


def write_spectra(path, inputs, f, out):
    carrier, rms, table = spectra_table(inputs, f, out)
    lines = ["Generated by model/jitter_budget.py --spectra: phase noise by source, an estimate from",
             ".noise and delay sensitivities, not a transient noise simulation",
             f"corner = {inputs['corner']}",
             f"carrier_hz = {carrier:.6g}"]
    lines += [f"rms_{k}_ps = {v:.6g}" for k, v in rms.items()]
    lines.append("frequency_hz " + " ".join(f"{k}_dbc_per_hz" for k in SOURCES) + " total_dbc_per_hz")
    np.savetxt(path, table, fmt="%.6e", header="\n".join(lines))


def main(argv):
    spectra = None
    if len(argv) == 5 and argv[3] == "--spectra":
        spectra = argv[4]
    elif len(argv) != 3:
        print("usage: jitter_budget.py INPUTS RESULT [--spectra FILE]", file=sys.stderr)
        return 2
    try:
        inputs = read_inputs(argv[1])
        f, out = budget(inputs)
        result = summarize(f, out)
        write_result(argv[2], inputs, result, f, out)
        if spectra is not None:
            write_spectra(spectra, inputs, f, out)
    except BudgetError as error:
        print(f"jitter_budget: {error}", file=sys.stderr)
        return 1
    for k, v in result.items():
        print(f"{k} = {v:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
