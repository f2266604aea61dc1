import os
import sys
from pathlib import Path

import numpy as np

from freta import measure, sweep


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise measure.MeasurementError("SIGNOFF_DIR is not set: run this from a signoff bench")
    return Path(folder)


def convert(folder):
    columns = measure.read_wrdata(folder / "convert.dat", ["outp", "outn"])
    return sweep.figures(*sweep.sweep_times(columns))


# -FS, zero and +FS of the offset deck
OFFSET_CYCLES = (1, 2, 3)


def offset(folder):
    found = {}
    for code in (0, 31):
        columns = measure.read_wrdata(folder / f"offset_{code}.dat", ["outp", "outn"])
        negative, zero, positive = measure.output_intervals(columns, sweep.conversion_windows(OFFSET_CYCLES), sweep.LEVEL_VOLTS)
        found[f"offset_c{code}_pct"] = measure.offset_pct(zero, positive, negative)
        found[f"span_c{code}_ps"] = (positive - negative) * 1e12
    found["offset_pct"] = measure.larger_magnitude(found["offset_c0_pct"], found["offset_c31_pct"])
    return found


def power(folder):
    columns = measure.read_wrdata(folder / "power.dat", ["vdd", "idd", "iref"])
    # Twenty cycles, once the bias has settled after the supply ramp.
    start, stop = 28e-9, 108e-9
    supply = measure.mean_power(columns["time"], columns["vdd"], columns["idd"], start, stop)
    reference = measure.mean_power(columns["time"], columns["vdd"], columns["iref"], start, stop)
    return {"power_mw": (supply + reference) * 1e3, "supply_mw": supply * 1e3, "reference_mw": reference * 1e3}


def ta(folder):
    found = {}
    for code in (0, 16, 31):
        found.update(measure.ta_figures(folder / f"ta_c{code}.txt", code))
    return found


# Cycles of benches/sampling.sp: +FS, -FS, +HS and -HS through the taps, then through the input
SAMPLING_CYCLES = {"tap": [3, 4, 5, 6], "input": [7, 8, 9, 10]}


def level_crossing(time, value, start, rising):
    """First crossing of a clock's half swing after start."""
    level = (np.max(value) + np.min(value)) / 2
    return measure.first_edge(measure.crossings(time, value, level, rising), start, time[-1], "clock")


def hold_changes(columns, cycles, node):
    """Change of a sampling node from TRK's fall to DIS's rise, in each cycle, in volts."""
    time = columns["time"]
    changes = []
    for cycle in cycles:
        track_end = level_crossing(time, columns["trk"], cycle * sweep.PERIOD, rising=False)
        discharge = level_crossing(time, columns["dis"], track_end, rising=True)
        changes.append(np.interp(discharge, time, columns[node]) - np.interp(track_end, time, columns[node]))
    return np.array(changes)


def sampling_figures(columns, code):
    """Compression of tap and input conversions of the same levels, and C_S's change in hold."""
    found = {}
    changes = {}
    for path, cycles in SAMPLING_CYCLES.items():
        full_plus, full_minus, half_plus, half_minus = measure.output_intervals(
            columns, sweep.conversion_windows(cycles), sweep.LEVEL_VOLTS)
        found[f"compression_{path}_c{code}_pct"] = measure.compression_pct(full_plus - full_minus, half_plus - half_minus)
        changes[path] = np.concatenate([hold_changes(columns, cycles, node) for node in ("vsp", "vsn")])
        found[f"cs_change_{path}_c{code}_mv"] = measure.larger_magnitude(*changes[path]) * 1e3
    found[f"compression_diff_c{code}_pct"] = found[f"compression_tap_c{code}_pct"] - found[f"compression_input_c{code}_pct"]
    found[f"cs_change_diff_c{code}_mv"] = measure.larger_magnitude(*(changes["tap"] - changes["input"])) * 1e3
    return found


def sampling(folder):
    found = {}
    for code in (8, 16):
        columns = measure.read_wrdata(folder / f"sampling_{code}.dat", ["outp", "outn", "vsp", "vsn", "trk", "dis"])
        found.update(sampling_figures(columns, code))
    return found


BENCHES = {"convert": convert, "offset": offset, "power": power, "ta": ta, "sampling": sampling}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: python3 -m freta.post {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        found = BENCHES[arguments[0]](run_folder())
    except measure.MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
