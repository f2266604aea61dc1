#!/usr/bin/env python3
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from freta import measure, sweep  # noqa: E402

USAGE = ("usage: plot_transfer.py OUTPUT.png TITLE LABEL=SWEEP.dat [LABEL=SWEEP.dat ...]\n"
         "Each SWEEP.dat is the wrdata output of the convert deck (convert.dat) or of the calibrate bench\n"
         "(calibrate.dat), whose sweep at the chosen code follows calibration.")
CALIBRATE_COLUMNS = ["done", "c0", "c1", "c2", "c3", "c4", "outp", "outn"]


def curve(path):
    if Path(path).name == "calibrate.dat":
        sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
        import calibrate
        times, _ = sweep.sweep_times(measure.read_wrdata(path, CALIBRATE_COLUMNS), calibrate.FIRST_LEVEL_CYCLE)
    else:
        times, _ = sweep.sweep_times(measure.read_wrdata(path, ["outp", "outn"]))
    return times * 1e12


def residual_pct(times):
    fit = np.polyval(np.polyfit(sweep.LEVELS, times, 1), sweep.LEVELS)
    return 100 * (times - fit) / measure.span(times)


def main(output, title, *curves):
    levels = sweep.LEVELS * 1e3
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5.5, 5.2), sharex=True, gridspec_kw={"height_ratios": [3, 2]})
    for entry in curves:
        label, _, path = entry.partition("=")
        times = curve(path)
        upper.plot(levels, times, "o-", markersize=3, label=label)
        lower.plot(levels, residual_pct(times), "o-", markersize=3)
    upper.set_ylabel("t(OUTP) - t(OUTN) [ps]")
    upper.grid(alpha=0.3)
    upper.legend(fontsize=8)
    upper.set_title(title, fontsize=9)
    lower.axhline(0.3, color="gray", linestyle=":")
    lower.axhline(-0.3, color="gray", linestyle=":")
    lower.set_xlabel("differential input [mV]")
    lower.set_ylabel("from best line [% of span]")
    lower.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) < 4 or any("=" not in entry for entry in sys.argv[3:]):
        print(USAGE, file=sys.stderr)
        sys.exit(2)
    try:
        main(*sys.argv[1:])
    except measure.MeasurementError as error:
        print(f"plot_transfer: {error}", file=sys.stderr)
        sys.exit(1)
