# ---------------------------------------------------------------------------
# sweep_table.py  -  codes, errors and run times of the conversion sweep
# ---------------------------------------------------------------------------
"""Usage: sweep_table.py RUNS_DIR --corners A,B --fractions F1,F2 --commit C > doc/sweep_table.rst

Reads each run's log under RUNS_DIR/spec/conversion/CORNER_fraction_F/run.log.
A run that stopped, was cut off or ended without a valid code in order is a
listed miss with its cause; a missing or garbled log fails the script."""
import argparse
import math
import re
import sys
from pathlib import Path

LIMIT_LSB = 1.5
FULL_SCALE = 256
TOP_CODE = 255

STAMPS = re.compile(r"^stamps n0 (\S+) n1 (\S+) n2 (\S+), code (\S+), valid (\S+), overflow (\S+)\s*$",
                    re.M)
STAMPS_START = re.compile(r"^stamps ", re.M)
CONVERTED = re.compile(r"^converted = (\S+)\s*$", re.M)
ERROR = re.compile(r"^error_lsb = (\S+)\s*$", re.M)
STOP = re.compile(r"Timestep too small; time = (\S+), timestep = \S+: trouble with (\S+)")
NGSPICE_ERROR = re.compile(r"^\s*Error:?\s*(.*)$", re.M)
RUN_TIME = re.compile(r"^Total analysis time \(seconds\) = (\S+)\s*$", re.M)
POINTS = re.compile(r"^Accepted timepoints = (\S+)\s*$", re.M)
NGSPICE_START = re.compile(r"^Circuit: ", re.M)


class SweepError(Exception):
    pass


# ---------------------------------------------------------------------------
# Reading one run
# ---------------------------------------------------------------------------
def number(text, what, log, kind=float):
    try:
        value = kind(text)
    except ValueError:
        raise SweepError(f"{log}: {what} is not a number: {text}")
    if kind is float and not math.isfinite(value):
        raise SweepError(f"{log}: {what} is not finite: {text}")
    return value


def single(pattern, text, what, log):
    """The one match of pattern, or None; two matches are garbled."""
    matches = pattern.findall(text)
    if len(matches) > 1:
        raise SweepError(f"{log}: {len(matches)} lines of {what}")
    return matches[0] if matches else None


def ideal_code(fraction):
    return min(FULL_SCALE * fraction, TOP_CODE)


def stop_cause(text):
    """Where the solver gave up, as words, or None."""
    stop = STOP.search(text)
    if stop:
        time_us = float(stop.group(1)) * 1e6
        device = stop.group(2).split(":")[0]
        model = re.search(r":(\w+?)(?:_nx)?_", stop.group(2))
        named = f"{device} ({model.group(1)})" if model else device
        return f"timestep too small at {time_us:.2f} us in {named}"
    error = NGSPICE_ERROR.search(text)
    if error:
        return f"ngspice error: {error.group(1).strip()}"
    return None


def read_run(log, fraction):
    """Code, error, stamps, run time, time points and result of one run."""
    if not log.is_file():
        raise SweepError(f"missing run: {log}")
    text = log.read_text(errors="replace")
    stamps = single(STAMPS, text, "stamps", log)
    if stamps is None and STAMPS_START.search(text):
        raise SweepError(f"{log}: garbled stamps line")
    run_time = single(RUN_TIME, text, "analysis time", log)
    points = single(POINTS, text, "accepted time points", log)
    if stamps is None and run_time is None and points is None:
        if not NGSPICE_START.search(text):
            raise SweepError(f"{log}: not an ngspice log")
        return {"code": "", "n0": "", "n1": "", "n2": "", "ideal": ideal_code(fraction),
                "run_s": None, "points": "", "error": None,
                "result": "miss, " + (stop_cause(text) or "cut off before its result")}
    if stamps is None or run_time is None or points is None:
        raise SweepError(f"{log}: stamps, analysis time or time points missing")
    n0, n1, n2, code, valid, overflow = (number(value, "a stamp or flag", log, int) for value in stamps)
    converted = single(CONVERTED, text, "converted", log)
    if converted is None:
        raise SweepError(f"{log}: no converted line")
    run = {
        "code": code, "n0": n0, "n1": n1, "n2": n2,
        "ideal": ideal_code(fraction),
        "run_s": number(run_time, "analysis time", log),
        "points": number(points, "time points", log, int),
        "error": None,
    }
    cause = stop_cause(text)
    if cause:
        run["result"] = f"miss, {cause}"
        return run
    if number(converted, "converted", log) != 1:
        reasons = []
        if not valid:
            reasons.append("valid low")
        if overflow:
            reasons.append("overflow")
        if not (n0 < n2 and n0 <= n1 <= n2):
            reasons.append("stamps out of order")
        run["result"] = "miss, no valid code (" + ", ".join(reasons or ["not converted"]) + ")"
        return run
    run["error"] = code - run["ideal"]
    printed = single(ERROR, text, "error_lsb", log)
    if printed is None or abs(number(printed, "error_lsb", log) - run["error"]) > 0.005:
        raise SweepError(f"{log}: printed error {printed} against code {code} and ideal {run['ideal']}")
    if abs(run["error"]) <= LIMIT_LSB:
        run["result"] = "met"
    else:
        run["result"] = f"miss, error beyond {LIMIT_LSB} LSB"
    return run


# ---------------------------------------------------------------------------
# Table
# ---------------------------------------------------------------------------
def row(cells):
    return f"   * - {cells[0]}\n" + "".join(f"     - {cell}\n" for cell in cells[1:])


def table(runs_dir, corners, fractions, commit):
    runs = {}
    for corner in corners:
        for fraction in fractions:
            log = runs_dir / "spec" / "conversion" / f"{corner}_fraction_{fraction}" / "run.log"
            runs[corner, fraction] = read_run(log, float(fraction))
    misses = sum(run["result"] != "met" for run in runs.values())
    lines = [
        ".. Generated by scripts/sweep_table.py from `make sweep`; do not edit.",
        "",
        f"The table below comes from ``make sweep`` at commit {commit}: the conversion bench of",
        "``signoff/sopra.toml`` by ``signoff sim`` without mismatch samples, the reference, the",
        "comparator and the ramp as extracted from their layouts and the mux and the step register",
        "as schematics. The error is the code less",
        f"{FULL_SCALE} times the fraction, clipped at {TOP_CODE}, and a run is met within "
        f"{LIMIT_LSB} LSB.",
        "The run time is ngspice's analysis time of the run, which is wall-clock time with the",
        "sweep's four runs at once beside other work, and the points are its accepted time points.",
        f"{len(runs) - misses} of the {len(runs)} runs are met and {misses} missed.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
    ]
    text = "\n".join(lines) + "\n"
    text += row(["Fraction", "Corner", "Code", "Ideal", "Error (LSB)", "n0", "n1", "n2",
                 "Run time (s)", "Points", "Result"])
    for fraction in fractions:
        for corner in corners:
            run = runs[corner, fraction]
            error = "" if run["error"] is None else f"{run['error']:+.2f}"
            run_time = "" if run["run_s"] is None else f"{run['run_s']:.0f}"
            text += row([fraction, corner, run["code"], f"{run['ideal']:.2f}", error,
                         run["n0"], run["n1"], run["n2"], run_time, run["points"],
                         run["result"]])
    return text


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("runs_dir", type=Path)
    parser.add_argument("--corners", required=True)
    parser.add_argument("--fractions", required=True)
    parser.add_argument("--commit", required=True)
    arguments = parser.parse_args(argv)
    corners = [corner for corner in arguments.corners.split(",") if corner]
    fractions = [fraction for fraction in arguments.fractions.split(",") if fraction]
    if not corners or not fractions:
        raise SweepError("no corners or no fractions")
    for fraction in fractions:
        number(fraction, "fraction", "--fractions")
    sys.stdout.write(table(arguments.runs_dir, corners, fractions, arguments.commit))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except SweepError as error:
        print(f"sweep_table.py: {error}", file=sys.stderr)
        sys.exit(1)
