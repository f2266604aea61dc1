#!/usr/bin/env python3
"""Datasheet plot of the 17-level transfer curve before trim and at the calibrated code.

usage: plot_transfer.py RUN_FOLDER OUTPUT.png TITLE
RUN_FOLDER is a calibrate run folder (build/.../spec/calibrate/CORNER) holding sweep_reset.dat and
sweep_chosen.dat. The PNG is generated; the datasheet names the run that made it.
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from freta import measure, sweep  # noqa: E402


def curve(path):
    times, _ = sweep.sweep_times(measure.read_wrdata(path, ["outp", "outn"]))
    return times * 1e12


def residual_pct(times):
    fit = np.polyval(np.polyfit(sweep.LEVELS, times, 1), sweep.LEVELS)
    return 100 * (times - fit) / measure.span(times)


def main(folder, output, title):
    folder = Path(folder)
    reset, chosen = curve(folder / "sweep_reset" / "sweep_reset.dat"), curve(folder / "sweep_chosen" / "sweep_chosen.dat")
    levels = sweep.LEVELS * 1e3
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5.5, 5.2), sharex=True, gridspec_kw={"height_ratios": [3, 2]})
    upper.plot(levels, reset, "o-", markersize=3, label="code 16, before trim")
    upper.plot(levels, chosen, "s-", markersize=3, label="calibrated code")
    upper.set_ylabel("t(OUTP) - t(OUTN) [ps]")
    upper.grid(alpha=0.3)
    upper.legend()
    upper.set_title(title, fontsize=9)
    lower.plot(levels, residual_pct(reset), "o-", markersize=3)
    lower.plot(levels, residual_pct(chosen), "s-", markersize=3)
    lower.axhline(0.3, color="gray", linestyle=":")
    lower.axhline(-0.3, color="gray", linestyle=":")
    lower.set_xlabel("differential input [mV]")
    lower.set_ylabel("from best line [% of span]")
    lower.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    try:
        main(*sys.argv[1:])
    except measure.MeasurementError as error:
        print(f"plot_transfer: {error}", file=sys.stderr)
        sys.exit(1)
