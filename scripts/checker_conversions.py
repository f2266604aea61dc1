#!/usr/bin/env python3
"""Splits a checker bench run into its conversions and fits their charge.

Reads the checker.raw that the checker bench writes and the deck beside it (run.sp) from a signoff
sim run folder.
Each conversion's charge is the change of V(PB) - V(PA) from just before its output edges to just
before the next cycle's. The zero-signal decisions are fitted with

    q = sign * (gain * |x| + odd) - leak * v

where v is the plate difference before the conversion, so that a decision's residue splits into a
fixed error per conversion (odd), the plates' own leak, and the rest.

usage: checker_conversions.py RUN_FOLDER CORNER
"""
import re
import sys
from pathlib import Path

import numpy as np

# tdel (ns), T(+FS) (ps) and one code step (ps), as the checker bench sets them
CORNERS = {"tt": (3.41, 90.0, 0.45), "ss_cold": (4.09, 95.0, 0.47), "ff_hot": (3.06, 45.0, 0.225)}


def read_raw(path):
    """The vectors of an ngspice binary raw file, by name."""
    with open(path, "rb") as raw:
        names, points, variables = [], 0, 0
        while True:
            line = raw.readline()
            if not line:
                raise SystemExit(f"checker_conversions: {path} has no binary data")
            line = line.decode(errors="replace")
            if line.startswith("No. Variables:"):
                variables = int(line.split(":")[1])
            elif line.startswith("No. Points:"):
                points = int(line.split(":")[1])
            elif line.startswith("Variables:"):
                names = [raw.readline().decode().split()[1] for _ in range(variables)]
            elif line.startswith("Binary:"):
                break
        data = np.fromfile(raw, dtype=np.float64, count=points * variables)
    if data.size != points * variables or not names:
        raise SystemExit(f"checker_conversions: {path} is cut short")
    data = data.reshape(points, variables)
    return {name: data[:, index] for index, name in enumerate(names)}


def main(folder, corner):
    if corner not in CORNERS:
        raise SystemExit(f"checker_conversions: unknown corner {corner!r}, one of {', '.join(CORNERS)}")
    raws = sorted(Path(folder).rglob("checker.raw"))
    if len(raws) != 1:
        raise SystemExit(f"checker_conversions: {len(raws)} checker.raw files under {folder}, expected 1")
    tdel, tfs, step = CORNERS[corner]
    raw = read_raw(raws[0])
    for name in ("time", "v(pa)", "v(pb)"):
        if name not in raw:
            raise SystemExit(f"checker_conversions: {raws[0]} has no {name}")
    time = raw["time"] * 1e9
    difference = (raw["v(pb)"] - raw["v(pa)"]) * 1e3

    def at(when):
        return float(np.interp(when, time, difference))

    deck_path = raws[0].parent / "run.sp"
    if not deck_path.is_file():
        raise SystemExit(f"checker_conversions: no run.sp beside {raws[0]}")
    deck = deck_path.read_text()
    releases = [float(t) for t in re.findall(r"meas tran sa\d find v\(pa\) at=([\d.]+)n", deck)]
    strobes = [float(t) for t in re.findall(r"meas tran va\d find v\(pa\) at=([\d.]+)n", deck)]
    edges = re.findall(r"\{(\d+(?:\.\d+)?)n\+tdel\+0\.5\*([^}]+)\} 0 \{", deck.split("voutn")[0])
    conversions = [(float(start), signal) for start, signal in edges if signal != "0"]
    if not releases or len(releases) != len(strobes) or not conversions:
        raise SystemExit(f"checker_conversions: {deck_path} is not a checker bench")

    print("decision  conversions  release kick  conversions' charge  total (mV)")
    rows = []
    for decision, (release, strobe) in enumerate(zip(releases, strobes)):
        own = [c for c in conversions if release - 4 < c[0] < strobe]
        if not own:
            raise SystemExit(f"checker_conversions: decision {decision} of {deck_path} has no conversion")
        first = at(own[0][0] + tdel - 0.3)
        last = at(own[-1][0] + 4 + tdel - 0.3)
        print(f"{decision:8d}  {len(own):11d}  {at(release + 0.5) - at(release):+12.4f}  "
              f"{last - first:+19.4f}  {at(strobe) - at(release):+10.4f}")
        if decision >= 2:
            for start, signal in own:
                before = at(start + tdel - 0.3)
                charge = at(start + 4 + tdel - 0.3) - before
                rows.append((decision, "tfs" in signal, charge, before - first))

    if not rows:
        raise SystemExit(f"checker_conversions: {deck_path} has no zero-signal decision to fit")
    decisions, full, charge, before = (np.array(column) for column in zip(*rows))
    sign = np.sign(charge)
    matrix = np.c_[sign * np.where(full, tfs, tfs / 2), sign, before]
    (gain, odd, leak), *_ = np.linalg.lstsq(matrix, charge, rcond=None)
    rms = np.sqrt(np.mean((matrix @ [gain, odd, leak] - charge) ** 2))
    print(f"\ngain {gain:.5f} mV/ps, odd {odd / gain:+.4f} ps per conversion, "
          f"leak {-leak * 100:.2f} % of the difference per conversion, fit rms {rms * 1e3:.2f} uV")
    print("decision  residue  odd part  leak part  rest (code steps per set of six)")
    for decision in sorted(set(decisions)):
        mine = decisions == decision
        scale = mine.sum() / 6 * gain * step
        total, odd_part = charge[mine].sum(), (sign[mine] * odd).sum()
        leak_part = (leak * before[mine]).sum()
        print(f"{decision:8d}  {total / scale:+7.2f}  {odd_part / scale:+8.2f}  {leak_part / scale:+9.2f}  "
              f"{(total - odd_part - leak_part) / scale:+5.2f}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: checker_conversions.py RUN_FOLDER CORNER")
    main(sys.argv[1], sys.argv[2])
