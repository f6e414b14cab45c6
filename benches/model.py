#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model.py  -  model parameters from block runs, model against transistors
# ---------------------------------------------------------------------------
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

BLOCK_DECKS = ["comparator", "ramp_current", "ramp_capacitance", "step"]
AGREEMENT_FRACTIONS = [0.1, 0.5, 0.9]
SWEEP_POINTS = 4096

# nanoseconds in a millisecond, and the clock period
MS_NS = 1.0e6
CLOCK_NS = 125.0

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
STAMPS = re.compile(r"stamps n0 (\d+) n1 (\d+) n2 (\d+), code (\d+)")
RESULT = re.compile(r"^result (\S+) (\d+) ([01]) (\d+) (\d+) (\d+)\s*$")
CROSSINGS = re.compile(r"^crossings (\S+) (\S+)\s*$")


class BenchError(Exception):
    pass


# ---------------------------------------------------------------------------
# Reading runs
# ---------------------------------------------------------------------------
def read_figures(text, names):
    """The last value printed under each name; every name must be there."""
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise BenchError(f"{match.group(1)} is not a number: {match.group(2)}")
            if not math.isfinite(value):
                raise BenchError(f"{match.group(1)} is not finite: {match.group(2)}")
            values[match.group(1)] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError("not printed: " + ", ".join(missing))
    return values


def read_results(text, count):
    """Model conversions as (fraction, code, overflow, n0, n1, n2)."""
    results = []
    for line in text.splitlines():
        if line.startswith("result"):
            match = RESULT.match(line)
            if not match:
                raise BenchError(f"garbled result line: {line}")
            fraction = float(match.group(1))
            code, overflow, n0, n1, n2 = (int(match.group(i)) for i in range(2, 7))
            results.append((fraction, code, overflow, n0, n1, n2))
    if len(results) != count:
        raise BenchError(f"{len(results)} model conversions of {count}")
    return results


def read_transistor_stamps(text):
    """Stamps and code of one transistor conversion, as (n0, n1, n2, code);
    None for a conversion that ended without a valid code."""
    matches = STAMPS.findall(text)
    if len(matches) != 1:
        raise BenchError("transistor conversion printed no stamps, or more than one line")
    converted = read_figures(text, ["converted"])["converted"]
    if converted != 1:
        return None
    return tuple(int(value) for value in matches[0])


def read_crossings(text):
    """The model's ground and reference crossings after release, in ns; the
    reference crossing is None where the ramp never reaches it."""
    found = []
    for line in text.splitlines():
        if line.startswith("crossings"):
            match = CROSSINGS.match(line)
            if not match:
                raise BenchError(f"garbled crossings line: {line}")
            try:
                values = [float(match.group(1)), float(match.group(2))]
            except ValueError:
                raise BenchError(f"garbled crossings line: {line}") from None
            found.append(values)
    if len(found) != 1:
        raise BenchError(f"{len(found)} crossings lines, one expected")
    ground, reference = found[0]
    if not all(math.isfinite(value) for value in (ground, reference)) or ground < 0:
        raise BenchError(f"crossings {ground} and {reference} ns")
    return ground, (reference if reference >= 0 else None)


# ---------------------------------------------------------------------------
# Model parameters
# ---------------------------------------------------------------------------
def ramp_parameters(current_low_na, current_high_na, level_low_v, level_high_v,
                    capacitance_pf, early_ns, early_v):
    """Current, output conductance and start level of C dv/dt = I - G v, from
    the current at two held levels and the ramp's level a time after release."""
    if not (current_low_na > 0 and current_high_na > 0 and capacitance_pf > 0):
        raise BenchError(f"ramp currents {current_low_na} and {current_high_na} nA, "
                         f"capacitance {capacitance_pf} pF")
    if not 0 < level_low_v < level_high_v:
        raise BenchError(f"held levels {level_low_v} and {level_high_v} V")
    if not early_ns > 0:
        raise BenchError(f"early ramp time {early_ns} ns")
    conductance_ns = (current_low_na - current_high_na) / (level_high_v - level_low_v)
    current_na = current_low_na + conductance_ns * level_low_v

    # v(t) = I/G + (start - I/G) exp(-x), x = G t / C, solved for start
    travel = early_ns / MS_NS / capacitance_pf
    x = conductance_ns * travel
    growth = math.expm1(x) / x if x else 1.0
    start = early_v - (current_na - conductance_ns * early_v) * travel * growth
    if not -level_low_v < start < level_low_v:
        raise BenchError(f"ramp start level {start} V outside +-{level_low_v} V")
    return {
        "ramp_current_na": current_na,
        "ramp_conductance_ns": conductance_ns,
        "ramp_capacitance_pf": capacitance_pf,
        "ramp_start_mv": start * 1.0e3,
    }


PARAMETER_ORDER = [
    "vref_v", "vref_tau_us",
    "ramp_current_na", "ramp_conductance_ns", "ramp_capacitance_pf", "ramp_start_mv",
    "offset_ground_mv", "offset_reference_mv",
    "delay_ground_ns", "delay_reference_ns", "fall_delay_ns", "step_delay_ns",
]


def write_parameters(path, parameters, heading):
    lines = [f"# {heading}"]
    for name in PARAMETER_ORDER:
        lines.append(f"{name:<22} {parameters[name]:.6g}")
    Path(path).write_text("\n".join(lines) + "\n")


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
def largest_difference(model_values, transistor_values):
    """Largest difference, model against transistors, of paired values."""
    if not model_values or len(model_values) != len(transistor_values):
        raise BenchError("model and transistor values do not pair up")
    return max(abs(model - transistor)
               for model, transistor in zip(model_values, transistor_values))


def reference_counts(ground_ns, reference_ns):
    """Clock counts from the ground to the reference crossing."""
    if reference_ns is None:
        raise BenchError("the model's ramp never reaches the reference")
    return (reference_ns - ground_ns) / CLOCK_NS


def integral_nonlinearity(fractions, codes):
    """Largest distance of the code transitions 1 to 255 from (k - 0.5) / 256,
    in LSB, from a sweep in rising fraction. Every transition must be seen."""
    if len(fractions) != len(codes) or len(fractions) < 2:
        raise BenchError("sweep too short")
    if any(later <= earlier for earlier, later in zip(fractions, fractions[1:])):
        raise BenchError("sweep fractions not rising")
    worst = 0.0
    for k in range(1, 256):
        transition = next((f for f, code in zip(fractions, codes) if code >= k), None)
        if transition is None or transition == fractions[0]:
            raise BenchError(f"transition to code {k} not inside the sweep")
        worst = max(worst, abs(256.0 * transition - (k - 0.5)))
    return worst


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
def spice_deck(template, header, netlist, replacements=(), step_register=True):
    lines = Path(template).read_text().splitlines()
    body = "\n".join(lines[1:])
    for old, new in replacements:
        if old not in body:
            raise BenchError(f"{template}: '{old}' not found")
        body = body.replace(old, new)
    includes = [f".include {header}", f".include {netlist}"]
    if step_register:
        includes.append(f".include {ROOT / 'analog' / 'sopra_step.sp'}")
    return "\n".join([lines[0]] + includes + [body]) + "\n"


def start_ngspice(deck_path):
    log_path = deck_path.with_suffix(".log")
    log = open(log_path, "w")
    process = subprocess.Popen(["ngspice", "-b", str(deck_path)], cwd=deck_path.parent,
                               stdout=log, stderr=subprocess.STDOUT)
    return process, log, log_path


def finish(runs):
    """Logs of the runs; every run must succeed."""
    texts = []
    failed = []
    for process, log, log_path in runs:
        status = process.wait()
        log.close()
        text = log_path.read_text(errors="replace")
        if status != 0 or re.search(r"^\s*Error", text, re.MULTILINE):
            failed.append(str(log_path))
        texts.append(text)
    if failed:
        raise BenchError("ngspice failed in " + ", ".join(failed))
    return texts


def run_model(work, parameters_path, fractions, name, crossings=False):
    fractions_path = work / f"{name}_fractions.txt"
    fractions_path.write_text("".join(f"{f:.8f}\n" for f in fractions))
    image = work / "model.vvp"
    if not image.exists():
        sources = [ROOT / "model" / "sopra_adc_model.sv", ROOT / "model" / "sopra_model_tb.sv",
                   ROOT / "rtl" / "sopra_ctrl.sv"]
        subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "model"), "-o", str(image)]
                       + [str(s) for s in sources], check=True)
    run = subprocess.run(["vvp", "-n", str(image), f"+parameters={parameters_path}",
                          f"+fractions={fractions_path}"],
                         capture_output=True, text=True)
    (work / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"model run {name} failed: {run.stdout[-300:]}{run.stderr[-300:]}")
    results = read_results(run.stdout, len(fractions))
    if crossings:
        return results, read_crossings(run.stdout)
    return results


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    work = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]

    # block runs, side by side; the comparator and step runs drive the
    # comparator from a probe, so all four run whatever the ramp does
    runs = []
    for name in BLOCK_DECKS:
        deck = work / f"block_{name}.sp"
        deck.write_text(spice_deck(ROOT / "benches" / "model" / f"{name}.sp", header, netlist))
        runs.append(start_ngspice(deck))
    comparator, current, capacitance, step = finish(runs)

    held = read_figures(current, ["current_low_na", "current_high_na",
                                  "level_low_v", "level_high_v"])
    held.update(read_figures(capacitance, ["ramp_capacitance_pf", "early_ns", "early_v"]))
    figures = read_figures(comparator, ["vref_v", "vref_tau_us",
                                        "offset_ground_mv", "offset_reference_mv",
                                        "delay_ground_ns", "delay_reference_ns"])
    figures.update(read_figures(step, ["step_delay_ns", "fall_delay_ns"]))
    parameters = {name: figures[name] for name in PARAMETER_ORDER if name in figures}
    parameters.update(ramp_parameters(held["current_low_na"], held["current_high_na"],
                                      held["level_low_v"], held["level_high_v"],
                                      held["ramp_capacitance_pf"],
                                      held["early_ns"], held["early_v"]))
    parameters_path = work / "model_parameters.txt"
    write_parameters(parameters_path, parameters,
                     f"written by benches/model.py from the block runs at {corner}")
    for name in PARAMETER_ORDER:
        print(f"parameter {name:<22} {parameters[name]:.6g}")

    # transistor conversions at the typical corner only, where the rows bind,
    # started once the four block runs have ended
    conversions = []
    if corner == "typical":
        for fraction in AGREEMENT_FRACTIONS:
            deck = work / f"conversion_{fraction}.sp"
            deck.write_text(spice_deck(
                ROOT / "benches" / "conversion.sp", header, netlist,
                [(".param fraction = 0.5", f".param fraction = {fraction}"),
                 (".include benches/", f".include {ROOT / 'benches'}/"),
                 ("$ROOT", str(ROOT))], step_register=False))
            conversions.append(start_ngspice(deck))

    # model: the span from its own ramp equation, however long, then the
    # agreement fractions and a sweep through the controller
    agreement, (ground_ns, reference_ns) = run_model(work, parameters_path, AGREEMENT_FRACTIONS,
                                                     "agreement", crossings=True)
    print(f"model crossings {ground_ns:.1f} ns and "
          f"{'never' if reference_ns is None else f'{reference_ns:.1f} ns'} after release")
    print(f"reference_counts = {reference_counts(ground_ns, reference_ns):.2f}")

    sweep = [(k + 0.5) / SWEEP_POINTS for k in range(SWEEP_POINTS)]
    results = run_model(work, parameters_path, sweep, "sweep")
    try:
        print(f"inl_lsb = {integral_nonlinearity(sweep, [r[1] for r in results]):.4f}")
    except BenchError as error:
        print(f"no integral nonlinearity: {error}")

    if conversions:
        transistor = [read_transistor_stamps(text) for text in finish(conversions)]
        if None in transistor:
            # the comparisons' figures stay unprinted, and their rows fail
            missing = [f for f, t in zip(AGREEMENT_FRACTIONS, transistor) if t is None]
            print(f"no valid transistor code at {', '.join(map(str, missing))}")
            return 0
        model = [(r[3], r[4], r[5], r[1]) for r in agreement]
        for fraction, (m0, m1, m2, mcode), (t0, t1, t2, tcode) in zip(
                AGREEMENT_FRACTIONS, model, transistor):
            print(f"fraction {fraction}: model stamps {m0} {m1} {m2}, code {mcode}; "
                  f"transistor stamps {t0} {t1} {t2}, code {tcode}")
        print("n0_difference_halves = "
              f"{largest_difference([m[0] for m in model], [t[0] for t in transistor])}")
        print("n1_difference_halves = "
              f"{largest_difference([m[1] - m[0] for m in model], [t[1] - t[0] for t in transistor])}")
        print("n2_difference_halves = "
              f"{largest_difference([m[2] - m[0] for m in model], [t[2] - t[0] for t in transistor])}")
        print("code_difference_lsb = "
              f"{largest_difference([m[3] for m in model], [t[3] for t in transistor])}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, KeyError, OSError, subprocess.CalledProcessError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
