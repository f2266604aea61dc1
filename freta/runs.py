import os
import re
import subprocess
from pathlib import Path

from freta import measure, sweep

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 4e-9
RAMP = 2e-9                # supply ramp, every whole-circuit run starts from it with uic
RELEASE = 30.5e-9          # RST_N rises in cycle 7, once the checker bias has started (25 ns)

# The top level with the TDC's load on each output
TOP = [
    "xdut vdd 0 clk rst_n force cf0 cf1 cf2 cf3 cf4 vinp vinn vref iref outp outn done c0 c1 c2 c3 c4 freta_top",
    "xloadp tdcp outp vdd 0 sg13g2_buf_1",
    "xloadn tdcn outn vdd 0 sg13g2_buf_1",
]

# A run whose CPU time has not moved for this many polls is stalled. The Icarus shim of d_cosim
# could leave ngspice and the Verilog thread both waiting, with no CPU used and no end.
POLL_SECONDS = 5
STALL_POLLS = 24


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set: run this bench through signoff")
    return value


def hand_written_levels():
    """The SPICE levels above the leaf cells, with the compiled search logic at its absolute path."""
    logic = ROOT / "build" / "rtl" / "freta_search.so"
    if not logic.is_file():
        raise BenchError(f"{logic} is missing: run make first")
    text = "\n".join((ROOT / "spice" / name).read_text()
                     for name in ("freta_top.spice", "freta_core.spice", "freta_checker.spice"))
    return text.replace("$ROOT/", f"{ROOT}/")


def cpu_ticks(pid):
    """User plus system clock ticks of a running process, or None once it has gone."""
    try:
        fields = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
    except (OSError, IndexError):
        return None
    return int(fields[11]) + int(fields[12])


def run_watched(command, folder, log):
    """Runs a command in folder with its output in log; fails it once it stops using CPU before it ends."""
    with Path(log).open("w") as output:
        process = subprocess.Popen(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT)
        last, idle = None, 0
        while True:
            try:
                return process.wait(timeout=POLL_SECONDS)
            except subprocess.TimeoutExpired:
                pass
            ticks = cpu_ticks(process.pid)
            idle = idle + 1 if ticks is not None and ticks == last else 0
            last = ticks
            if idle >= STALL_POLLS:
                process.kill()
                process.wait()
                raise BenchError(f"{command[0]} stalled in {folder}: no CPU used over {STALL_POLLS} polls")


def simulate(folder, name, body, logic=False):
    """One ngspice run in its own folder with signoff's header and cells; returns its log. With logic,
    the hand-written levels and the compiled search come along."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    header = Path(environment("SIGNOFF_HEADER")).read_text()
    netlist = Path(environment("SIGNOFF_NETLIST")).read_text()
    levels = hand_written_levels() if logic else (ROOT / "spice" / "freta_core.spice").read_text()
    deck.write_text(f"* Freta {name}\n{header}\n{netlist}\n{levels}\n{body}\n.end\n")
    log = folder / f"{name}.log"
    code = run_watched(["ngspice", "-b", deck.name], folder, log)
    text = log.read_text(errors="replace")
    bad = [line.strip() for line in text.splitlines()
           if re.search(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|Unable to open|"
                        r"mismatched XSPICE/co-simulator", line)]
    if code != 0 or bad:
        raise BenchError(f"ngspice failed in {folder / name} (exit {code}): {' | '.join(bad[:3]) or 'see its log'}")
    return text


def top_sources(vdd, code=None):
    """Supply ramp, bench references, the 250 MHz clock, which swings to the ramping supply, and
    reset and FORCE of the top level. With a code, FORCE holds it; without, the search runs."""
    bits = [0] * 5 if code is None else [(code >> bit) & 1 for bit in range(5)]
    return [
        f"vdd vdd 0 pwl(0 0 {RAMP:.4g} {vdd})",
        f"vddref vddref 0 {vdd}",
        "iref vddref iref {iref}",
        "vref vrefs 0 {vref}",
        "rref vrefs vref 10",
        "vclkunit clkunit 0 pulse(0 1 0 50p 50p 1.95n 4n)",
        "bclk clks 0 v = v(vdd)*v(clkunit)",
        "rclk clks clk 50",
        f"vrst rst_n 0 pwl(0 0 {RELEASE:.4g} 0 {RELEASE + 50e-12:.4g} {vdd})",
        f"vforce force 0 {vdd if code is not None else 0}",
    ] + [f"vcf{bit} cf{bit} 0 {vdd * value}" for bit, value in enumerate(bits)]


def sweep_lines():
    """The input section of the convert bench: its 17 levels, the over-range levels and the source impedance."""
    text = (ROOT / "benches" / "convert.sp").read_text()
    found = re.search(r"(?ms)^\* INPUT\n(.*?)^\* DEVICE UNDER TEST", text)
    if not found:
        raise BenchError("benches/convert.sp has no INPUT section before DEVICE UNDER TEST")
    return found.group(1).splitlines()


# A block of the 17-level sweep: -FS until its first cycle, the 17 levels, then -1.5 FS and +1.5 FS.
# Blocks in one run are BLOCK_CYCLES apart, so each code gets settling cycles at -FS after its change.
BLOCK_SETTLE = 4
BLOCK_CYCLES = 19 + BLOCK_SETTLE


def sweep_schedule(first_cycles):
    """{cycle: (VINP, VINN) offsets from vcm_in} of every conversion of the sweep blocks starting in
    first_cycles, -FS between blocks."""
    schedule = {}
    for first in sorted(first_cycles):
        if first < 1 or (schedule and first <= max(schedule)):
            raise BenchError(f"sweep blocks can't start in cycles {list(first_cycles)}")
        for cycle in range(max(schedule, default=0) + 1, first):
            schedule[cycle] = ("+lev(0)/2", "-lev(0)/2")
        for level in range(17):
            schedule[first + level] = (f"+lev({level})/2", f"-lev({level})/2")
        schedule[first + 17] = ("-0.3", "+0.3")
        schedule[first + 18] = ("+0.3", "-0.3")
    return schedule


def sweep_input(first_cycles):
    """The convert bench's input section for one or more sweep blocks. Each level is applied 3 ns into
    the cycle before the one that converts it."""
    if isinstance(first_cycles, int):
        first_cycles = [first_cycles]
    schedule = sweep_schedule(first_cycles)

    def pwl(pin):
        previous = schedule[min(schedule)][pin]
        points = [f"0 {{vcm_in{previous}}}"]
        for cycle in sorted(schedule):
            level = schedule[cycle][pin]
            if level == previous:
                continue
            start = ((cycle - 1) * PERIOD + 3e-9) * 1e9
            points += [f"{start:.6g}n {{vcm_in{previous}}}", f"{start + 0.05:.6g}n {{vcm_in{level}}}"]
            previous = level
        return "pwl(" + " ".join(points) + ")"

    return [
        ".param vcm_in={vcm}",
        ".param lsb=0.05",
        ".func lev(k) {k*lsb - 0.4}",
        f"vinp vinps 0 {pwl(0)}",
        f"vinn vinns 0 {pwl(1)}",
        "rinp vinps vinp 100",
        "rinn vinns vinn 100",
    ]


def conversion_sweeps(folder, vdd, codes, name):
    """{code: (curve, over-range)} of the 17-level sweep at several codes in one run, one block per
    code. Each code takes over 3 ns into the first of its block's settling cycles."""
    codes = list(codes)
    if not codes:
        raise BenchError("no code to sweep")
    firsts = [sweep.FIRST_LEVEL_CYCLE + index * BLOCK_CYCLES for index in range(len(codes))]
    forced = []
    for bit in range(5):
        points = [f"0 {vdd * ((codes[0] >> bit) & 1):.4g}"]
        for first, before, after in zip(firsts[1:], codes, codes[1:]):
            change = (first - BLOCK_SETTLE) * PERIOD + 3e-9
            points += [f"{change:.6g} {vdd * ((before >> bit) & 1):.4g}", f"{change + 50e-12:.6g} {vdd * ((after >> bit) & 1):.4g}"]
        forced.append(f"vcf{bit} cf{bit} 0 pwl({' '.join(points)})")
    sources = [line for line in top_sources(vdd, codes[0]) if not line.startswith("vcf")] + forced
    stop = (firsts[-1] + 19) * PERIOD + PERIOD / 2 + 0.5e-9
    body = sources + sweep_input(firsts) + TOP + [
        ".control",
        "save v(outp) v(outn)",
        f"tran 5p {stop:.6g} uic",
        f"wrdata {name}.dat v(outp) v(outn)",
        ".endc",
    ]
    work = Path(folder) / name
    simulate(work, name, "\n".join(body), logic=True)
    columns = measure.read_wrdata(work / f"{name}.dat", ["outp", "outn"])
    return {code: sweep.sweep_times(columns, first) for code, first in zip(codes, firsts)}
