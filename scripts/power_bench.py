#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# power_bench.py: macro and trim logic power against the budget
# ------------------------------------------------------------------------------
"""The power bench of the Kahlin macro at one corner.

Trims the macro and measures each supply strap in one deck, runs the routed
trim logic in a deck of its own, and prints every share beside its budget and
the total. Any failed run or missing figure exits non-zero.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
ROUTED = ROOT / "build" / "logic" / "kahlin_trim_routed.spice"

# the Kahlin Architecture, section 10 (mW); the logic's output buffers and the
# ibias input fall to the margin
BUDGET = {
    "line":      1.35,
    "tap":       0.27,
    "sampler":   0.55,
    "front_end": 0.10,
    "dac":       0.02,
    "rails":     0.15,
    "logic":     0.05,
}

# printed name of each share of the macro deck, by supply strap
MACRO_SHARES = {
    "line":  "line",
    "tap":   "tap",
    "samp":  "sampler",
    "front": "front_end",
    "buf":   "buffers",
    "dac":   "dac",
    "amp":   "rails",
    "bias":  "bias",
}

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class BenchError(Exception):
    pass


def figures(text):
    found = {}
    for match in re.finditer(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", text, re.M):
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            raise BenchError(f"unreadable figure line: {match.group(0).strip()}") from None
    return found


def kit_cells(*texts):
    """Kit subcircuits that the texts use and do not define."""
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    source = kit.read_text()
    joined = "\n".join(texts)
    defined = set(re.findall(r"^\.subckt\s+(\S+)", joined, re.M | re.I))
    wanted = sorted(set(re.findall(r"\b(sky130_fd_sc_hd__\w+)", joined)) - defined)
    found = []
    for cell in wanted:
        match = re.search(rf"^\.subckt\s+{cell}\s.*?^\.ends\b[^\n]*", source, re.M | re.S | re.I)
        if not match:
            raise BenchError(f"{cell} not in the kit's SPICE")
        found.append(match.group(0))
    return "\n".join(found) + "\n"


def ngspice(folder, deck):
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{Path(deck).stem}.log").write_text(log)
    errors = [line for line in log.splitlines() if re.match(r"\s*error", line, re.I)]
    if result.returncode != 0 or errors:
        raise BenchError(f"{folder.name}/{deck}: ngspice failed: {errors[:3] or result.returncode}")
    return figures(log)


def prepare(folder, header, files):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header)
    (folder / ".spiceinit").write_text(SPICEINIT)
    for name, text in files.items():
        (folder / name).write_text(text)
    return folder


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def macro(folder, header, netlist):
    includes = {}
    for name in ("kahlin_tb.inc", "calibration_stimulus.inc", "interval_stimulus.inc", "power.sp"):
        includes[name] = (BENCHES / name).read_text().replace("$ROOT", str(ROOT))
    kahlin = (ROOT / "spice" / "kahlin.spice").read_text()
    includes["cells.spice"] = netlist
    includes["kit_cells.spice"] = kit_cells(netlist, kahlin, includes["kahlin_tb.inc"])
    run = prepare(folder / "macro", header, includes)
    found = ngspice(run, "power.sp")
    wanted = [f"{strap}_mw" for strap in MACRO_SHARES] + ["ladder_mw", "trim_code", "tap_toggle_errors"]
    missing = [name for name in wanted if name not in found]
    if missing:
        raise BenchError(f"the macro deck printed no {', '.join(missing)}")
    return found


def logic(folder, header):
    if not ROUTED.is_file():
        raise BenchError(f"no routed logic netlist {ROUTED}; run make logic-routed")
    routed = ROUTED.read_text()
    deck = (BENCHES / "power_logic.sp").read_text()
    run = prepare(folder / "logic", header, {
        "kahlin_trim_routed.spice": routed,
        "kit_cells.spice": kit_cells(routed, deck),
        "power_logic.sp": deck,
    })
    found = ngspice(run, "power_logic.sp")
    if "logic_mw" not in found:
        raise BenchError("the logic deck printed no logic_mw")
    return found["logic_mw"]


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
def bench():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    except (KeyError, OSError) as error:
        raise BenchError(f"sign-off environment incomplete: {error}") from None

    shares = macro(folder, header, netlist)
    logic_mw = logic(folder, header)

    printed = {"trim_code": int(round(shares["trim_code"]))}
    total = logic_mw
    for strap, share in MACRO_SHARES.items():
        printed[f"{share}_mw"] = shares[f"{strap}_mw"]
        total += shares[f"{strap}_mw"]

    # the ladder's current comes from vdd_amp through the vhi rail
    if not 0 <= shares["ladder_mw"] < shares["amp_mw"]:
        raise BenchError(f"ladder share {shares['ladder_mw']} mW outside the rails' {shares['amp_mw']} mW")
    printed["dac_mw"] += shares["ladder_mw"]
    printed["rails_mw"] -= shares["ladder_mw"]
    printed["logic_mw"] = logic_mw
    for share, budget in BUDGET.items():
        printed[f"{share}_budget_mw"] = budget
    printed["total_mw"] = total
    printed["last_tap_toggles"] = shares.get("last_tap_toggles", float("nan"))
    printed["tap_toggle_errors"] = int(round(shares["tap_toggle_errors"]))
    return printed


def main():
    try:
        found = bench()
    except BenchError as error:
        print(f"power bench: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
