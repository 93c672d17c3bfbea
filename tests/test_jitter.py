# test_jitter.py  Short tests of the random-jitter budget
# ==============================================================================

import pathlib
import re
import shutil
import subprocess
import sys
import tempfile

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import jitter_budget as jb  # noqa: E402

CASES = ROOT / "tests" / "cases"
TMP = pathlib.Path(tempfile.mkdtemp())
NO_POLE = 1e-15
results = []


def check(name, condition):
    results.append((name, bool(condition)))
    print(f"{'pass' if condition else 'FAIL'} {name}")


# The action must raise a BudgetError whose text holds reason
def fails(name, action, reason=""):
    try:
        action()
    except jb.BudgetError as error:
        check(name, reason in str(error))
        return
    check(name, False)


def close(a, b, tolerance):
    return abs(a - b) <= tolerance * abs(b)


# A copy of a case's inputs with a tv2i line, its spectra named by their full path
def case(name, tv2i=NO_POLE):
    lines = []
    for line in (CASES / name).read_text().splitlines():
        key, _, value = line.partition("=")
        if key.strip().startswith("spectrum_"):
            line = f"{key.strip()} = {CASES / value.strip()}"
        lines.append(line)
    if tv2i is not None:
        lines.append(f"tv2i = {tv2i}")
    path = TMP / f"{len(list(TMP.iterdir()))}_{name}"
    path.write_text("\n".join(lines) + "\n")
    return path


# ---- integration ----------------------------------------------------------------------

f = jb.grid()
check("flat density integrates to c (high - low)",
      close(jb.integrate(f, np.full_like(f, 3e-30)), 3e-30 * (jb.F_HIGH - jb.F_LOW), 1e-3))
check("1/f density integrates to K ln(high/low)",
      close(jb.integrate(f, 2e-20 / f), 2e-20 * np.log(jb.F_HIGH / jb.F_LOW), 5e-3))
fails("a grid short of the band fails", lambda: jb.integrate(f[:400], np.ones(400)))

# ---- loop transfer --------------------------------------------------------------------

beta, fref = 0.25, 1e9
period = 1 / fref
tv2i = 2.4e-9


# The DLL without the one-cycle delay: a correction reaches the edge it was decided on
def undelayed_loop(f, b, fr, pole):
    z = np.exp(2j * np.pi * np.asarray(f) / fr)
    return b / (1 - (1 - b) / z)


# Edge by edge: the step decided on e(n) starts as edge n leaves tap 0, and stage j of the
# edge launched k periods later sees 1 - exp(-(k + (j + 1/2) / 8) T / tv2i) of it.
# Returns the complex gain from a disturbance at the PFD to the error, 1 - H.
def simulated_error(freq, b, pole, cycles=3000, kept=1000):
    k = np.arange(cycles)[:, None]
    j = np.arange(8)[None, :]
    response = np.mean(1 - np.exp(-(k + (j + 0.5) / 8) * period / pole), axis=1)
    disturbance = np.cos(2 * np.pi * freq * period * np.arange(cycles))
    steps = np.zeros(cycles)
    error = np.zeros(cycles)
    for n in range(cycles):
        error[n] = disturbance[n] + np.dot(steps[:n][::-1], response[:n])
        steps[n] = -b * error[n]
    n = np.arange(cycles - kept, cycles)
    phase = 2 * np.pi * freq * period * n
    basis = np.column_stack([np.cos(phase), np.sin(phase)])
    p, q = np.linalg.lstsq(basis, error[n], rcond=None)[0]
    return p - 1j * q


# |1 - H| at fref/2 without the pole: 2 / (2 - beta)
def half_rate_without_pole(loop):
    return close(abs(1 - loop(np.array([fref / 2]), beta, fref, NO_POLE)[0]), 2 / (2 - beta), 1e-9)


# |1 - H| at fref/2 with the pole: 2 (1 + a) / (2 (1 + a) - beta (1 + a - 2 c)), where
# a = exp(-T / tv2i) and c, the mean step response lost by the first edge, is a geometric sum
def half_rate_with_pole(loop):
    a = np.exp(-period / tv2i)
    c = np.exp(-period / (16 * tv2i)) * (1 - a) / (8 * (1 - a ** (1 / 8)))
    expected = 2 * (1 + a) / (2 * (1 + a) - beta * (1 + a - 2 * c))
    return close(abs(1 - loop(np.array([fref / 2]), beta, fref, tv2i)[0]), expected, 1e-9)


# 1 - H against the edge-by-edge run at three offsets, with and without the pole
def matches_edges(loop):
    for pole in (NO_POLE, tv2i):
        for freq in (fref / 50, fref / 7, fref / 3):
            got = 1 - loop(np.array([freq]), beta, fref, pole)[0]
            if abs(got - simulated_error(freq, beta, pole)) > 1e-6 * abs(got):
                return False
    return True


check("without the pole |1 - H| at fref/2 is 2 / (2 - beta)", half_rate_without_pole(jb.closed_loop))
check("with tv2i 2.4 ns |1 - H| at fref/2 is 2 (1 + a) / (2 (1 + a) - beta (1 + a - 2 c))",
      half_rate_with_pole(jb.closed_loop))
check("1 - H matches the edge-by-edge loop at fref/50, fref/7, fref/3", matches_edges(jb.closed_loop))
check("the loop without the one-cycle delay fails the fref/2 test", not half_rate_without_pole(undelayed_loop))
check("the loop without the one-cycle delay fails the pole's fref/2 test", not half_rate_with_pole(undelayed_loop))
check("the loop without the one-cycle delay fails the edge-by-edge test", not matches_edges(undelayed_loop))
check("the edge-by-edge run itself gives 2 / (2 - beta) at fref/2 without the pole",
      close(abs(simulated_error(fref / 2, beta, NO_POLE)), 2 / (2 - beta), 1e-6))
check("H is 1 at low frequency, without and with the pole",
      all(close(abs(jb.closed_loop(np.array([1.0]), beta, fref, pole)[0]), 1.0, 1e-6) for pole in (NO_POLE, tv2i)))
a, c = jb.v2i_pole(tv2i, fref)
check("the discrete pole is exp(-T / tv2i)", close(a, np.exp(-1 / 2.4), 1e-12))
check("the pole lowers the first edge's share of a step to 1 - c, between 1 - a^(1/16) and 1 - a",
      1 - a ** (1 / 16) < 1 - c < 1 - a)
fine = np.logspace(5, 9, 40001)
small_beta = 0.05
gain = np.abs(jb.closed_loop(fine, small_beta, fref, NO_POLE)) ** 2
corner = fine[np.argmin(np.abs(gain - 0.5))]
check("H's corner is beta fref / 2 pi (beta 0.05, no pole, within 5 %)",
      close(corner, small_beta * fref / (2 * np.pi), 0.05))
fails("a zero tv2i fails", lambda: jb.closed_loop(fine, beta, fref, 0.0), "tv2i")
fails("a negative tv2i fails", lambda: jb.closed_loop(fine, beta, fref, -1e-9), "tv2i")

# ---- open loop and phase margin --------------------------------------------------------

span = np.geomspace(1e5, fref / 2, 2001)
check("H is L / (1 + L) of open_loop, without and with the pole",
      all(np.allclose(jb.closed_loop(span, beta, fref, pole),
                      jb.open_loop(span, beta, fref, pole) / (1 + jb.open_loop(span, beta, fref, pole)),
                      rtol=1e-12, atol=0) for pole in (NO_POLE, tv2i)))


# Without the pole L = beta / (z - 1): |L| = beta / (2 sin(w / 2)) crosses 1 at
# w = 2 asin(beta / 2), where arg L = -pi/2 - w/2; |H|^2 = beta^2 / (1 + (1 - beta)^2 -
# 2 (1 - beta) cos w) is 1/2 at cos w = (1 + (1 - beta)^2 - 2 beta^2) / (2 (1 - beta))
def no_pole_answer(b):
    wc = 2 * np.arcsin(b / 2)
    w3 = np.arccos((1 + (1 - b) ** 2 - 2 * b ** 2) / (2 * (1 - b)))
    return wc * fref / (2 * np.pi), 90 - np.degrees(wc / 2), w3 * fref / (2 * np.pi)


# margin(beta, fref, tv2i) gives the hand answer without the pole at beta 0.25 (82.82 degrees)
def matches_no_pole(margin):
    crossover, pm, bw = no_pole_answer(beta)
    got = margin(beta, fref, NO_POLE)
    return (close(got["crossover_hz"], crossover, 1e-9) and abs(got["phase_margin_deg"] - pm) < 1e-6
            and close(got["bandwidth_hz"], bw, 1e-9))


# With the pole, L = beta (1 / (z - 1) - c / (z - a)), c the geometric sum of the step's share
# lost by the first edge; the crossover found by bisection on that form
def pole_answer(b, pole):
    a = np.exp(-period / pole)
    c = np.exp(-period / (16 * pole)) * (1 - a) / (8 * (1 - a ** (1 / 8)))

    def gain(freq):
        z = np.exp(2j * np.pi * freq / fref)
        return b * (1 / (z - 1) - c / (z - a))

    low, high = 1e3, fref / 2
    for _ in range(200):
        mid = np.sqrt(low * high)
        low, high = (mid, high) if abs(gain(mid)) > 1 else (low, mid)
    # the phase is continuous from -90 degrees at low f and lies in (-180, -90) here
    return low, 180 + np.degrees(np.angle(gain(low)))


pole_crossover, pole_pm = pole_answer(beta, tv2i)
drop = no_pole_answer(beta)[1] - pole_pm


def matches_pole(margin):
    got = margin(beta, fref, tv2i)
    return close(got["crossover_hz"], pole_crossover, 1e-6) and abs(got["phase_margin_deg"] - pole_pm) < 1e-3


check("without the pole, beta 0.25: crossover fref asin(beta/2) / pi, margin 90 - asin(beta/2) "
      "(82.82 deg), -3 dB from the cosine form", matches_no_pole(jb.loop_margin))
check(f"tv2i 2.4 ns lowers the margin at beta 0.25 by the computed {drop:.2f} deg, to {pole_pm:.2f} deg",
      matches_pole(jb.loop_margin) and 10 < drop < 30)
got = jb.loop_margin(beta, fref, tv2i)
crossing = 1 / simulated_error(got["crossover_hz"], beta, tv2i) - 1
check("the edge-by-edge loop has |L| = 1 and 180 + arg L = the margin at the crossover",
      abs(abs(crossing) - 1) < 1e-6 and abs(180 + np.degrees(np.angle(crossing)) - got["phase_margin_deg"]) < 1e-4)
check("the edge-by-edge loop has |H| = 1/sqrt(2) at the -3 dB frequency",
      abs(abs(1 - simulated_error(got["bandwidth_hz"], beta, tv2i)) - np.sqrt(0.5)) < 1e-6)


def doubled(b, fr, pole):
    return jb.loop_margin(2 * b, fr, pole)


def dropped(b, fr, pole):
    return jb.loop_margin(b, fr, NO_POLE)


check("a slip: beta doubled moves the margin by more than 5 deg and fails the hand answer",
      abs(doubled(beta, fref, NO_POLE)["phase_margin_deg"] - no_pole_answer(beta)[1]) > 5
      and not matches_no_pole(doubled))
check("a slip: the pole dropped moves the margin by more than 5 deg and fails the pole's answer",
      abs(dropped(beta, fref, tv2i)["phase_margin_deg"] - pole_pm) > 5 and not matches_pole(dropped))
for label, args in (("a zero beta", (0, fref, tv2i)), ("a negative beta", (-beta, fref, tv2i)),
                    ("a zero fref", (beta, 0, tv2i)), ("a negative fref", (beta, -fref, tv2i)),
                    ("a zero tv2i", (beta, fref, 0)), ("a negative tv2i", (beta, fref, -tv2i)),
                    ("a garbled beta", ("0.25x", fref, tv2i)), ("a garbled tv2i", (beta, fref, "2.4n")),
                    ("a NaN beta", (float("nan"), fref, tv2i)), ("an infinite fref", (beta, float("inf"), tv2i)),
                    ("a missing tv2i", (beta, fref, None))):
    fails(f"margin: {label} fails", lambda args=args: jb.loop_margin(*args))
fails("margin: beta 2.5 without the pole has no crossover below fref/2 and fails",
      lambda: jb.loop_margin(2.5, fref, NO_POLE), "no gain crossover")

script = ROOT / "model" / "jitter_budget.py"


def margin_cli(*args):
    run = subprocess.run([sys.executable, str(script), "--margin", *map(str, args)], capture_output=True, text=True)
    return run.returncode, [line.split(" = ") for line in run.stdout.splitlines() if " = " in line]


rc, lines = margin_cli(beta, fref, NO_POLE)
crossover, pm, bw = no_pole_answer(beta)
check("--margin prints crossover_hz, phase_margin_deg and bandwidth_hz, the hand answer without the pole",
      rc == 0 and [k for k, _ in lines] == ["crossover_hz", "phase_margin_deg", "bandwidth_hz"]
      and close(float(lines[0][1]), crossover, 1e-5) and abs(float(lines[1][1]) - pm) < 1e-3
      and close(float(lines[2][1]), bw, 1e-5))
rc, lines = margin_cli(beta, fref, NO_POLE, beta, fref, tv2i)
check("--margin with two triples prints both in order",
      rc == 0 and len(lines) == 6 and abs(float(lines[4][1]) - pole_pm) < 1e-3)
check("--margin exits non-zero on zero, negative and garbled inputs and on a short triple",
      all(margin_cli(*args)[0] != 0 for args in ((0, fref, tv2i), (beta, fref, -tv2i), (beta, "1G", tv2i),
                                                  (beta, fref), (2.5, fref, NO_POLE))))

# ---- sampling and spectra -------------------------------------------------------------

period, window = 1e-9, 0.125e-9
check("white noise seen over T/8 aliases 8x",
      close(jb.sampled(np.array([2e-14]), 2e-14, period, window)[0], 8 * 2e-14, 1e-12))
check("flicker above the floor passes unchanged",
      close(jb.sampled(np.array([5e-14]), 2e-14, period, window)[0], 3e-14 + 8 * 2e-14, 1e-12))
fails("a window longer than the period fails", lambda: jb.sampled(np.ones(2), 1.0, period, 2 * period))
spectrum = jb.read_spectrum(CASES / "jitter_flicker.txt")
check("log-log interpolation of 1/f is exact between points",
      close(jb.psd(spectrum, np.array([3.3e5]))[0], 1e-12 / 3.3e5, 1e-6))
fails("a spectrum short of the band fails",
      lambda: jb.psd(jb.read_spectrum(CASES / "jitter_short_spectrum.txt"), f))
fails("a garbled spectrum fails", lambda: jb.read_spectrum(CASES / "jitter_garbled_spectrum.txt"))
fails("a missing spectrum fails", lambda: jb.read_spectrum(CASES / "jitter_nonexistent.txt"))

# ---- inputs ---------------------------------------------------------------------------

fails("a missing input fails", lambda: jb.read_inputs(case("jitter_missing_key.txt")), "beta is missing")
fails("a garbled input line fails", lambda: jb.read_inputs(case("jitter_garbled_inputs.txt")), "not 'name = value'")
fails("inputs naming a missing spectrum fail",
      lambda: jb.read_inputs(case("jitter_missing_spectrum.txt")), "jitter_nonexistent.txt is missing")
fails("inputs with a spectrum short of the band fail",
      lambda: jb.budget(jb.read_inputs(case("jitter_short.txt"))), "spectrum covers")
fails("inputs with a garbled spectrum fail", lambda: jb.read_inputs(case("jitter_garbled.txt")), "not a number")
fails("a missing inputs file fails", lambda: jb.read_inputs(CASES / "jitter_nonexistent.txt"), "missing")
fails("inputs without tv2i fail", lambda: jb.read_inputs(case("jitter_common.txt", None)), "tv2i is missing")
fails("a garbled tv2i fails", lambda: jb.read_inputs(case("jitter_common.txt", "2.4n")), "tv2i")
fails("a zero tv2i in the inputs fails", lambda: jb.read_inputs(case("jitter_common.txt", 0)), "tv2i must be positive")

# ---- shaping --------------------------------------------------------------------------

direct, m = jb.tap_weights()
check("x4 taps: direct weights of s0..s8",
      np.allclose(direct, [1, 0.75, 0.75, 0.5, 0.5, 0.25, 0.25, 0, 0]))
check("x4 taps: the loop's share of the mean set edge is 1/2", close(m, 0.5, 1e-12))


def theta(freq):
    return 2 * np.pi * freq / fref


# |1 - H|^2 without the pole, written out in cosines
def error_gain(freq, b):
    c = np.cos(theta(freq))
    return 2 * (1 - c) / (1 + (1 - b) ** 2 - 2 * (1 - b) * c)


# |H|^2 without the pole, written out in cosines
def loop_gain(freq, b):
    c = np.cos(theta(freq))
    return b ** 2 / (1 + (1 - b) ** 2 - 2 * (1 - b) * c)


dense = np.logspace(4, 8, 20001)

# common rail: 4 d (1 - H) a dv, a = s_n gm_n / i_n, dv flat at 1e-18 V^2/Hz
inputs = jb.read_inputs(case("jitter_common.txt"))
grid_f, out = jb.budget(inputs)
rail_gain = inputs["s_n"] * inputs["gm_n"] / inputs["i_n"]
rail_scale = (4 * inputs["stage_delay"] * rail_gain) ** 2 * 1e-18
expected = np.trapezoid(rail_scale * error_gain(dense, 0.25), dense)
got = jb.integrate(grid_f, out["v2i_bias"])
check("rail noise is high-passed: 4 d a (1 - H), integrated (1 %)", close(got, expected, 0.01))
others = sum(jb.integrate(grid_f, v) for k, v in out.items() if k != "v2i_bias")
check("rail noise reaches no other source", others < 1e-9 * got)

# the inputs' tv2i reaches the loop
inputs = jb.read_inputs(case("jitter_common.txt", tv2i))
grid_f, out = jb.budget(inputs)
shaped = rail_scale * np.abs(1 - jb.closed_loop(grid_f, 0.25, fref, tv2i)) ** 2
check("with tv2i 2.4 ns the rail noise follows |1 - H| of the pole",
      np.allclose(out["v2i_bias"], shaped, rtol=1e-9) and jb.integrate(grid_f, out["v2i_bias"]) > 1.1 * got)

# pump: m H (t_on / Icp) with white current aliased by T / t_on
inputs = jb.read_inputs(case("jitter_pump.txt"))
grid_f, out = jb.budget(inputs)
timing = (inputs["t_on"] / inputs["icp"]) ** 2 * 1e-18 * (1e-9 / inputs["t_on"])
expected = np.trapezoid(0.25 * timing * loop_gain(dense, 0.25), dense)
check("pump noise is low-passed: m H t_on / Icp, integrated (1 %)",
      close(jb.integrate(grid_f, out["pump"]), expected, 0.01))
result = jb.summarize(grid_f, out)
check("pump alone: its share is 100 %", close(result["share_pump_pct"], 100, 1e-9))
check("pump alone: rj_ps is the root of its integral",
      close(result["rj_ps"], np.sqrt(expected) * 1e12, 0.01))

# line stages at low offset: the loop leaves sum (w - m)^2 + m^2 = 1.25 of a stage's variance
inputs = jb.read_inputs(case("jitter_line.txt"))
grid_f, out = jb.budget(inputs)
stage = inputs["stage_delay"] ** 2 * 0.25 * (1e-12 / grid_f[0]) / (1.5e-5) ** 2
check("independent stage noise keeps 1.25 stage variances in band", close(out["line"][0] / stage, 1.25, 0.01))

# ---- the whole run ---------------------------------------------------------------------

# Runs a Tcl script and returns its "key value" lines as a dict
def tcl_answers(script):
    run = subprocess.run(["tclsh"], input=script, capture_output=True, text=True)
    return dict(line.split(" ", 1) for line in run.stdout.splitlines() if " " in line)

script = ROOT / "model" / "jitter_budget.py"
run = subprocess.run([sys.executable, str(script), str(case("jitter_missing_key.txt")), "/dev/null"],
                     capture_output=True, text=True)
check("the command exits non-zero on a bad input", run.returncode != 0)

# ---- the Tcl side: band table, lock current and crossing --------------------------------

tcl = f"""
source {ROOT / 'scripts' / 'jitter.tcl'}
lassign [nbm::jit::read_table {CASES / 'jitter_band_table.txt'}] xs ys
puts "rows [llength $xs]"
puts "cross [nbm::jit::cross $xs $ys 1.0e-5]"
puts "interp [nbm::jit::interp $xs $ys 0.15]"
puts "garbled [catch {{nbm::jit::read_table {CASES / 'jitter_band_garbled.txt'}}}]"
puts "missing [catch {{nbm::jit::read_table {CASES / 'jitter_nonexistent.txt'}}}]"
puts "above [catch {{nbm::jit::cross $xs $ys 2e-5}}]"
puts "below [catch {{nbm::jit::interp $xs $ys 0.05}}]"
set d [file join {ROOT / 'run'} test_jitter_band]
file mkdir $d
set rows " temp in\n"
for {{set j 0}} {{$j < 27}} {{incr j}} {{ append rows " 25 9\n 0 9\n -40 [expr {{$j + 1}}]e-6\n" }}
nbm::write [file join $d band_3.txt] $rows
lassign [nbm::jit::band_table $d 3 -40] bx by
puts "corner_rows [llength $bx] [lindex $bx 0] [lindex $bx end] [lindex $by 0] [lindex $by end]"
nbm::write [file join $d band_3.txt] [string range $rows 0 end-20]
puts "short [catch {{nbm::jit::band_table $d 3 -40}}]"
file delete -force $d
"""
answers = tcl_answers(tcl)
check("tcl: the band table reads three rows", answers.get("rows") == "3")
check("tcl: vc at 10 uA lies between 0.2 and 0.3 V (0.25)", close(float(answers.get("cross", "nan")), 0.25, 1e-9))
check("tcl: current at 0.15 V interpolates to 7 uA", close(float(answers.get("interp", "nan")), 7e-6, 1e-9))
check("tcl: a garbled band table fails", answers.get("garbled") == "1")
check("tcl: a missing band table fails", answers.get("missing") == "1")
check("tcl: a current above the table fails", answers.get("above") == "1")
check("tcl: a voltage below the table fails", answers.get("below") == "1")
check("tcl: the band table keeps the corner's 27 rows, 0.10 to 0.62 V",
      answers.get("corner_rows") == "27 0.10 0.62 1e-6 27e-6")
check("tcl: a band table short of rows at the corner fails", answers.get("short") == "1")

# ---- phase noise by source (--spectra) ---------------------------------------------------

check("1e-30 s^2/Hz at a 1 GHz carrier is -107.05 dBc/Hz",
      abs(jb.phase_noise_dbc(np.array([1e-30]), 1e9)[0] + 107.05) < 0.01)
check("phase noise rises 6 dB for twice the carrier",
      abs(jb.phase_noise_dbc(np.array([1e-30]), 2e9)[0] - jb.phase_noise_dbc(np.array([1e-30]), 1e9)[0]
          - 20 * np.log10(2)) < 1e-9)

inputs = jb.read_inputs(case("jitter_pump.txt"))
grid_f, out = jb.budget(inputs)
carrier, rms, table = jb.spectra_table(inputs, grid_f, out)
result = jb.summarize(grid_f, out)
check("x4 taps of a 1 GHz reference: the carrier is 4 GHz", close(carrier, 4e9, 1e-12))
check("pump alone: its rms is rj_ps", close(rms["pump"], result["rj_ps"], 1e-9))
check("pump alone: the total is the pump", close(rms["total"], rms["pump"], 1e-9)
      and np.allclose(table[:, -1], table[:, 1 + jb.SOURCES.index("pump")]))
check("pump alone: the other sources are silent",
      all(rms[k] < 1e-9 * rms["pump"] for k in jb.SOURCES if k != "pump"))

# rail noise of the common case with the pump's flat noise beside it, Icp raised so that
# both carry a like part
inputs = jb.read_inputs(case("jitter_common.txt"))
inputs["spectrum_pump"] = jb.read_spectrum(CASES / "jitter_flat.txt")
inputs["icp"] *= 600
grid_f, out = jb.budget(inputs)
carrier, rms, table = jb.spectra_table(inputs, grid_f, out)
result = jb.summarize(grid_f, out)
pump_column = table[:, 1 + jb.SOURCES.index("pump")]
rail_column = table[:, 1 + jb.SOURCES.index("v2i_bias")]
check("two sources: both carry jitter and the others none",
      min(rms["pump"], rms["v2i_bias"]) > 0.3 * rms["total"]
      and all(rms[k] < 1e-9 * rms["total"] for k in jb.SOURCES if k not in ("pump", "v2i_bias")))
check("two sources: the total column is the power sum",
      np.allclose(10 ** (table[:, -1] / 10), 10 ** (pump_column / 10) + 10 ** (rail_column / 10), rtol=1e-9))
check("two sources: the total rms is rj_ps, the root of the summed squares",
      close(rms["total"], result["rj_ps"], 1e-9)
      and close(rms["total"] ** 2, rms["pump"] ** 2 + rms["v2i_bias"] ** 2, 1e-9))
check("two sources: each rms is rj_ps times the root of its share",
      close(rms["pump"], result["rj_ps"] * np.sqrt(result["share_pump_pct"] / 100), 1e-6))

tmp = pathlib.Path(tempfile.mkdtemp())
pump_case = case("jitter_pump.txt")
run = subprocess.run([sys.executable, str(script), str(pump_case), str(tmp / "result.txt"),
                      "--spectra", str(tmp / "spectra.txt")], capture_output=True, text=True)
printed = dict(line.split(" = ") for line in run.stdout.splitlines() if " = " in line)
check("--spectra: the command exits 0 and prints its figures as before",
      run.returncode == 0 and list(printed) == ["rj_ps"] + [f"share_{k}_pct" for k in jb.SOURCES])
run = subprocess.run([sys.executable, str(script), str(pump_case), str(tmp / "result2.txt"),
                      "--spectrum", str(tmp / "spectra2.txt")], capture_output=True, text=True)
check("an unknown option exits non-zero and writes nothing",
      run.returncode != 0 and not (tmp / "spectra2.txt").exists())

tcl = f"""
source {ROOT / 'scripts' / 'noise.tcl'}
set facts [nbm::noise::read_spectra {tmp / 'spectra.txt'}]
puts "corner [dict get $facts corner]"
puts "carrier [dict get $facts carrier_hz]"
puts "total [dict get $facts rms_total_ps]"
puts "pump [dict get $facts rms_pump_ps]"
puts "rows [dict get $facts rows]"
foreach case {{missing_rms garbled short_row columns}} {{
    puts "$case [catch {{nbm::noise::read_spectra {CASES}/noise_$case.txt}}]"
}}
puts "absent [catch {{nbm::noise::read_spectra {CASES / 'noise_nonexistent.txt'}}}]"
"""
answers = tcl_answers(tcl)
check("tcl: the spectra file names the inputs' corner", answers.get("corner") == "case")
check("tcl: the spectra file gives a 4 GHz carrier", close(float(answers.get("carrier", "nan")), 4e9, 1e-6))
check("tcl: the spectra file's total rms is the printed rj_ps",
      close(float(answers.get("total", "nan")), float(printed.get("rj_ps", "nan")), 1e-3))
check("tcl: the spectra file's pump rms is the total", answers.get("pump") == answers.get("total"))
check("tcl: the spectra file holds the whole grid", answers.get("rows") == str(jb.POINTS))
check("tcl: a spectra file lacking a source's rms fails", answers.get("missing_rms") == "1")
check("tcl: a garbled rms fails", answers.get("garbled") == "1")
check("tcl: a short row fails", answers.get("short_row") == "1")
check("tcl: other columns fail", answers.get("columns") == "1")
check("tcl: a missing spectra file fails", answers.get("absent") == "1")
shutil.rmtree(tmp)

# loop gain of the model bench: band 8 serves 1.0 GHz when D(k) = 4.1 ns / 1.2^k and tau = 40 ps,
# and the trim table gives band 9 another trim
tcl = f"""
source {ROOT / 'scripts' / 'noise.tcl'}
set fit [dict create twe 40e-12 kap1 3.0 qcp 5e-14]
for {{set k 0}} {{$k < 16}} {{incr k}} {{ dict set fit dk$k [expr {{4.1e-9/pow(1.2, $k)}}] }}
for {{set t 0}} {{$t < 8}} {{incr t}} {{ dict set fit rt$t [expr {{0.5 + 0.125*$t}}] }}
puts "trim [lindex [nbm::model_trim_table] 8]"
puts "trim9 [lindex [nbm::model_trim_table] 9]"
puts "cloop [nbm::num [dict get [nbm::dllparams] cloop]]"
puts "beta [nbm::noise::beta $fit 1.0]"
puts "beta_c12 [nbm::noise::beta $fit 1.2]"
for {{set k 0}} {{$k < 16}} {{incr k}} {{ dict set fit dk$k 2e-9 }}
puts "noband [catch {{nbm::noise::beta $fit 1.0}}]"
"""
answers = tcl_answers(tcl)
trim = int(answers.get("trim", "-1"))
expected = 3.0 * 5e-14 * (0.5 + 0.125 * trim) / float(answers.get("cloop", "nan"))
check("tcl: beta is kap1 qcp rt(trim of band 8) / Cloop",
      answers.get("trim9") != answers.get("trim") and close(float(answers.get("beta", "nan")), expected, 1e-9))
check("tcl: beta falls with Cloop's cfac", close(float(answers.get("beta_c12", "nan")), expected / 1.2, 1e-9))
check("tcl: no band for 1.0 GHz fails", answers.get("noband") == "1")

# tv2i on the Tcl side: nbm::jitter needs it and checks it before any run, and the noise
# bench reads it from the fit it uses
fit_tt = ROOT / "model" / "fit_tt.spice"
fit_text = fit_tt.read_text()
stored = [line.split("=")[1] for line in fit_text.splitlines() if line.startswith(".param tv2i ")]
# the pole at the 1.0 GHz band: tv2i scaled by D(k)/dkpole, k the search's band there
params = dict(re.findall(r"(\w+)\s*=\s*(\S+)", "\n".join(l[6:] for l in fit_text.splitlines() if l.startswith(".param"))))
band = next((k for k in range(16) if float(params.get(f"dk{k}", "inf")) < 1e-9 - float(params.get("twe", "nan"))), None)
pole_1g = (float(stored[0]) * (float(params[f"dk{band}"]) / float(params["dkpole"])) ** float(params["ppole"])
           if len(stored) == 1 and band is not None and "ppole" in params else float("nan"))
no_pole_fit = TMP / "fit_no_tv2i.spice"
no_pole_fit.write_text("\n".join(line for line in fit_text.splitlines() if not line.startswith(".param tv2i")) + "\n")
tcl = f"""
source {ROOT / 'scripts' / 'noise.tcl'}
puts "six [catch {{nbm::jitter {TMP / 'unused'} h c tt 0.2 1e9}} message]"
foreach {{case value}} {{garbled 2.4n zero 0 negative -1e-9}} {{
    set code [catch {{nbm::jitter {TMP / 'unused'} h c tt 0.2 1e9 $value}} message]
    puts "$case $code [string match *tv2i* $message]"
}}
puts "fit [nbm::noise::tv2i [nbm::model_fitvalues {fit_tt}]]"
puts "nofit [catch {{nbm::noise::tv2i [dict create kap1 3.0]}}]"
puts "nofile [catch {{nbm::noise::tv2i [nbm::model_fitvalues {no_pole_fit}]}}]"
"""
answers = tcl_answers(tcl)
check("tcl: nbm::jitter without tv2i fails", answers.get("six") == "1")
check("tcl: a garbled, zero or negative tv2i fails before any run",
      all(answers.get(k) == "1 1" for k in ("garbled", "zero", "negative")))
check("tcl: the noise bench takes the fit's pole at the 1.0 GHz band",
      close(float(answers.get("fit", "nan")), pole_1g, 1e-9))
check("tcl: a fit without tv2i fails", answers.get("nofit") == "1" and answers.get("nofile") == "1")

# make margin: each reference's band, trim, beta and pole as the model bench takes them, one
# call of the budget's margin form, and a reference that no band serves is an error
tcl = f"""
source {ROOT / 'scripts' / 'noise.tcl'}
source {ROOT / 'scripts' / 'margin.tcl'}
set fit [nbm::model_fitvalues {fit_tt}]
set p [nbm::margin::point $fit 1.2 1000]
puts "same [expr {{abs([dict get $p beta] - [nbm::noise::beta $fit 1.2]*[dict get $p kappa]/[dict get $fit kap1]) < 1e-12
    && [dict get $p tv2i] == [nbm::noise::tv2i $fit] && [dict get $p band] == [nbm::model_band $fit 1e-9]}}]"
puts "trim [expr {{[dict get $p trim] == [lindex [nbm::model_trim_table] [dict get $p band]]}}]"
set r [nbm::margin::evaluate [list $p [nbm::margin::point $fit 1.2 1200]]]
puts "pm [dict get [lindex $r 0] phase_margin_deg] [dict get [lindex $r 0] beta] [dict get [lindex $r 0] tv2i]"
puts "count [llength $r]"
for {{set k 0}} {{$k < 16}} {{incr k}} {{ dict set fit dk$k 2e-9 }}
puts "noband [catch {{nbm::margin::point $fit 1.0 1000}} message] [string match {{*no band*1000 MHz*}} $message]"
puts "bad [catch {{nbm::margin::evaluate [list [dict create mhz 1000 beta 0 tv2i 1e-9]]}}]"
puts "nocorner [catch {{nbm::margin::corner xx}}]"
"""
answers = tcl_answers(tcl)
pm_fields = answers.get("pm", "nan nan nan").split()
check("tcl: margin takes the noise bench's pole, band, the RTL's trim and its beta scaled by kappa/kap1 at 1.0 GHz",
      answers.get("same") == "1" and answers.get("trim") == "1")
check("tcl: margin reads the budget's figures for each point in order",
      answers.get("count") == "2"
      and abs(float(pm_fields[0]) - jb.loop_margin(float(pm_fields[1]), 1e9, float(pm_fields[2]))["phase_margin_deg"]) < 1e-3)
check("tcl: margin fails on a reference that no band serves", answers.get("noband") == "1 1")
check("tcl: margin fails when the budget refuses a point, and on an unknown corner",
      answers.get("bad") == "1" and answers.get("nocorner") == "1")

# make margin's lock point: D(k, vc) = dk exp(-kap1 dv - kap2 dv^2) = T + tofs, dv = vc - vst,
# and kappa = kap1 + 2 kap2 dv there. Each band delay below is chosen so that the lock lies
# 0.1 V below vst (a reference slower than the preset delay) or above it (a faster one):
# ln((T + tofs) / dk) = -kap1 dv - kap2 dv^2.
lock_cases = {  # name: (kap2, dv, kappa by hand)
    "flat": (0.0, -0.1, 3.0),            # kap2 = 0 gives kap1
    "slow_negative": (-0.8, -0.1, 3.16),  # the stored fits' sign: a slower reference, a larger kappa
    "slow_positive": (0.8, -0.1, 2.84),   # kap2 > 0 and a slower reference: a smaller kappa
    "fast_positive": (0.8, 0.1, 3.16),    # kap2 > 0 and a faster reference: a larger kappa
}
period, vst, kap1, tofs = 1e-9, 0.35, 3.0, 5e-12
lines = [f"source {ROOT / 'scripts' / 'margin.tcl'}",
         f"set base [dict create vst {vst} kap1 {kap1} tofs {tofs} vclo 0.1 vchi 0.5]"]
for name, (kap2, dv, _) in lock_cases.items():
    dk = float((period + tofs) * np.exp(kap1 * dv + kap2 * dv * dv))
    lines.append(f"set f [dict merge $base [dict create kap2 {kap2} dk5 {dk!r}]]")
    lines.append(f"lassign [nbm::margin::lock $f 5 {period}] v k")
    lines.append(f"puts \"{name} $v $k [nbm::fit_delay {dk!r} {kap1} {kap2} [expr {{$v - {vst}}}]]\"")
    # the same lock point with the fit's span moved past it, on each side
    lines.append(f"puts \"{name}_out [catch {{nbm::margin::lock [dict merge $f {{vclo 0.3 vchi 0.4}}] 5 {period}}} m] "
                 f"[string match {{*outside the fit's*span*}} $m]\"")
# a slow reference that no vc reaches: kap1^2 - 4 kap2 ln((T + tofs)/dk) < 0
lines.append(f"set f [dict merge $base [dict create kap2 3.0 dk5 {float((period + tofs) / np.e)!r}]]")
lines.append(f"puts \"unreached [catch {{nbm::margin::lock $f 5 {period}}} m] [string match {{*no lock point*}} $m]\"")
# the stored ss_hot fit at 600 MHz, and a copy whose span stops above that lock point
lines += [f"set fit [nbm::model_fitvalues {ROOT / 'model' / 'fit_ss_hot.spice'}]",
          "set p [nbm::margin::point $fit 1.2 600]",
          "puts \"sshot [dict get $p band] [dict get $p trim] [dict get $p vlock] [dict get $p kappa] [dict get $p beta]\"",
          "puts \"cloop [nbm::num [dict get [nbm::dllparams] cloop]]\"",
          "dict set fit vclo [expr {[dict get $p vlock] + 0.001}]",
          "puts \"sshot_out [catch {nbm::margin::point $fit 1.2 600} m] [string match {*outside the fit's*span*} $m]\""]
answers = tcl_answers("\n".join(lines) + "\n")
for name, (kap2, dv, kappa) in lock_cases.items():
    got = [float(x) for x in answers.get(name, "nan nan nan").split()]
    check(f"lock point, {name}: vlock vst {dv:+.1f} V, D(vlock) = T + tofs and kappa {kappa} "
          f"(kap1 {kap1} + 2 kap2 {kap2} dv)",
          abs(got[0] - (vst + dv)) < 1e-9 and close(got[2], period + tofs, 1e-9) and abs(got[1] - kappa) < 1e-9)
    check(f"lock point, {name}: outside the fit's vc span fails, not a clamp", answers.get(f"{name}_out") == "1 1")
check("lock point: a reference that no vc reaches fails", answers.get("unreached") == "1 1")

# ss_hot at 600 MHz by hand from the stored fit: band 7, the root of the quadratic nearest vst
params = {k: float(v) for k, v in re.findall(
    r"(\w+)\s*=\s*(\S+)", "\n".join(l[6:] for l in (ROOT / "model" / "fit_ss_hot.spice").read_text().splitlines()
                                  if l.startswith(".param")))}
c = np.log((1 / 600e6 + params["tofs"]) / params["dk7"])
roots = np.roots([params["kap2"], params["kap1"], c])
dv = float(np.real(roots[np.argmin(np.abs(roots))]))
kappa = params["kap1"] + 2 * params["kap2"] * dv
fields = answers.get("sshot", "nan nan nan nan nan").split()
trim = int(fields[1]) if fields[1].isdigit() else 0
beta = kappa * params["qcp"] * params[f"rt{trim}"] / (float(answers.get("cloop", "nan")) * 1.2)
check(f"margin at ss_hot, 600 MHz: band 7, vlock {params['vst'] + dv:.4f} V, kappa {kappa:.4f} "
      f"({100 * (kappa / params['kap1'] - 1):.1f} % over kap1) and beta from it",
      fields[0] == "7" and abs(float(fields[2]) - (params["vst"] + dv)) < 1e-9
      and close(float(fields[3]), kappa, 1e-9) and close(float(fields[4]), beta, 1e-9) and kappa > 1.1 * params["kap1"])
check("margin at ss_hot, 600 MHz: a fit whose vc span stops above the lock point fails",
      answers.get("sshot_out") == "1 1")
shutil.rmtree(TMP)

passed = sum(1 for _, ok in results if ok)
failed = len(results) - passed
print(f"{passed} passed, {failed} failed")
sys.exit(1 if failed else 0)
