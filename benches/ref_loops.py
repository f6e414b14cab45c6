#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# ref_loops.py  -  reference loops opened in the drawn cell's extraction
# ---------------------------------------------------------------------------
# The extraction joins each loop's two ports into one net. Each opened copy
# is the extracted sopra_ref with the devices on one side of one loop moved
# to a net of their own, so every wire capacitance of the drawn cell stays
# in place; benches/ref_loops.sp then probes the break (Tian's method).
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "ref_loops.sp"
CELL = "sopra_ref"

# loop: (net, device type, gate net, moved terminal, new net, devices)
# The moved terminals are the sense side (the diode gates) or, for the
# core loop, the drive side (the drains of the mirror unit and the cascode).
LOOPS = [
    ("pgate", [("pmos", "pgate", "diffusion"), ("nmos", "rgate", "diffusion")], "pdiode"),
    ("step", [("pmos", "step", "gate")], "step_sense"),
    ("vref", [("pmos", "vref", "gate")], "vref_sense"),
    ("rgate", [("pmos", "rgate", "gate")], "rsense"),
]
MODELS = {"sg13_lv_pmos": "pmos", "sg13_lv_nmos": "nmos"}
KIT_DEVICES = {"npn13g2", "cap_cmim"}


class BenchError(Exception):
    pass


def read_cell(netlist, name):
    # the extracted subcircuit: flat, devices and capacitors only
    lines, body, ports = [], None, None
    for raw in Path(netlist).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and words[1] == name:
            ports, body = words[2:], []
        elif body is not None and words[0].lower() == ".ends":
            return ports, body
        elif body is not None and not line.startswith("*"):
            body.append(words)
    raise BenchError(f"{netlist}: no subcircuit {name}")


def opened(ports, body, net, rules, new_net):
    moved = {rule: 0 for rule in rules}
    lines = []
    for words in body:
        plain = [word for word in words if "=" not in word]
        if words[0][0] in "Xx" and plain[-1] in MODELS:
            drain, gate, source, bulk = words[1:5]
            kind = MODELS[plain[-1]]
            for rule in rules:
                rule_kind, rule_gate, terminal = rule
                if kind == rule_kind and gate == rule_gate and net in (drain, source):
                    if terminal == "gate":
                        gate = new_net
                    elif drain == net:
                        drain = new_net
                    else:
                        source = new_net
                    moved[rule] += 1
                    break
            words = [words[0], drain, gate, source, bulk] + words[5:]
        elif words[0][0] in "Xx" and plain[-1].lower() not in KIT_DEVICES:
            raise BenchError(f"{CELL} is not flat: {' '.join(words)}")
        lines.append(" ".join(words))
    for rule, count in moved.items():
        if count == 0:
            raise BenchError(f"loop {net}: no {rule[0]} with gate {rule[1]} on {net}")
    extra = ([] if net in ports else [net]) + [new_net]
    name = f"{CELL}_open_{net}"
    text = [f".subckt {name} {' '.join(ports + extra)}"] + lines + [f".ends {name}"]
    print(f"loop {net}: {sum(moved.values())} devices moved to {new_net}")
    return "\n".join(text) + "\n"


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    work = Path(os.environ["SIGNOFF_DIR"])
    ports, body = read_cell(netlist, CELL)
    copies = work / "opened.spice"
    copies.write_text("".join(opened(ports, body, net, rules, new_net) for net, rules, new_net in LOOPS))

    lines = DECK.read_text().splitlines()
    deck = work / "ref_loops.sp"
    deck.write_text("\n".join([lines[0], f".include {header}", f".include {netlist}",
                               f".include {copies}"] + lines[1:]) + "\n")
    log = work / "ref_loops.log"
    with open(log, "w") as stream:
        status = subprocess.run(["ngspice", "-b", str(deck)], cwd=work, stdout=stream,
                                stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    if status != 0 or re.search(r"^\s*Error", text, re.MULTILINE):
        raise BenchError(f"ngspice failed, see {log}")
    margins = re.findall(r"^phase_margin_deg = (\S+)", text, re.MULTILINE)
    if len(margins) != len(LOOPS):
        raise BenchError(f"{len(margins)} phase margins in {log}, {len(LOOPS)} loops")
    for line in text.splitlines():
        if line.startswith(("phase_margin_deg", "vref shift")):
            print(line)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, KeyError, OSError) as error:
        print(f"ref_loops bench failed: {error}", file=sys.stderr)
        sys.exit(1)
