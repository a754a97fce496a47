#!/usr/bin/env python3
"""Least drain-source margin over saturation of the OTA's conducting devices."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LEVELS = ["0.70", "0.30", "1.10"]
DEVICE = re.compile(r"^(x\S+)\s+\S+\s+\S+\s+\S+\s+\S+\s+(sky130_fd_pr__[np]fet_01v8\w*)\b", re.M | re.I)
RESULT = re.compile(r"^margin (\S+) (\d+) (\S+) (\S+)$", re.M)
# dummies and the triode filter resistor carry no current
LEAST_CURRENT = 1e-6


def devices(netlist):
    text = Path(netlist).read_text()
    match = re.search(r"^\.subckt ota\b.*?^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise SystemExit(f"{netlist} holds no ota subcircuit")
    found = [(name.lower(), model.lower()) for name, model in DEVICE.findall(match.group(0))]
    if not found:
        raise SystemExit(f"no mosfet found in the ota subcircuit of {netlist}")
    return found


def deck(header, netlist, found):
    circuit = (ROOT / "bench" / "ota_ac.sp").read_text().split("\n", 1)[1]
    circuit = circuit[:circuit.index(".control")]
    circuit = re.sub(r"^\.include .*$", "", circuit, flags=re.M)
    circuit = re.sub(r"^\.param vdd=.*$", "", circuit, flags=re.M)
    lines = ["ota saturation margins", f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / 'ip' / (cell + '.spice')}" for cell in ("tgate", "caps")]
    lines += [circuit, ".control", "set num_threads=1", f"foreach level {' '.join(LEVELS)}",
              "  alterparam level=$level", "  reset", "  op"]
    for index, (name, model) in enumerate(found):
        probe = f"@m.xota.{name}.m{model}"
        lines += [f"  let margin = abs({probe}[vds]) - abs({probe}[vdsat])", f"  let current = abs({probe}[id])",
                  f"  echo margin $level {index} $&margin $&current"]
    lines += ["end", ".endc", ".end", ""]
    return "\n".join(lines)


def least(stdout, found):
    rows = RESULT.findall(stdout)
    if len(rows) != len(LEVELS) * len(found):
        raise SystemExit(f"{len(rows)} of {len(LEVELS) * len(found)} device margins were read")
    worst = {}
    for level, index, margin, current in rows:
        if float(current) < LEAST_CURRENT:
            continue
        name = found[int(index)][0]
        if level not in worst or float(margin) < worst[level][0]:
            worst[level] = (float(margin), name)
    if set(worst) != set(LEVELS):
        raise SystemExit("no conducting device was found at some output level")
    return worst


def main():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if not header or not netlist:
        raise SystemExit("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    found = devices(netlist)
    (folder / "margins.sp").write_text(deck(header, netlist, found))
    result = subprocess.run(["ngspice", "-b", "margins.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "margins.log").write_text(result.stdout + result.stderr)
    if result.returncode or re.search(r"^Error", result.stdout + result.stderr, re.M):
        raise SystemExit(f"the operating-point run failed; see {folder / 'margins.log'}")
    worst = least(result.stdout, found)
    for level in LEVELS:
        margin, name = worst[level]
        print(f"least margin at {level} V out: {name}, {margin * 1e3:.1f} mV")
    print(f"margin_mv = {min(margin for margin, _ in worst.values()) * 1e3:.2f}")


if __name__ == "__main__":
    sys.exit(main())
