#!/usr/bin/env python3
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

USAGE = "usage: plot_sweep32.py results/sweep32_CORNER.csv OUTPUT.png TITLE (the PNG is generated; the datasheet names its run)"


def read(path):
    lines = [line for line in Path(path).read_text().splitlines() if line and not line.lstrip("\"").startswith("#")]
    rows = list(csv.DictReader(lines))
    if len(rows) != 32:
        raise ValueError(f"{path}: {len(rows)} codes, expected 32")
    return [int(row["code"]) for row in rows], [float(row["inl_pct"]) for row in rows], [float(row["compression_pct"]) for row in rows]


def main(path, output, title):
    codes, inl, compression = read(path)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5.5, 4.8), sharex=True)
    upper.plot(codes, inl, "o-", markersize=3)
    upper.axhline(0.3, color="gray", linestyle=":")
    upper.set_ylabel("nonlinearity [% of span]")
    upper.set_yscale("log")
    upper.grid(alpha=0.3)
    upper.set_title(title, fontsize=9)
    lower.plot(codes, compression, "s-", markersize=3)
    lower.axhline(0, color="gray", linestyle=":")
    lower.set_xlabel("starving code")
    lower.set_ylabel("1 - T(FS)/2T(HS) [%]")
    lower.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        print(USAGE, file=sys.stderr)
        sys.exit(2)
    try:
        main(*sys.argv[1:])
    except (OSError, ValueError, KeyError) as error:
        print(f"plot_sweep32: {error}", file=sys.stderr)
        sys.exit(1)
