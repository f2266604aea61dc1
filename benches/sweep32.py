#!/usr/bin/env python3
import csv
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from freta import measure, sweep  # noqa: E402
from freta.runs import BenchError, conversion_sweeps, environment  # noqa: E402


def chosen_codes():
    """All 32 codes, or the comma-separated FRETA_CODES."""
    text = os.environ.get("FRETA_CODES", "")
    if not text.strip():
        return list(range(32))
    try:
        codes = sorted({int(word) for word in text.split(",")})
    except ValueError:
        raise BenchError(f"FRETA_CODES={text!r} is not a list of codes") from None
    if not all(0 <= code <= 31 for code in codes):
        raise BenchError(f"FRETA_CODES={text!r} holds a code outside 0 to 31")
    return codes


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    codes = chosen_codes()

    # Each worker runs its own single-threaded ngspice in its own folder, over neighbouring codes
    # in one run, so that a code change is small and the supply ramp is simulated once per worker.
    workers = max(1, min(int(os.environ.get("FRETA_WORKERS", "4")), len(codes)))
    size = -(-len(codes) // workers)
    chunks = [codes[index:index + size] for index in range(0, len(codes), size)]

    def one_run(chunk):
        found = conversion_sweeps(folder, vdd, chunk, f"codes_{chunk[0]:02d}_{chunk[-1]:02d}")
        return {code: sweep.figures(*times) for code, times in found.items()}

    results = {}
    with ThreadPoolExecutor(max_workers=len(chunks)) as pool:
        for found in pool.map(one_run, chunks):
            results.update(found)

    names = ["code", "span_ps", "inl_pct", "compression_pct", "min_step_ratio", "fold_ps"]
    with (folder / "sweep32.csv").open("w", newline="") as output:
        writer = csv.writer(output)
        writer.writerow([f"# made by benches/sweep32.py (make sweep32) at corner {environment('SIGNOFF_CORNER')}, schematic, "
                         "whole circuit (freta_top with FORCE stepping through the codes, checker attached and idle)"])
        writer.writerow(names)
        for code in codes:
            writer.writerow([code] + [f"{results[code][name]:.5g}" for name in names[1:]])

    best = min(codes, key=lambda code: results[code]["inl_pct"])
    print(f"best_code = {best}")
    print(f"best_inl_pct = {results[best]['inl_pct']:.6g}")
    for code in codes:
        print(f"inl_c{code:02d}_pct = {results[code]['inl_pct']:.6g}")
        print(f"compression_c{code:02d}_pct = {results[code]['compression_pct']:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasurementError, OSError) as error:
        print(f"sweep32: {error}", file=sys.stderr)
        sys.exit(1)
