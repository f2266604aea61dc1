import os
import sys
from pathlib import Path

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


BENCHES = {"convert": convert, "offset": offset, "power": power, "ta": ta}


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
