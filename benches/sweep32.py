#!/usr/bin/env python3
import csv
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from freta import measure, sweep  # noqa: E402
from freta.runs import BenchError, conversion_sweep, environment  # noqa: E402

CODES = range(32)


def one_code(folder, vdd, code):
    curve, over = conversion_sweep(folder / f"code_{code:02d}", vdd, code, "sweep")
    return code, sweep.figures(curve, over)


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    # Each worker runs its own single-threaded ngspice in its own folder.
    workers = int(os.environ.get("FRETA_WORKERS", "4"))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = dict(pool.map(lambda code: one_code(folder, vdd, code), CODES))

    names = ["code", "span_ps", "inl_pct", "compression_pct", "min_step_ratio", "fold_ps"]
    with (folder / "sweep32.csv").open("w", newline="") as output:
        writer = csv.writer(output)
        writer.writerow([f"# made by benches/sweep32.py (make sweep32) at corner {environment('SIGNOFF_CORNER')}, schematic, whole circuit (freta_top with FORCE holding the code, checker attached and idle)"])
        writer.writerow(names)
        for code in CODES:
            writer.writerow([code] + [f"{results[code][name]:.5g}" for name in names[1:]])

    best = min(CODES, key=lambda code: results[code]["inl_pct"])
    print(f"best_code = {best}")
    print(f"best_inl_pct = {results[best]['inl_pct']:.6g}")
    for code in CODES:
        print(f"inl_c{code:02d}_pct = {results[code]['inl_pct']:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasurementError, OSError) as error:
        print(f"sweep32: {error}", file=sys.stderr)
        sys.exit(1)
