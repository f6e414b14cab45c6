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
SPAN_FRACTION = 0.9

# ramp levels held and crossed in the block decks
LEVEL_LOW_V = 0.05
LEVEL_HIGH_V = 0.35

# nanoseconds in a millisecond, and the clock period
MS_NS = 1.0e6
CLOCK_NS = 125.0

# a ramp without a reference crossing stops at 1,400 half periods
OVERFLOW_COUNTS = 700

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
STAMPS = re.compile(r"stamps n0 (\d+) n1 (\d+) n2 (\d+), code (\d+)")
RESULT = re.compile(r"^result (\S+) (\d+) ([01]) (\d+) (\d+) (\d+)\s*$")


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


def read_transistor_code(text):
    matches = STAMPS.findall(text)
    if len(matches) != 1:
        raise BenchError("transistor conversion printed no stamps")
    converted = read_figures(text, ["converted"])["converted"]
    if converted != 1:
        raise BenchError("transistor conversion gave no valid code")
    return int(matches[0][3])


# ---------------------------------------------------------------------------
# Model parameters
# ---------------------------------------------------------------------------
def travel_ms(current_na, conductance_ns, start, level):
    """(t / C) of C dv/dt = I - G v from start to level, in ms/pF; None for never."""
    drive = current_na - conductance_ns * level
    if drive <= 0:
        return None
    y = conductance_ns * (level - start) / drive
    return (level - start) / drive * (math.log1p(y) / y if y else 1.0)


def ramp_parameters(current_low_na, current_high_na, capacitance_pf, low_ns):
    """Current, output conductance and start level of C dv/dt = I - G v, from
    the current at two held levels and the time to the lower one."""
    if not (current_low_na > 0 and current_high_na > 0 and capacitance_pf > 0):
        raise BenchError(f"ramp currents {current_low_na} and {current_high_na} nA, "
                         f"capacitance {capacitance_pf} pF")
    if not low_ns > 0:
        raise BenchError(f"ramp time {low_ns} ns to {LEVEL_LOW_V} V")
    conductance_ns = (current_low_na - current_high_na) / (LEVEL_HIGH_V - LEVEL_LOW_V)
    current_na = current_low_na + conductance_ns * LEVEL_LOW_V

    # start level from the time to the lower level, by bisection
    low, high = -LEVEL_LOW_V, LEVEL_LOW_V
    for _ in range(100):
        start = (low + high) / 2
        if capacitance_pf * travel_ms(current_na, conductance_ns, start, LEVEL_LOW_V) * MS_NS > low_ns:
            low = start
        else:
            high = start
    if not -LEVEL_LOW_V < start < LEVEL_LOW_V:
        raise BenchError(f"ramp start level {start} V outside +-{LEVEL_LOW_V} V")
    return {
        "ramp_current_na": current_na,
        "ramp_conductance_ns": conductance_ns,
        "ramp_capacitance_pf": capacitance_pf,
        "ramp_start_mv": start * 1.0e3,
    }


def ramp_spans(current_low_na, current_high_na, capacitance_pf, reference_v):
    """Whether the ramp passes the reference within the controller's
    1,400 half periods, from the held currents alone."""
    conductance_ns = (current_low_na - current_high_na) / (LEVEL_HIGH_V - LEVEL_LOW_V)
    current_na = current_low_na + conductance_ns * LEVEL_LOW_V
    if current_na <= 0 or capacitance_pf <= 0:
        return False
    travel = travel_ms(current_na, conductance_ns, 0.0, reference_v)
    return travel is not None and capacitance_pf * travel * MS_NS < OVERFLOW_COUNTS * CLOCK_NS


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
def code_difference(model_codes, transistor_codes):
    """Largest code difference, model against transistors, in LSB."""
    if not model_codes or len(model_codes) != len(transistor_codes):
        raise BenchError("model and transistor codes do not pair up")
    return max(abs(model - transistor) for model, transistor in zip(model_codes, transistor_codes))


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


def finish(runs, may_fail=()):
    """Logs of the runs; a failed run is None if its place is in may_fail."""
    texts = []
    for place, (process, log, log_path) in enumerate(runs):
        status = process.wait()
        log.close()
        text = log_path.read_text(errors="replace")
        if status != 0 or re.search(r"^\s*Error", text, re.MULTILINE):
            if place not in may_fail:
                raise BenchError(f"ngspice failed in {log_path}")
            print(f"ngspice failed in {log_path}")
            text = None
        texts.append(text)
    return texts


def run_model(work, parameters_path, fractions, name):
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
    return read_results(run.stdout, len(fractions))


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    work = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]

    # block runs, side by side
    runs = []
    for name in BLOCK_DECKS:
        deck = work / f"block_{name}.sp"
        deck.write_text(spice_deck(ROOT / "benches" / "model" / f"{name}.sp", header, netlist))
        runs.append(start_ngspice(deck))

    # A ramp that cannot reach the reference leaves the comparator and step
    # runs without crossings; the model's span is then the overflow.
    comparator, current, capacitance, step = finish(runs, may_fail=[0, 3])
    held = read_figures(current, ["current_low_na", "current_high_na", "reference_v"])
    held.update(read_figures(capacitance, ["ramp_capacitance_pf"]))
    if not ramp_spans(held["current_low_na"], held["current_high_na"],
                      held["ramp_capacitance_pf"], held["reference_v"]):
        print(f"the ramp does not reach the reference in {OVERFLOW_COUNTS} counts")
        print(f"reference_counts = {OVERFLOW_COUNTS}")
        return 0
    if comparator is None or step is None:
        raise BenchError("comparator or step run failed with a ramp that spans the reference")

    figures = read_figures(comparator, ["vref_v", "vref_tau_us", "ramp_low_ns",
                                        "offset_ground_mv", "offset_reference_mv",
                                        "delay_ground_ns", "delay_reference_ns"])
    figures.update(read_figures(step, ["step_delay_ns", "fall_delay_ns"]))
    parameters = {name: figures[name] for name in PARAMETER_ORDER if name in figures}
    parameters.update(ramp_parameters(held["current_low_na"], held["current_high_na"],
                                      held["ramp_capacitance_pf"], figures["ramp_low_ns"]))
    parameters_path = work / "model_parameters.txt"
    write_parameters(parameters_path, parameters,
                     f"written by benches/model.py from the block runs at {corner}")
    for name in PARAMETER_ORDER:
        print(f"parameter {name:<22} {parameters[name]:.6g}")

    # transistor conversions at the typical corner only, where the row binds,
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

    # model: agreement fractions, then the full ramp
    agreement = run_model(work, parameters_path, AGREEMENT_FRACTIONS + [SPAN_FRACTION], "agreement")
    span = agreement[-1]
    counts = OVERFLOW_COUNTS if span[2] else (span[5] - span[3]) / 2
    print(f"reference_counts = {counts}")

    sweep = [(k + 0.5) / SWEEP_POINTS for k in range(SWEEP_POINTS)]
    results = run_model(work, parameters_path, sweep, "sweep")
    print(f"inl_lsb = {integral_nonlinearity(sweep, [r[1] for r in results]):.4f}")

    if conversions:
        transistor_codes = [read_transistor_code(text) for text in finish(conversions)]
        model_codes = [r[1] for r in agreement[:len(AGREEMENT_FRACTIONS)]]
        for fraction, model, transistor in zip(AGREEMENT_FRACTIONS, model_codes, transistor_codes):
            print(f"fraction {fraction}: model code {model}, transistor code {transistor}")
        print(f"code_difference_lsb = {code_difference(model_codes, transistor_codes)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, KeyError, OSError, subprocess.CalledProcessError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
