#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# datasheet.py  -  datasheet tables and curves from the sign-off runs
# ---------------------------------------------------------------------------
import csv
import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["typical", "slow_cold", "fast_hot"]

# netlist of each bench's figures
MACRO = "extracted reference, comparator and ramp; schematic mux, enable shifters and step register"
NETLIST = {
    "ref_startup":          "extracted",
    "ref_tempco":           "extracted",
    "ref_supply":           "extracted",
    "ref_loops":            "extracted, loops opened",
    "ref_branches":         "schematic",
    "ground_crossing":      MACRO,
    "comp_delay":           MACRO,
    "comp_edge":            MACRO,
    "comp_noise":           MACRO,
    "conversion":           MACRO,
    "conversion_verilator": MACRO,
    "power_down":           MACRO,
    "power_order":          MACRO,
    "model":                "model, parameters from the extracted reference, comparator and ramp and the schematic mux",
    "controller":           "logic, model",
    "controller_flow":      "routed layout",
    "layout_rules":         "drawn layout",
    "layout_rules_comp":    "drawn layout",
    "layout_rules_ramp":    "drawn layout",
    "layout_coupling":      "extracted layout",
    "comp_offset":          "extracted",
    "ramp_slope":           "extracted",
}

# configurations whose rows the tables give, after sopra.toml
CELL_CONFIGURATIONS = ["sopra_ref", "sopra_comp", "sopra_ramp"]

SECTIONS = [
    ("The reference is characterised by the following rows.",
     ["tc_ref", "tc_ref_typical", "tc_ref_mismatch", "sigma_ref", "ref_startup", "ref_restart",
      "ref_loops", "branch_floor", "branch_floor_mismatch", "branch_floor_3sigma",
      "branch_floor_sigma", "line_regulation", "psrr_1khz",
      "psrr_100khz", "reference_noise", "tc_ref_extracted"]),
    ("The conversion is characterised by the following rows.",
     ["function_typical", "function", "first_code", "error_10", "error_50", "error_90",
      "raw_error_90", "range_ends", "range_limits", "ramp_counts", "span_mismatch", "span_sigma",
      "ground_crossing",
      "ground_crossing_corners", "ground_crossing_mismatch", "comparator_offset",
      "comparator_delay", "comparator_delay_change", "comp_o1_fall", "comp_o1_low", "comp_rise",
      "comp_o1_rise",
      "comp_fall", "comp_step_fall", "comp_edge_charge", "comp_edge_peak", "comparator_noise",
      "code_noise_90",
      "verilator_conversion", "split_function", "split_error_90", "split_reverse_function",
      "split_reverse_error_90"]),
    ("The supply currents are given in the following rows.",
     ["active_current", "off_current", "split_off_current", "order_current", "sleep_current",
      "conversion_energy"]),
    ("The model is compared with the transistors in the following rows.",
     ["model_agreement", "stamp_n0", "stamp_n1", "stamp_n2", "model_span", "model_inl"]),
    ("The controller and the drawn layout are checked by the following rows.",
     ["controller_bench", "controller_reset", "flow_slack", "flow_violations", "latchup_ties",
      "wide_metal_spacing", "floating_wells", "enable_coupling", "bias_coupling"]),
    ("The drawn comparator and ramp are checked alone by the following rows.",
     ["comparator_built_in_offset", "comp_latchup_ties", "comp_wide_metal_spacing",
      "comp_floating_wells", "ramp_slope_extracted", "ramp_latchup_ties", "ramp_wide_metal_spacing",
      "ramp_floating_wells"]),
]


class DatasheetError(Exception):
    pass


# ---------------------------------------------------------------------------
# Rows and values
# ---------------------------------------------------------------------------
def read_rows(config):
    """Rows of a configuration and the files it includes, by name."""
    rows = {}
    data = tomllib.loads(config.read_text())
    if "include" in data:
        rows.update(read_rows(ROOT / data["include"]))
    for row in data.get("spec", []):
        rows[row["name"]] = row
    return rows


def once_benches(config):
    """Benches that simulate no corner."""
    data = tomllib.loads(config.read_text())
    return {bench["name"] for bench in data.get("bench", []) if "no_corners" in bench}


def read_values(path):
    if not path.exists():
        raise DatasheetError(f"no values file: {path}")
    values = {}
    with path.open() as handle:
        for record in csv.DictReader(handle):
            try:
                value = float(record["value"])
            except ValueError:
                raise DatasheetError(f"{path}: {record['row']} has no number: {record['value']}")
            values.setdefault(record["row"], []).append((record["where"], value, record["unit"]))
    return values


def number(value):
    """Four significant digits, no trailing zeros, thousands separated."""
    if value == int(value) and abs(value) < 1e6:
        return f"{int(value):,}"
    text = f"{value:.4g}"
    if "e" in text:
        return text
    if abs(value) >= 1000:
        return f"{float(text):,.0f}"
    return text


def spread(values):
    low, high = min(values), max(values)
    return number(low) if low == high else f"{number(low)} to {number(high)}"


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{number(row['min'])} to {number(row['max'])}"
    if "min" in row:
        return f"at least {number(row['min'])}"
    if "max" in row:
        return f"at most {number(row['max'])}"
    return "printed"


# verdict of a row's item in signoff's report; a stretch row has no item,
# only a note with its verdict in words
VERDICTS = {"pass": "met", "fail": "not met"}
STRETCH_NOTE = re.compile(r"^stretch row (\w+), (met|not met|measured|not measured)\b")
STRETCH_VERDICTS = {"met": "pass", "measured": "pass", "not met": "fail", "not measured": "fail"}


def read_verdicts(path):
    """Status of every row of one configuration, from signoff's report."""
    if not path.exists():
        raise DatasheetError(f"no report: {path}")
    report = json.loads(path.read_text())
    try:
        items = report["checks"]["spec"]["items"]
        notes = report["checks"]["spec"].get("notes", [])
    except (KeyError, TypeError):
        raise DatasheetError(f"{path}: no spec check in the report")
    verdicts = {item["name"]: item["status"] for item in items}
    for note in notes:
        match = STRETCH_NOTE.match(note)
        if match:
            verdicts[match.group(1)] = STRETCH_VERDICTS[match.group(2)]
    return verdicts


def status(row, verdicts):
    name = row["name"]
    if name not in verdicts:
        raise DatasheetError(f"row {name} has no item in signoff's report")
    if verdicts[name] not in VERDICTS:
        raise DatasheetError(f"row {name}: unknown status {verdicts[name]} in signoff's report")
    verdict = VERDICTS[verdicts[name]]
    if "min" not in row and "max" not in row:
        return "printed" if verdict == "met" else "not measured"
    return f"{verdict}, stretch" if row.get("stretch") else verdict


def characteristics(rows, values, verdicts):
    """One table a section: minimum, typical and maximum over the corners."""
    listed = {name for _, names in SECTIONS for name in names}
    if set(rows) - listed:
        raise DatasheetError(f"rows in no section: {', '.join(sorted(set(rows) - listed))}")
    lines = []
    for sentence, names in SECTIONS:
        lines += [sentence, "", ".. list-table::", "   :header-rows: 1", "",
                  "   * - Row", "     - Parameter", "     - Min", "     - Typ", "     - Max",
                  "     - Unit", "     - Limit", "     - Status", "     - Netlist"]
        for name in names:
            if name not in rows:
                raise DatasheetError(f"row {name} is in no configuration")
            row = rows[name]
            found = values.get(name, [])
            bench = row["figure"].split(".")[0]
            unit = row.get("unit", "")
            typical = [v for where, v, _ in found if where.split()[0].rstrip(",") == "typical"]
            every = [v for _, v, _ in found]
            cells = [name, row.get("about", ""),
                     number(min(every)) if every else "",
                     spread(typical) if typical else "",
                     number(max(every)) if every else "",
                     unit, limit_text(row), status(row, verdicts), NETLIST.get(bench, bench)]
            lines.append(f"   * - {cells[0]}")
            lines += [f"     - {cell}" for cell in cells[1:]]
        lines.append("")
    return lines


README_START = "<!-- results table, generated by scripts/datasheet.py -->"
README_END = "<!-- end of the results table -->"


def corners_of(found, once):
    if once:
        return "once"
    seen = [corner for corner in CORNERS if any(w.split()[0].rstrip(",") == corner for w, _, _ in found)]
    return ", ".join(seen) if seen else ""


def readme_table(rows, values, verdicts, configurations, once):
    """Markdown table of every row for the README, with its bench and run."""
    lines = ["| Row | Limit | Result | Unit | Corners | Status | Netlist | Run |",
             "|---|---|---|---|---|---|---|---|"]
    for _, names in SECTIONS:
        for name in names:
            row = rows[name]
            found = values.get(name, [])
            bench = row["figure"].split(".")[0]
            result = spread([v for _, v, _ in found]) if found else "not measured"
            if len(found) > 3:
                result += f" ({len(found)} values)"
            lines.append(f"| {name} | {limit_text(row)} | {result} | {row.get('unit', '')} | "
                         f"{corners_of(found, bench in once)} | {status(row, verdicts)} | "
                         f"{NETLIST.get(bench, bench)} | {configurations[name]}, bench {bench} |")
    return lines


def update_readme(table):
    path = ROOT / "README.md"
    text = path.read_text()
    if text.count(README_START) != 1 or text.count(README_END) != 1:
        raise DatasheetError("README.md has no single pair of results table markers")
    head, rest = text.split(README_START)
    _, tail = rest.split(README_END)
    path.write_text(head + README_START + "\n" + "\n".join(table) + "\n" + README_END + tail)


# ---------------------------------------------------------------------------
# Curves
# ---------------------------------------------------------------------------
TEMPERATURE = re.compile(r"^temp_c = (\S+) vref_v = (\S+)\s*$")
RESULT = re.compile(r"^result (\S+) (\d+) ([01]) (\d+) (\d+) (\d+)\s*$")


def reference_curves(folder):
    curves = {}
    for corner in CORNERS:
        log = folder / corner / "run.log"
        if not log.exists():
            raise DatasheetError(f"no run log: {log}")
        points = [(float(m.group(1)), float(m.group(2)))
                  for m in map(TEMPERATURE.match, log.read_text().splitlines()) if m]
        if len(points) < 2:
            raise DatasheetError(f"{log}: no temperature sweep")
        curves[corner] = points
    return curves


def model_sweep(log):
    if not log.exists():
        raise DatasheetError(f"no model sweep: {log}")
    points = [(float(m.group(1)), int(m.group(2)))
              for m in map(RESULT.match, log.read_text().splitlines()) if m]
    if len(points) < 256:
        raise DatasheetError(f"{log}: model sweep too short")
    return points


def plot(run, sopra_values):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    # reference against temperature, extracted
    curves = reference_curves(run / "sopra_ref" / "spec" / "ref_tempco")
    figure, axes = pyplot.subplots(figsize=(5.5, 3.4), dpi=110)
    for corner, points in curves.items():
        axes.plot([t for t, _ in points], [v * 1e3 for _, v in points], marker="o",
                  markersize=3, label=corner)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("vref (mV)")
    axes.set_title("sopra_ref, extracted, signoff run signoff/sopra_ref.toml", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "vref_temperature.png")
    pyplot.close(figure)

    # code error against input: model sweep, transistor points on it
    sweep = model_sweep(run / "sopra" / "spec" / "model" / "typical" / "sweep.log")
    transistors = []
    for name in ["function_typical", "error_10", "error_50", "error_90", "range_ends", "range_limits"]:
        for where, value, _ in sopra_values.get(name, []):
            match = re.match(r"typical fraction=(\S+)", where)
            if match:
                transistors.append((float(match.group(1)), value))
    if not transistors:
        raise DatasheetError("no transistor conversions at the typical corner")
    figure, axes = pyplot.subplots(figsize=(5.5, 3.4), dpi=110)
    axes.plot([f for f, _ in sweep], [code - min(255, 256 * f) for f, code in sweep],
              linewidth=0.5, label="model, 4,096 inputs")
    axes.plot([f for f, _ in transistors], [e for _, e in transistors], "o", color="black",
              markersize=4, label="transistors")
    axes.set_xlabel("input / vref")
    axes.set_ylabel("code error (LSB)")
    axes.set_xlim(0, 1.12)
    axes.set_ylim(-1.5, 1.5)
    axes.set_title("typical corner, signoff run signoff/sopra.toml", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="lower left")
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "code_error.png")
    pyplot.close(figure)


def main():
    if len(sys.argv) != 3:
        raise DatasheetError("usage: datasheet.py RUN_FOLDER RUN_NAME")
    run = Path(sys.argv[1])
    sopra_values = read_values(run / "sopra" / "spec" / "values.csv")
    rows = read_rows(ROOT / "signoff" / "sopra.toml")
    configurations = {name: "signoff/sopra.toml" for name in rows}
    values = dict(sopra_values)
    verdicts = read_verdicts(run / "sopra" / "report.json")
    for cell in CELL_CONFIGURATIONS:
        cell_rows = read_rows(ROOT / "signoff" / f"{cell}.toml")
        for name in cell_rows:
            configurations.setdefault(name, f"signoff/{cell}.toml")
        rows.update(cell_rows)
        values.update(read_values(run / cell / "spec" / "values.csv"))
        verdicts.update(read_verdicts(run / cell / "report.json"))

    lines = [
        "..",
        "   Generated by scripts/datasheet.py; not edited by hand.",
        "",
        f"The tables of this section are generated from the values of {sys.argv[2]}.",
        "",
    ] + characteristics(rows, values, verdicts)
    (ROOT / "doc" / "datasheet_tables.rst").write_text("\n".join(lines))
    once = once_benches(ROOT / "signoff" / "sopra.toml")
    update_readme(readme_table(rows, values, verdicts, configurations, once))
    plot(run, sopra_values)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except DatasheetError as error:
        print(f"datasheet.py: {error}", file=sys.stderr)
        sys.exit(1)
