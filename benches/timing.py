#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from freta import measure, sweep  # noqa: E402
from freta.runs import PERIOD, TOP, BenchError, environment, simulate, top_sources  # noqa: E402

# Code 0 holds until cycle 16 and code 31 from there. Each code gets -1.5 FS and +1.5 FS twice,
# after ten cycles at -1.5 FS for the bias after the ramp and three for the code change.
CODE_CHANGE_CYCLE = 16
MEASURED = {0: (12, 13, 14, 15), 31: (19, 20, 21, 22)}
OVER_RANGE = 0.3           # per pin, 1.5 times full scale
PROBES = ["outp", "outn", "xdut.ref", "xdut.xcore.tripp", "xdut.xcore.tripn"]


def sources(vdd):
    """Supply, clock and FORCE with CODE_FORCE stepping from 0 to 31, and the over-range input."""
    change = CODE_CHANGE_CYCLE * PERIOD + 3e-9
    lines = [line for line in top_sources(vdd, 0) if not line.startswith("vcf")]
    lines += [f"vcf{bit} cf{bit} 0 pwl(0 0 {change:.4g} 0 {change + 50e-12:.4g} {vdd})" for bit in range(5)]

    # the sign alternates from cycle 12, each level applied 3 ns into the cycle before it
    points_p, points_n = [f"0 {{vcm{-OVER_RANGE:+g}}}"], [f"0 {{vcm{OVER_RANGE:+g}}}"]
    previous = -OVER_RANGE
    for cycle in range(13, 23):
        level = OVER_RANGE if (cycle - 12) % 2 else -OVER_RANGE
        start = (cycle - 1) * PERIOD + 3e-9
        points_p += [f"{start:.4g} {{vcm{previous:+g}}}", f"{start + 50e-12:.4g} {{vcm{level:+g}}}"]
        points_n += [f"{start:.4g} {{vcm{-previous:+g}}}", f"{start + 50e-12:.4g} {{vcm{-level:+g}}}"]
        previous = level
    lines += [f"vinp vinps 0 pwl({' '.join(points_p)})", f"vinn vinns 0 pwl({' '.join(points_n)})",
              "rinp vinps vinp 100", "rinn vinns vinn 100"]
    return lines


def edges_of_cycle(columns, cycle, vdd):
    """Latest output edge, REF, the first clear of a trip and of an output, in ns from the cycle's start."""
    time = columns["time"]
    start, stop = sweep.conversion_windows([cycle])[0]
    level = vdd / 2
    latest = max(measure.first_edge(measure.crossings(time, columns[name], level), start, stop, name.upper())
                 for name in ("outp", "outn"))
    ref = measure.first_edge(measure.crossings(time, columns["ref"], level), start, stop, "REF")
    trips = min(measure.first_edge(measure.crossings(time, columns[name], level, rising=False), start, start + PERIOD + 2e-9,
                                   f"{name.upper()} clear") for name in ("tripp", "tripn"))
    outputs = min(measure.first_edge(measure.crossings(time, columns[name], level, rising=False), latest, latest + PERIOD,
                                     f"{name.upper()} clear") for name in ("outp", "outn"))
    origin = cycle * PERIOD
    return [(value - origin) * 1e9 for value in (latest, ref, trips, outputs)]


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    stop = (max(MEASURED[31]) + 2) * PERIOD + 1e-9

    body = sources(vdd) + TOP + [
        ".control",
        "save " + " ".join(f"v({name})" for name in PROBES),
        f"tran 10p {stop:.4g} uic",
        "wrdata timing.dat " + " ".join(f"v({name})" for name in PROBES),
        ".endc",
    ]
    work = folder / "timing"
    simulate(work, "timing", "\n".join(body), logic=True)
    columns = measure.read_wrdata(work / "timing.dat", ["outp", "outn", "ref", "tripp", "tripn"])

    ref_margins, clear_margins = [], []
    for code, cycles in MEASURED.items():
        for cycle in cycles:
            latest, ref, trips, outputs = edges_of_cycle(columns, cycle, vdd)
            sign = "m" if (cycle - 12) % 2 == 0 else "p"
            print(f"latest_c{code}_{sign}{cycle}_ns = {latest:.5g}")
            print(f"ref_c{code}_{sign}{cycle}_ns = {ref:.5g}")
            print(f"trip_clear_c{code}_{sign}{cycle}_ns = {trips:.5g}")
            print(f"output_clear_c{code}_{sign}{cycle}_ns = {outputs:.5g}")
            ref_margins.append((ref - latest) * 1e3)
            clear_margins.append((min(trips, outputs) - ref) * 1e3)
    print(f"ref_margin_ps = {min(ref_margins):.5g}")
    print(f"clear_margin_ps = {min(clear_margins):.5g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasurementError, OSError) as error:
        print(f"timing: {error}", file=sys.stderr)
        sys.exit(1)
