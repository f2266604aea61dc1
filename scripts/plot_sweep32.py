#!/usr/bin/env python3
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

USAGE = ("usage: plot_sweep32.py OUTPUT.png TITLE results/sweep32_CORNER.csv [...] "
         "(the PNG is generated; the datasheet names its runs)")


def read(path):
    """Codes, nonlinearity and compression of one sweep file, which may hold any subset of the codes."""
    lines = [line for line in Path(path).read_text().splitlines() if line and not line.lstrip("\"").startswith("#")]
    rows = list(csv.DictReader(lines))
    if not rows:
        raise ValueError(f"{path}: no codes")
    codes = [int(row["code"]) for row in rows]
    if codes != sorted(set(codes)) or not all(0 <= code <= 31 for code in codes):
        raise ValueError(f"{path}: codes {codes} are not distinct codes from 0 to 31 in order")
    return codes, [float(row["inl_pct"]) for row in rows], [float(row["compression_pct"]) for row in rows]


def corner_of(path):
    name = Path(path).stem
    if not name.startswith("sweep32_"):
        raise ValueError(f"{path}: not a results/sweep32_CORNER.csv file")
    return name[len("sweep32_"):]


def main(output, title, *paths):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5.5, 4.8), sharex=True)
    for path in paths:
        codes, inl, compression = read(path)
        upper.plot(codes, inl, "o-", markersize=3, label=corner_of(path))
        lower.plot(codes, compression, "s-", markersize=3, label=corner_of(path))
    upper.axhline(0.3, color="gray", linestyle=":")
    upper.set_ylabel("nonlinearity [% of span]")
    upper.set_yscale("log")
    upper.grid(alpha=0.3)
    upper.legend(fontsize=7)
    upper.set_title(title, fontsize=9)
    lower.axhline(0, color="gray", linestyle=":")
    lower.set_xlabel("starving code")
    lower.set_ylabel("1 - T(FS)/2T(HS) [%]")
    lower.set_xlim(0, 31)
    lower.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) < 4:
        print(USAGE, file=sys.stderr)
        sys.exit(2)
    try:
        main(*sys.argv[1:])
    except (OSError, ValueError, KeyError) as error:
        print(f"plot_sweep32: {error}", file=sys.stderr)
        sys.exit(1)
