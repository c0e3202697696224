#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# measure.py: figures from Kahlin bench records
# ------------------------------------------------------------------------------
"""Post-processing of the records that the Kahlin benches write.

Each subcommand reads a record from the run folder of one bench run and prints
figures as "name = value". A missing, empty or garbled record raises
MeasureError, and the command exits non-zero.
"""

import math
import os
import sys
from pathlib import Path

LSB_PS = 125.0
LINE_PS = 2000.0
TAPS = 16


class MeasureError(Exception):
    pass


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------
def read_rows(path, columns):
    """Rows of floats from a whitespace table with exactly `columns` fields."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: record missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != columns:
            raise MeasureError(f"{path}:{number}: expected {columns} fields, got {line!r}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line!r}") from None
    if not rows:
        raise MeasureError(f"{path}: record empty")
    return rows


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------
def crossing(times, values, level, rising=True, after=0.0):
    """First time after `after` at which the waveform crosses `level`."""
    if len(times) != len(values) or len(times) < 2:
        raise MeasureError("waveform too short or ragged")
    for i in range(1, len(times)):
        if times[i] <= after:
            continue
        v0, v1 = values[i - 1], values[i]
        if rising and v0 < level <= v1 or not rising and v0 > level >= v1:
            t0, t1 = times[i - 1], times[i]
            return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level}")


# ------------------------------------------------------------------------------
# Linearity
# ------------------------------------------------------------------------------
def linearity(instants):
    """DNL and end-point INL, in LSB, from the 16 effective tap instants.

    An instant is the tap's arrival at its D pin less the sampling clock's
    arrival at the same flip-flop's CLK pin. The LSB is the end-point average.
    """
    if len(instants) != TAPS:
        raise MeasureError(f"expected {TAPS} tap instants, got {len(instants)}")
    if any(b <= a for a, b in zip(instants, instants[1:])):
        raise MeasureError("tap instants not rising")
    lsb = (instants[-1] - instants[0]) / (TAPS - 1)
    dnl = [(b - a) / lsb - 1 for a, b in zip(instants, instants[1:])]
    inl = [(t - instants[0]) / lsb - k for k, t in enumerate(instants)]
    return dnl, inl


# ------------------------------------------------------------------------------
# Conversion
# ------------------------------------------------------------------------------
def thermometer_code(bits):
    """Code of a thermometer word q[0] first; None if it has a bubble."""
    count = sum(bits)
    if any(bits[k] != (k < count) for k in range(len(bits))):
        return None
    return count


def conversion(records, trim, cal_done):
    """errors and the largest bin-centre error from (interval_ps, bits) records."""
    errors = 0
    if not cal_done:
        errors += 1
    if trim in (0, 31):
        errors += 1
    worst = 0.0
    previous = None
    for interval, bits in sorted(records):
        code = thermometer_code(bits)
        if code is None:
            errors += 1
            continue
        if previous is not None and code < previous:
            errors += 1
        previous = code
        if interval < LINE_PS:
            worst = max(worst, abs(code + 0.5 - interval / LSB_PS))
    return errors, worst


# ------------------------------------------------------------------------------
# Commands
# ------------------------------------------------------------------------------
def command_linearity(folder):
    rows = read_rows(Path(folder) / "instants.txt", 2)
    instants = [tap - clock for tap, clock in rows]
    dnl, inl = linearity(instants)
    figures = {f"dnl_{k + 1}_lsb": value for k, value in enumerate(dnl)}
    figures["dnl_max_lsb"] = max(abs(value) for value in dnl)
    figures["inl_max_lsb"] = max(abs(value) for value in inl)
    return figures


def command_conversion(folder):
    folder = Path(folder)
    state = read_rows(folder / "trim_state.txt", 2)[-1]
    trim, done = int(round(state[0])), state[1] > 0.5
    words = {}
    for interval, tap, bit in read_rows(folder / "codes.txt", 3):
        if tap != int(tap) or not 0 <= tap < TAPS or bit not in (0.0, 1.0):
            raise MeasureError(f"codes.txt: bad entry {interval} {tap} {bit}")
        words.setdefault(interval, {})[int(tap)] = bit == 1.0
    records = []
    for interval, bits in words.items():
        if sorted(bits) != list(range(TAPS)):
            raise MeasureError(f"codes.txt: interval {interval} ps lacks taps")
        records.append((interval, [bits[tap] for tap in range(TAPS)]))
    errors, worst = conversion(records, trim, done)
    figures = {"trim_code": trim, "errors": errors, "code_error_max_lsb": worst}
    for interval, bits in sorted(records):
        code = thermometer_code(bits)
        figures[f"code_at_{int(round(interval))}ps"] = -1 if code is None else code
    return figures


COMMANDS = {
    "linearity": command_linearity,
    "conversion": command_conversion,
}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in COMMANDS:
        print(f"usage: measure.py {{{','.join(COMMANDS)}}} [folder]", file=sys.stderr)
        return 2
    # sign-off runs the post in the project root and names the run folder
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("measure: no run folder given and SIGNOFF_DIR unset", file=sys.stderr)
        return 2
    try:
        figures = COMMANDS[argv[1]](folder)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if isinstance(value, float) and not math.isfinite(value):
            print(f"measure: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
