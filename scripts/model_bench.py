#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model_bench.py: block runs, model table and the model's trim
# ------------------------------------------------------------------------------
"""The model bench of the Kahlin macro at one corner.

Runs the blocks through the sign-off header and netlist at 1.62, 1.80 and
1.98 V, writes the model's table in the run folder, trims the transistors and
the model at 1.8 V, and prints the model's trimmed line delay against the
transistors'. Any failed run or unreadable record exits non-zero.
"""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches" / "model"

SUPPLIES = (1.62, 1.80, 1.98)
TRIM_SUPPLY = 1.80
TAPS = 16
LEAVES = 4

# codes of the line run at each supply; the model interpolates between them
LINE_CODES = {
    1.62: (0, 8, 16, 24, 31),
    1.80: (0, 4, 8, 12, 16, 20, 24, 28, 31),
    1.98: (0, 8, 16, 24, 31),
}

# length of each code's transient, in ns: the last D pin at slow, 1.62 V,
# code 31, rises near 5.4 ns, behind the tree copy on the line's input
STOP_NS = 7.0

# kit cells outside the drawn array, which the netlist must hold as their
# extracted layouts
EXTRACTED_KIT_CELLS = (
    "sky130_fd_sc_hd__mux2_1",
    "sky130_fd_sc_hd__dlclkp_1",
    "sky130_fd_sc_hd__buf_1",
    "sky130_fd_sc_hd__buf_2",
    "sky130_fd_sc_hd__clkbuf_2",
    "sky130_fd_sc_hd__clkbuf_8",
)

# kit cells taken from the kit's SPICE where the netlist lacks them
PLAIN_KIT_CELLS = ("sky130_fd_sc_hd__dfxtp_1",)

# blocks of kit cells, which the benches include from spice/ themselves
KIT_BLOCKS = ("front_end", "start_tree", "sclk_match")

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

LINE_NODES = (
    ["clk", "line_in", "pd"]
    + [f"p{k}" for k in range(1, TAPS + 1)]
    + [f"d{k}" for k in range(TAPS)]
    + ["sclk"]
    + [f"leaf{j}" for j in range(LEAVES)]
)


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------
def figures(text):
    """Every "name = number" line of a log."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"not a number: {line!r}") from None
    return found


def rail_rows(text):
    """(supply, code) -> (vhi, vlo, vc) from the rails run's "rail" lines."""
    rows = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "rail":
            continue
        if len(fields) != 6:
            raise BenchError(f"rail line garbled: {line!r}")
        try:
            supply, code = round(float(fields[1]), 2), int(fields[2])
            vhi, vlo, vc = (float(field) for field in fields[3:])
        except ValueError:
            raise BenchError(f"rail line garbled: {line!r}") from None
        if not 0.0 < vlo <= vc <= vhi < supply:
            raise BenchError(f"rails out of order at {supply} V, code {code}: {line!r}")
        rows[supply, code] = (vhi, vlo, vc)
    expected = {(supply, code) for supply in SUPPLIES for code in range(32)}
    if set(rows) != expected:
        raise BenchError(f"rails run gave {len(rows)} of {len(expected)} points")
    return rows


def line_windows(text, count):
    """Instants of each window, in ps after its launching clk edge.

    The record holds "window N" and then one "node value" line for every node
    of LINE_NODES, each value in ps after that window's launching edge.
    """
    windows = []
    current = None
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "window":
            current = {}
            windows.append(current)
            continue
        if current is None or len(fields) != 2 or fields[0] not in LINE_NODES:
            raise BenchError(f"instants line {number} garbled: {line!r}")
        try:
            current[fields[0]] = float(fields[1])
        except ValueError:
            raise BenchError(f"instants line {number}: no time in {line!r}") from None
    if len(windows) != count:
        raise BenchError(f"expected {count} windows, got {len(windows)}")
    for index, window in enumerate(windows):
        missing = [node for node in LINE_NODES if node not in window]
        if missing:
            raise BenchError(f"window {index} lacks {', '.join(missing)}")
    return windows


def line_point(window):
    """Delays of one window: line path, driver, cells, tap buffers, leaves.

    The line path runs from the launching clk edge through the front end and
    the tree copy to line_in. Each leaf path runs from the sampling clk edge
    through the front end, the sclk match and the array's tree, so it follows
    the code as the driver does.
    """
    cells = [window[f"p{k}"] - window["pd" if k == 1 else f"p{k - 1}"] for k in range(1, TAPS + 1)]
    taps = [window[f"d{k}"] - window[f"p{k + 1}"] for k in range(TAPS)]
    point = {
        "line_path": window["line_in"] - window["clk"],
        "driver": window["pd"] - window["line_in"],
        "cells": cells,
        "taps": taps,
        "leaves": [window[f"leaf{j}"] - window["sclk"] for j in range(LEAVES)],
        "sample_edge": window["sclk"] - window["clk"],
    }
    delays = [point["line_path"], point["driver"], *cells, *taps, *point["leaves"]]
    if any(not math.isfinite(value) or value <= 0 for value in delays):
        raise BenchError(f"a delay is not positive: {delays}")
    if abs(point["sample_edge"] - 2000.0) > 5.0:
        raise BenchError(f"sampling edge {point['sample_edge']:.1f} ps after launch, not 2 ns")
    return point


def table_text(corner, rails, points, samplers, tau_ns):
    """The model's table, rows as kahlin_model.sv reads them."""
    lines = [f"# Kahlin model table of corner {corner}, written by scripts/model_bench.py",
             f"tau {tau_ns:.6f}"]
    for index, supply in enumerate(SUPPLIES):
        codes = LINE_CODES[supply]
        vhi = sum(rails[supply, code][0] for code in range(32)) / 32
        vlo = sum(rails[supply, code][1] for code in range(32)) / 32
        line_path = sum(points[supply, code]["line_path"] for code in codes) / len(codes)
        setup, clock_to_q = samplers[supply]
        values = [supply, vhi, vlo, line_path, setup, clock_to_q]
        lines.append(f"supply {index} " + " ".join(f"{value:.6f}" for value in values))
        for code in codes:
            point = points[supply, code]
            drive = supply - rails[supply, code][2]
            values = [drive, point["driver"], *point["cells"], *point["taps"], *point["leaves"]]
            lines.append(f"point {index} {code} " + " ".join(f"{value:.4f}" for value in values))
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Codes of the line run
# ------------------------------------------------------------------------------
def line_windows_include(vc_values):
    """windows.inc: the vc of each tabulated code and the vc step level."""
    step = vc_values[1] - vc_values[0]
    values = " ".join(f"{value:.6f}" for value in vc_values)
    return (
        f"compose vc_values values {values}\n"
        f"let windows = {len(vc_values)}\n"
        f"set tau_level = {vc_values[0] + (1 - math.exp(-1)) * step:.6f}\n"
        f"set stop_time = {STOP_NS}n\n"
    )


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def kit_cells(netlist):
    """Kit subcircuits that the benches use and the netlist lacks.

    A netlist that lacks an extracted kit cell, or holds a block of kit cells
    above them, stops the bench.
    """
    defined = {name.lower() for name in re.findall(r"^\.subckt\s+(\S+)", netlist, re.M | re.I)}
    missing = [cell for cell in EXTRACTED_KIT_CELLS if cell not in defined]
    if missing:
        raise BenchError(f"the netlist lacks the extracted kit cells {', '.join(missing)}")
    listed = [block for block in KIT_BLOCKS if block in defined]
    if listed:
        raise BenchError(f"the netlist holds {', '.join(listed)}, which would hide its kit cells")

    kit = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    text = kit.read_text()
    found = []
    for cell in PLAIN_KIT_CELLS:
        if cell in defined:
            continue
        match = re.search(rf"^\.subckt\s+{cell}\s.*?^\.ends\b[^\n]*", text, re.M | re.S | re.I)
        if not match:
            raise BenchError(f"{cell} not in the kit's SPICE")
        found.append(match.group(0))
    names = " ".join(cell for cell in PLAIN_KIT_CELLS if cell not in defined) or "none"
    return "\n".join([f"* from the kit's SPICE: {names}", *found]) + "\n"


class Runs:
    def __init__(self, folder, header, netlist):
        self.folder = Path(folder)
        self.header = header
        self.netlist = netlist
        self.kit = kit_cells(netlist)

    def prepare(self, name, supply):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        header, count = re.subn(r"^\.param\s+vdd\s*=.*$", f".param vdd={supply}", self.header, flags=re.M)
        if count != 1:
            raise BenchError("the sign-off header has no single .param vdd line")
        (folder / "header.spice").write_text(header)
        (folder / "cells.spice").write_text(self.netlist)
        (folder / "kit_cells.spice").write_text(self.kit)
        (folder / ".spiceinit").write_text(SPICEINIT)
        return folder

    def ngspice(self, folder, deck):
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
        log = result.stdout + result.stderr
        (folder / f"{Path(deck).stem}.log").write_text(log)
        errors = [line for line in log.splitlines() if re.match(r"\s*error", line, re.I)]
        if result.returncode != 0 or errors:
            raise BenchError(f"{folder.name}/{deck}: ngspice failed: {errors[:3] or result.returncode}")
        return log

    def rails(self):
        folder = self.prepare("rails", TRIM_SUPPLY)
        shutil.copy(BENCHES / "rails_dac.sp", folder)
        return rail_rows(self.ngspice(folder, "rails_dac.sp"))

    def line(self, supply, rails):
        codes = LINE_CODES[supply]
        folder = self.prepare(f"line_{supply:.2f}", supply)
        vc_values = [rails[supply, code][2] for code in codes]
        (folder / "windows.inc").write_text(line_windows_include(vc_values))
        (folder / "instants.txt").unlink(missing_ok=True)
        for block in KIT_BLOCKS:
            shutil.copy(ROOT / "spice" / f"{block}.spice", folder)
        shutil.copy(BENCHES / "line.sp", folder)
        log = self.ngspice(folder, "line.sp")
        tau_ns = figures(log).get("vc_tau_ns")
        if tau_ns is None or not 0 < tau_ns < 20:
            raise BenchError(f"line run at {supply} V: vc time constant {tau_ns}")
        windows = line_windows((folder / "instants.txt").read_text(), len(codes))
        return {code: line_point(window) for code, window in zip(codes, windows)}, tau_ns

    def sampler(self, supply):
        folder = self.prepare(f"setup_{supply:.2f}", supply)
        shutil.copy(BENCHES / "setup.sp", folder)
        found = figures(self.ngspice(folder, "setup.sp"))
        if "setup_ps" not in found or "clk_to_q_ps" not in found:
            raise BenchError(f"setup run at {supply} V printed no setup or clock-to-Q")
        if not -200 < found["setup_ps"] < 500 or not 0 < found["clk_to_q_ps"] < 2000:
            raise BenchError(f"setup run at {supply} V out of range: {found}")
        return found["setup_ps"], found["clk_to_q_ps"]

    def trim(self):
        """The transistors' trim, by the trim bench's own deck."""
        folder = self.prepare("trim", TRIM_SUPPLY)
        for include in ("kahlin_tb.inc", "calibration_stimulus.inc", "interval_stimulus.inc",
                        "trim_search.inc"):
            text = (ROOT / "benches" / include).read_text().replace("$ROOT", str(ROOT))
            (folder / include).write_text(text)
        title, body = (ROOT / "benches" / "trim.sp").read_text().split("\n", 1)
        includes = ".include header.spice\n.include cells.spice\n.include kit_cells.spice\n"
        (folder / "trim.sp").write_text(f"{title}\n{includes}{body}")
        found = figures(self.ngspice(folder, "trim.sp"))
        if "trim_code" not in found or "line_delay_ns" not in found:
            raise BenchError("transistor trim printed no code or line delay")
        return int(round(found["trim_code"])), found["line_delay_ns"] * 1000.0

    def model_trim(self, table):
        folder = self.folder / "model"
        folder.mkdir(parents=True, exist_ok=True)
        sources = [ROOT / "rtl/kahlin_trim.sv", ROOT / "rtl/model/kahlin_model.sv",
                   BENCHES / "model_run.sv"]
        build = subprocess.run(["iverilog", "-g2012", "-s", "model_run", "-o", "model_run.vvp",
                                *map(str, sources)], cwd=folder, capture_output=True, text=True)
        if build.returncode != 0:
            raise BenchError(f"model bench does not build: {build.stderr.strip()}")
        run = subprocess.run(["vvp", "-n", "model_run.vvp", f"+table={table}", f"+vdd={TRIM_SUPPLY}",
                              "+hits=0"], cwd=folder, capture_output=True, text=True)
        (folder / "model_run.log").write_text(run.stdout + run.stderr)
        found = figures(run.stdout)
        if run.returncode != 0 or "model_code" not in found or "model_line_ps" not in found:
            raise BenchError(f"model trim failed: {(run.stdout + run.stderr).strip()[-300:]}")
        return int(round(found["model_code"])), found["model_line_ps"]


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
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    runs = Runs(folder, header, netlist)

    # block runs
    rails = runs.rails()
    points = {}
    taus = []
    for supply in SUPPLIES:
        line, tau_ns = runs.line(supply, rails)
        taus.append(tau_ns)
        for code, point in line.items():
            points[supply, code] = point
    samplers = {supply: runs.sampler(supply) for supply in SUPPLIES}

    table = folder / "kahlin_model.table"
    table.write_text(table_text(corner, rails, points, samplers, sum(taus) / len(taus)))

    # both trims at 1.8 V
    transistor_code, transistor_ps = runs.trim()
    model_code, model_ps = runs.model_trim(table)

    ladder_error = max(
        abs(vc - (vlo + code / 32 * (vhi - vlo)))
        for (supply, code), (vhi, vlo, vc) in rails.items()
    )
    return {
        "transistor_code": transistor_code,
        "transistor_line_ns": transistor_ps / 1000.0,
        "model_code": model_code,
        "model_line_ns": model_ps / 1000.0,
        "error_ps": abs(model_ps - transistor_ps),
        "ladder_error_mv": ladder_error * 1000.0,
        "vc_tau_ns": sum(taus) / len(taus),
        "setup_ps": samplers[TRIM_SUPPLY][0],
    }


def main():
    try:
        found = bench()
    except BenchError as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
