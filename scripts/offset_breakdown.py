#!/usr/bin/env python3
import argparse
import csv
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
WORK = Path("build/offset_breakdown")
STANDARD_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# BLOCK GROUPS
# Each run keeps the mismatch of one group and quiets every other device of the
# bench, the clock generator, code buffers and TDC loads included. A group names
# whole cells, or cells with a pattern of the instances that keep their mismatch.
GROUPS = {
    "samplers": {"freta_boot": None, "freta_discharge": None},
    "delay": {"freta_delay": None, "freta_bias": None},
    "latches": {"freta_ta": None},
    "all": None,
    "none": {},
    "boot": {"freta_boot": None},
    "discharge": {"freta_discharge": None},
    "bias": {"freta_bias": None},
    "delay_tails": {"freta_delay": r"XM[BU]\d*"},
    "delay_switches": {"freta_delay": r"XM[SD]\d|XMI[PN]\d"},
    "delay_ramp": {"freta_delay": r"XM[PN][1-6]|XCL"},
    "ta_reference": {"freta_ta": r"XMR[PN]\d|XCR[PN]"},
    "ta_latch": {"freta_ta": r"x[1-4]|XC\d"},
    "ta_output": {"freta_ta": r"x([5-9]|10)"},
}
FIGURES = ["offset_c0_pct", "offset_c31_pct", "offset_pct", "span_c0_ps", "span_c31_ps"]

KIT_DEVICE = re.compile(r"^x\S+\s.*\b(sg13_lv_nmos|sg13_lv_pmos|cap_cmim|rppd)\b", re.IGNORECASE)
STANDARD_CELL = re.compile(r"\b(sg13g2_\w+)\s*$")


def quiet_device(line):
    """mm_ok=0 on a kit MOS, MIM capacitor or poly resistor line, which drops its own mismatch draw."""
    if KIT_DEVICE.match(line) and "mm_ok" not in line:
        return line.rstrip() + " mm_ok=0"
    return line


def quiet_standard_cells(text, used):
    """Point kit standard cell instances at quiet copies (quiet_<cell>), and note which cells are needed."""
    lines = []
    for line in text.splitlines():
        found = STANDARD_CELL.search(line)
        if line[:1].lower() == "x" and found:
            used.add(found.group(1))
            line = line[:found.start(1)] + "quiet_" + found.group(1)
        lines.append(line)
    return "\n".join(lines) + "\n"


def quiet_library(used):
    """Copies of the kit's standard cells under the prefix quiet_, with mm_ok=0 on every transistor.
    signoff adds each leaf's kit cells itself, so a quiet copy needs a name of its own."""
    text = STANDARD_CELLS.read_text()
    blocks = []
    for cell in sorted(used):
        found = re.search(rf"^\.subckt {cell} .*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if not found:
            raise SystemExit(f"error: {cell} is not in {STANDARD_CELLS}")
        body = [quiet_device(line) for line in found.group(0).splitlines()]
        body[0] = body[0].replace(f".subckt {cell} ", f".subckt quiet_{cell} ", 1)
        blocks.append("\n".join(body))
    return "\n\n".join(blocks) + "\n"


def prepare(group, cells, options):
    """The group's folder: quieted leaf netlists, the offset deck with the core beside it, and a configuration."""
    folder = WORK / group
    netlists = folder / "netlist"
    netlists.mkdir(parents=True, exist_ok=True)
    everything_on = GROUPS[group] is None
    noisy = dict.fromkeys(cells) if everything_on else GROUPS[group]

    # signoff wants every subcircuit that a leaf uses inside the leaf's own file
    for cell in cells:
        text = (ROOT / "build" / "netlist" / f"{cell}.spice").read_text()
        if cell not in noisy or noisy[cell] is not None:
            keep = re.compile(rf"({noisy[cell]})$", re.IGNORECASE) if cell in noisy else None
            lines, used = [], set()
            for line in text.splitlines():
                words = line.split()
                if words and keep and keep.match(words[0]):
                    lines.append(line)
                elif words and words[0].lower() == ".end":
                    continue
                else:
                    lines.append(quiet_standard_cells(quiet_device(line), used).rstrip("\n"))
            text = "\n".join(lines) + "\n"
            if used:
                text += "\n" + quiet_library(used)
            text += ".end\n"
        (netlists / f"{cell}.spice").write_text(text)

    # Hand-written core and deck
    # The core holds no device of its own. The deck's code buffers and TDC loads
    # are kit cells, quieted like the rest unless every group is on.
    core = (ROOT / "spice" / "freta_core.spice").read_text()
    (folder / "freta_core.spice").write_text(core)
    deck = (ROOT / "benches" / "offset.sp").read_text()
    deck = deck.replace(".include ../spice/freta_core.spice", ".include freta_core.spice")
    if ".include freta_core.spice" not in deck:
        raise SystemExit("error: benches/offset.sp no longer includes ../spice/freta_core.spice")
    used = set()
    if not everything_on:
        title, rest = deck.split("\n", 1)
        deck = title + "\n" + quiet_standard_cells(rest, used)
        deck = deck.replace(".control", ".include quiet_cells.spice\n\n.control", 1)
    (folder / "quiet_cells.spice").write_text(quiet_library(used) if used else "* none\n")
    (folder / "offset.sp").write_text(deck)

    names = ", ".join(f'"{cell}"' for cell in cells)
    (folder / "freta.toml").write_text(
        'include = "signoff/freta.limits.toml"\n\n'
        f"[spice]\noptions = {json.dumps(options)}\n\n"
        f"[library]\ncells = [{names}]\n"
        f'schematic = ["{netlists.as_posix()}/{{cell}}.spice"]\n\n'
        f'[[bench]]\nname = "offset"\ndeck = "{(folder / "offset.sp").as_posix()}"\n'
        'post = "python3 -m freta.post offset"\n')
    return folder


def simulate(folder, samples, jobs):
    command = ["signoff", "sim", str(folder / "freta.toml"), "offset", "--samples", str(samples),
               "--corner", "tt", "-j", str(jobs), "--out", str(folder / "sim")]
    print("+", " ".join(command), flush=True)
    with (folder / "sim.log").open("w") as log:
        subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)


def sample_figures(folder):
    """{sample: {figure: value}} read from the post-processing log of every sample of the group."""
    found = {}
    runs = (folder / "sim" / "spec" / "offset").glob("*_sample_*")
    for run in sorted(runs, key=lambda path: int(path.name.rsplit("_", 1)[1])):
        values = {}
        log = run / "post.log"
        for line in (log.read_text(errors="replace").splitlines() if log.is_file() else []):
            match = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
            if match and match.group(1) in FIGURES:
                values[match.group(1)] = float(match.group(2))
        found[run.name] = values
    return found


def summarise(group, found):
    row = {"group": group, "samples": len(found)}
    for figure in ("offset_c0_pct", "offset_c31_pct", "offset_pct"):
        values = np.array([sample[figure] for sample in found.values() if figure in sample])
        row[f"{figure}_n"] = values.size
        if values.size < 2:
            continue
        row[f"{figure}_mean"] = values.mean()
        row[f"{figure}_sigma"] = values.std(ddof=1)
        row[f"{figure}_3sigma"] = 3 * values.std(ddof=1)
    return row


def main():
    parser = argparse.ArgumentParser(description="zero-input offset at tt with the mismatch of one block group at a time")
    parser.add_argument("groups", nargs="*", default=["samplers", "delay", "latches", "all"], choices=list(GROUPS))
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--report-only", action="store_true", help="summarise the runs already in build/")
    arguments = parser.parse_args()

    os.chdir(ROOT)
    configuration = tomllib.loads((ROOT / "signoff" / "freta.toml").read_text())
    cells = configuration["library"]["cells"]
    options = configuration.get("spice", {}).get("options", "")

    rows, failed = [], []
    for group in arguments.groups:
        folder = WORK / group
        # signoff sim exits non-zero when the offset row is missed, so a group
        # fails only when a sample gave no figures
        if not arguments.report_only:
            simulate(prepare(group, cells, options), arguments.samples, arguments.jobs)
        elif not folder.is_dir():
            failed.append(group)
            continue
        found = sample_figures(folder)
        if not found or any(len(values) < len(FIGURES) for values in found.values()):
            failed.append(group)
        with (folder / "samples.csv").open("w", newline="") as output:
            writer = csv.writer(output)
            writer.writerow(["sample"] + FIGURES)
            for sample, values in found.items():
                writer.writerow([sample] + [values.get(figure, "") for figure in FIGURES])
        rows.append(summarise(group, found))

    # SUMMARY
    # sigma over the samples (n - 1), and the row's bound: mean +- 3 sigma of offset_pct
    print(f"\n{'group':<14} {'n':>3} {'c0 sigma':>9} {'c0 3sigma':>10} {'c31 sigma':>10} {'c31 3sigma':>11} {'row bound':>10}")
    for row in rows:
        values = [row.get(f"offset_c{code}_pct_{what}", math.nan) for code in (0, 31) for what in ("sigma", "3sigma")]
        bound = abs(row.get("offset_pct_mean", math.nan)) + row.get("offset_pct_3sigma", math.nan)
        print(f"{row['group']:<14} {row['offset_c0_pct_n']:>3} " + " ".join(
            f"{value:>{width}.2f}" for value, width in zip(values + [bound], (9, 10, 10, 11, 10))), flush=True)
    (WORK / "summary.json").write_text(json.dumps(rows, indent=1))
    if failed:
        print(f"error: samples without figures in {', '.join(failed)}; see build/offset_breakdown/GROUP/sim.log", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
