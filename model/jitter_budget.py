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
from scipy.optimize import brentq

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


# L = correction / integrator over one denominator, w = z^-1:
#   correction = beta w ((1 - c) - (a - c) w),  integrator = (1 - w) (1 - a w)
def loop_parts(f, beta, fref, tv2i):
    a, c = v2i_pole(tv2i, fref)
    w = np.exp(-2j * np.pi * np.asarray(f) / fref)
    correction = beta * w * ((1 - c) - (a - c) * w)
    integrator = (1 - w) * (1 - a * w)
    return correction, integrator


# L, the loop gain (infinite at f = 0, where the integrator has its pole)
def open_loop(f, beta, fref, tv2i):
    correction, integrator = loop_parts(f, beta, fref, tv2i)
    return correction / integrator


# H = L / (1 + L) from a timing disturbance at the PFD to the line's delay, written over one
# denominator so that it is 1 at f = 0
def closed_loop(f, beta, fref, tv2i):
    correction, integrator = loop_parts(f, beta, fref, tv2i)
    return correction / (integrator + correction)


# ---- phase margin -------------------------------------------------------------------

MARGIN_POINTS = 20000


def positive(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise BudgetError(f"{name} = '{value}' is not a number")
    if not np.isfinite(value) or value <= 0:
        raise BudgetError(f"{name} = {value} must be finite and positive")
    return value


# Frequencies in (0, fref/2] where g(f) changes sign on a grid of fref 1e-9 to fref/2, evenly
# spaced in log f (0.1 % a step), each refined by brentq
def crossings(g, fref):
    f = np.geomspace(fref * 1e-9, fref / 2, MARGIN_POINTS)
    values = g(f)
    found = []
    for i in np.nonzero(np.sign(values[:-1]) != np.sign(values[1:]))[0]:
        if values[i + 1] == 0:
            found.append((i + 1, f[i + 1]))
        elif values[i] != 0:
            found.append((i, brentq(lambda x: g(np.array([x]))[0], f[i], f[i + 1], xtol=1e-9, rtol=1e-14)))
    return f, found


# Gain crossover (|L| = 1 on the unit circle, 0 < f < fref/2), the phase margin 180 + arg L
# there in degrees, and the -3 dB frequency of H (the lowest f where |H| falls through
# 1/sqrt(2), as the model bench reads its step response). The phase is followed continuously
# from low frequency, where it is -90 degrees. Where |L| crosses 1 more than once, the
# crossing with the least margin is kept.
def loop_margin(beta, fref, tv2i):
    beta, fref, tv2i = positive("beta", beta), positive("fref", fref), positive("tv2i", tv2i)
    f, found = crossings(lambda x: np.abs(open_loop(x, beta, fref, tv2i)) - 1, fref)
    if not found:
        raise BudgetError(f"no gain crossover below fref/2 (beta {beta:.4g}, fref {fref:.4g} Hz, "
                          f"tv2i {tv2i:.4g} s)")
    phase = np.unwrap(np.angle(open_loop(f, beta, fref, tv2i)))
    margins = []
    for i, fc in found:
        raw = np.angle(open_loop(np.array([fc]), beta, fref, tv2i)[0])
        arg = raw + 2 * np.pi * np.round((phase[i] - raw) / (2 * np.pi))
        margins.append((180 + np.degrees(arg), fc))
    margin, crossover = min(margins)
    h_found = crossings(lambda x: np.abs(closed_loop(x, beta, fref, tv2i)) - np.sqrt(0.5), fref)[1]
    falling = [fc for i, fc in h_found
               if np.abs(closed_loop(np.array([fc * (1 + 1e-6)]), beta, fref, tv2i)[0]) < np.sqrt(0.5)]
    if not falling:
        raise BudgetError(f"|H| does not fall 3 dB below fref/2 (beta {beta:.4g}, tv2i {tv2i:.4g} s)")
    return {"crossover_hz": float(crossover), "phase_margin_deg": float(margin),
            "bandwidth_hz": float(falling[0])}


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


# --margin BETA FREF TV2I [BETA FREF TV2I ...]: three lines for each triple, in order
def main_margin(args):
    if not args or len(args) % 3:
        print("usage: jitter_budget.py --margin BETA FREF TV2I [BETA FREF TV2I ...]", file=sys.stderr)
        return 2
    try:
        results = [loop_margin(*args[i:i + 3]) for i in range(0, len(args), 3)]
    except BudgetError as error:
        print(f"jitter_budget: {error}", file=sys.stderr)
        return 1
    for result in results:
        print(f"crossover_hz = {result['crossover_hz']:.6g}")
        print(f"phase_margin_deg = {result['phase_margin_deg']:.4f}")
        print(f"bandwidth_hz = {result['bandwidth_hz']:.6g}")
    return 0


def main(argv):
    if len(argv) > 1 and argv[1] == "--margin":
        return main_margin(argv[2:])
    spectra = None
    if len(argv) == 5 and argv[3] == "--spectra":
        spectra = argv[4]
    elif len(argv) != 3:
        print("usage: jitter_budget.py INPUTS RESULT [--spectra FILE]\n"
              "       jitter_budget.py --margin BETA FREF TV2I [BETA FREF TV2I ...]", file=sys.stderr)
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
