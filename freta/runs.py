import os
import re
import shutil
import subprocess
from pathlib import Path

from freta import measure, sweep

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 4e-9
RELEASE = 30.5e-9          # RST_N rises in cycle 7, once the checker bias has started (25 ns)


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set: run this bench through signoff")
    return value


def hand_written_levels(folder):
    """The SPICE levels above the leaf cells. ngspice lowers the case of a .model's strings, so the
    compiled search is copied into the run folder under a lower-case name for d_cosim."""
    logic = ROOT / "build" / "rtl" / "freta_search.vvp"
    if not logic.is_file():
        raise BenchError(f"{logic} is missing: run make first")
    shutil.copyfile(logic, Path(folder) / "search.vvp")
    text = "\n".join((ROOT / "spice" / name).read_text()
                      for name in ("freta_top.spice", "freta_core.spice", "freta_checker.spice"))
    return text.replace("$ROOT/build/rtl/freta_search.vvp", "./search.vvp")


def simulate(folder, name, body):
    """One ngspice run of the whole circuit in its own folder, with signoff's header and cells; returns its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    header = Path(environment("SIGNOFF_HEADER")).read_text()
    netlist = Path(environment("SIGNOFF_NETLIST")).read_text()
    deck.write_text(f"* Freta {name}\n{header}\n{netlist}\n{hand_written_levels(folder)}\n{body}\n.end\n")
    log = folder / f"{name}.log"
    with log.open("w") as output:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    bad = [line.strip() for line in text.splitlines()
           if re.search(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|Unable to open", line)]
    if done.returncode != 0 or bad:
        raise BenchError(f"ngspice failed in {folder / name} (exit {done.returncode}): {' | '.join(bad[:3]) or 'see its log'}")
    return text


def bench_sources(vdd, code=None):
    """Supplies, clock, reset and FORCE. With a code, FORCE holds it; without, the search runs."""
    bits = [0] * 5 if code is None else [(code >> bit) & 1 for bit in range(5)]
    lines = [
        f"vdd vdd 0 {vdd}",
        f"vddref vddref 0 {vdd}",
        "iref vddref iref {iref}",
        "vref vrefs 0 {vref}",
        "rref vrefs vref 10",
        f"vclk clks 0 pulse(0 {vdd} 0 50p 50p 1.95n 4n)",
        "rclk clks clk 50",
        f"vrst rst_n 0 pwl(0 0 {RELEASE:.4g} 0 {RELEASE + 50e-12:.4g} {vdd})",
        f"vforce force 0 {vdd if code is not None else 0}",
    ]
    return lines + [f"vcf{bit} cf{bit} 0 {vdd * value}" for bit, value in enumerate(bits)]


def sweep_lines():
    """The convert bench's input, device and load lines, less its own supplies, clock, code and control."""
    skip = re.compile(r"(?i)^\s*(\.include|\.end\b|v(dd|ref|clk|rst|force|cf\d)\w*\s|r(ref|clk)\s|iref\s|\*|$)")
    text = (ROOT / "benches" / "convert.sp").read_text()
    text = re.sub(r"(?ims)^\.control\b.*?^\.endc\b", "", text)
    return [line for line in text.splitlines()[1:] if not skip.match(line)]


def conversion_sweep(folder, vdd, code, name):
    """Output times of the 17-level sweep and the two over-range levels with FORCE at code."""
    return _sweep_run(folder, name, bench_sources(vdd, code) + sweep_lines())


def _sweep_run(folder, name, lines):
    """Simulates the sweep's 89 ns and returns the 17 level times and the two over-range times."""
    body = lines + [
        ".control",
        "save v(outp) v(outn)",
        "tran 5p 89n",
        f"wrdata {name}.dat v(outp) v(outn)",
        ".endc",
    ]
    work = Path(folder) / name
    simulate(work, name, "\n".join(body))
    return sweep.sweep_times(measure.read_wrdata(work / f"{name}.dat", ["outp", "outn"]))



def converter_path_sweep(folder, vdd, code, name):
    """The same sweep on the converter path alone (core, clock generator, bias), with the code held
    static through kit buffers as FORCE holds it. The checker's tap switches are not on C_S here."""
    bits = [(code >> bit) & 1 for bit in range(5)]
    inputs = [line for line in sweep_lines() if not re.match(r"(?i)^\s*x(dut|load)", line)]
    body = [
        f"vdd vdd 0 {vdd}",
        f"vddref vddref 0 {vdd}",
        "iref vddref iref {iref}",
        f"vclk clks 0 pulse(0 {vdd} 0 50p 50p 1.95n 4n)",
        "rclk clks clk 50",
        "xbias vdd 0 iref vbn vbp vbni vbpi freta_bias",
        "xclk vdd 0 clk trk dis disb ref freta_clkgen",
    ]
    body += [f"vc{bit} c{bit}s 0 {vdd * value}" for bit, value in enumerate(bits)]
    body += [f"xb{bit} c{bit} c{bit}s vdd 0 sg13g2_buf_2" for bit in range(5)]
    body += inputs + [
        "xcore vdd 0 trk dis disb vinp vinn vsp vsn vbn vbp c0 c1 c2 c3 c4 outp outn freta_core",
        "xloadp tdcp outp vdd 0 sg13g2_buf_1",
        "xloadn tdcn outn vdd 0 sg13g2_buf_1",
    ]
    return _sweep_run(folder, name, body)
