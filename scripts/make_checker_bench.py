#!/usr/bin/env python3
"""Writes benches/checker.sp from the search logic itself.

The search (rtl/freta_search.sv) runs a whole calibration under Icarus with the top level's clocking
(the search on CLK's falling edge); every change of its integrator and comparator controls becomes a
PWL point, and every tap it selects becomes a pair of output edges in the conversion that samples
it. So the bench drives the integrator and the comparator with the sequence that the logic makes.
"""
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "freta_search.sv"

PERIOD = 4.0             # ns
FIRST_RISE = 8.0         # CLK's first rising edge, ns
RELEASE = 24.0           # RST_N's release, ns
END_AFTER_STROBE = 3.0   # the run ends this long after the last strobe, ns

# Signal of each decision in code steps: +1 is one step compressive, -1 one step expansive.
SIGNAL = [1, -1, 0, 0, 0, 0]

TESTBENCH = f"""`timescale 1ps/1ps
module checker_plan;
  logic clk_pin = 1'b0, rst_n = 1'b1;
  logic [4:0] code;
  logic done, cal, orient, irst, cms, az, cmpclk;
  logic [3:0] tapsel;
  logic [2:0] unit_n;
  freta_search search (.clk(!clk_pin), .rst_n, .force_code(1'b0), .code_force(5'd0), .dec(1'b0),
    .code, .done, .cal, .tapsel, .unit_n, .orient, .irst, .cms, .az, .cmpclk);
  initial begin
    #1 rst_n = 1'b0;
    #({int(RELEASE * 1000)} - 1) rst_n = 1'b1;
  end
  initial begin
    #{int(FIRST_RISE * 1000)};
    forever begin clk_pin = 1'b1; #{int(PERIOD * 500)}; clk_pin = 1'b0; #{int(PERIOD * 500)}; end
  end
  always @(cmpclk, az, irst, cms, orient, tapsel, unit_n, cal, done)
    $display("%0t %b %b %b %b %b %b %b %b %b", $time, cmpclk, az, irst, cms, orient, tapsel,
             unit_n, cal, done);
  initial #1000000 begin $display("no DONE"); $finish; end
  always @(posedge done) if (rst_n) #1 $finish;
endmodule
"""

# Vds of bridge pair 0's devices, the only pair that runs
VDS = [("source_p_vds", "v(vdd) - v(xinteg.spp0)"), ("source_n_vds", "v(vdd) - v(xinteg.spn0)"),
       ("cascode_source_p_vds", "v(xinteg.spp0) - v(xinteg.tpp0)"),
       ("cascode_source_n_vds", "v(xinteg.spn0) - v(xinteg.tpn0)"),
       ("cascode_sink_p_vds", "v(xinteg.tnp0) - v(xinteg.snp0)"),
       ("cascode_sink_n_vds", "v(xinteg.tnn0) - v(xinteg.snn0)"),
       ("sink_p_vds", "v(xinteg.snp0)"), ("sink_n_vds", "v(xinteg.snn0)")]

NAMES = ["cmpclk", "az", "irst", "cms", "orient", "tapsel", "unit_n", "cal", "done"]


def run_plan():
    """Every change of the search's outputs, as (time in ns, {name: bits})."""
    with tempfile.TemporaryDirectory() as work:
        bench = Path(work) / "checker_plan.sv"
        bench.write_text(TESTBENCH)
        image = Path(work) / "plan.vvp"
        subprocess.run(["iverilog", "-g2012", "-o", str(image), str(bench), str(RTL)], check=True,
                       capture_output=True, text=True)
        output = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True,
                                text=True).stdout
    events = []
    for line in output.splitlines():
        fields = line.split()
        if fields == ["no", "DONE"]:
            raise SystemExit("make_checker_bench: the search never raised DONE")
        if len(fields) != 1 + len(NAMES) or not fields[0].isdigit():
            continue
        if any(c not in "01" for c in "".join(fields[1:])):
            continue                                 # before reset takes hold
        time = int(fields[0]) / 1000.0
        if events and events[-1][0] == time:
            events.pop()                             # keep the settled values of each instant
        events.append((time, dict(zip(NAMES, fields[1:]))))
    if not events:
        raise SystemExit("make_checker_bench: no output from the search under Icarus")
    return events


def waveform(events, name, bit=None):
    """The (time, value) changes of one output after reset, values as bit strings."""
    changes, last = [], None
    for time, values in events:
        value = values[name] if bit is None else values[name][bit]
        if value != last:
            changes.append((time, value))
            last = value
    return changes


def pwl(name, changes, end, edge="tq"):
    """A PWL source with a 30 ps edge a delay after each change of the logic."""
    changes = [(time, int(value)) for time, value in changes]
    points = ["0 {vdd}" if changes[0][1] else "0 0"]
    level = changes[0][1]
    for time, value in changes[1:]:
        if value == level:
            continue
        old, new = ("{vdd}", "0") if level else ("0", "{vdd}")
        points += [f"{{{time:g}n+{edge}}} {old}", f"{{{time:g}n+{edge}+30p}} {new}"]
        level = value
    points.append(f"{max(end, changes[-1][0] + 1):g}n {'{vdd}' if level else '0'}")
    lines, line = [], f"{name} {name[1:]}src 0 pwl("
    for point in points:
        if len(line) + len(point) + 1 > 99:
            lines.append(line)
            line = "+"
        line += ("" if line.endswith("(") else " ") + point
    lines.append(line + ")")
    return lines


def output_edges(conversions):
    """PWL output pulses, one for each (start, signal) conversion, each edge moved by half its signal."""
    lines = []
    for name, sign in (("voutp", "+"), ("voutn", "-")):
        lines.append(f"{name} {name[1:]}src 0 pwl(0 0")
        for start, signal in conversions:
            lines.append(f"+ {{{start:g}n+tdel{sign}0.5*{signal}}} 0 {{{start:g}n+tdel+30p{sign}0.5*{signal}}} {{vdd}}"
                         f" {{{start:g}n+tdel+tout}} {{vdd}} {{{start:g}n+tdel+tout+30p}} 0")
        lines[-1] += ")"
    return lines


def tap_signal(bits, decision):
    """The differential input of a tap, as an expression of the corner's parameters."""
    # tapsel is written MSB first: -HS, -FS, +HS, +FS
    if bits == "0001":
        return "tfs"
    if bits == "0100":
        return "(-tfs)"
    if bits == "0010":
        return f"ths{decision}"
    if bits == "1000":
        return f"(-ths{decision})"
    return "0"


def main(target):
    events = run_plan()
    strobes = [time for time, level in waveform(events, "cmpclk") if level == "1"]
    if len(strobes) != len(SIGNAL):
        raise SystemExit(f"make_checker_bench: {len(strobes)} strobes, expected {len(SIGNAL)}")
    releases = [time for time, level in waveform(events, "az") if level == "0"]
    done_at = next(time for time, values in events if values["done"] == "1")
    end = strobes[-1] + END_AFTER_STROBE

    # The tap registered at a falling CLK edge is sampled in the track phase that follows and
    # converted in the cycle that starts there; each cycle's edges carry its tap's signal.
    taps = waveform(events, "tapsel")
    starts, first_of = [], {}
    for k in range(int((end - FIRST_RISE) / PERIOD) + 1):
        start = FIRST_RISE + k * PERIOD
        if start + 6.0 > end:
            break
        bits = "0000"
        for time, value in taps:
            if time <= start:
                bits = value
        decision = sum(1 for s in strobes if s < start)
        starts.append((start, bits, decision))
        if bits != "0000":
            first_of.setdefault(decision, start)     # each decision's first conversion

    out = []
    out.append("Freta checker: the search's whole calibration sequence, residue with no signal and "
               "one-step decisions")
    out.append("* Generated by scripts/make_checker_bench.py (make checker_bench) from "
               "rtl/freta_search.sv; do not edit.")
    out.append("""
* CORNER
* Edges as the whole circuit gives them, in the PWL sources ahead of the TA's sg13g2_buf_2: tdel is
* the mean output time after CLK less the buffer, tout the output pulse width, and tlate the latest
* edge seen (+1.5 FS at code 16). They come from whole-circuit runs with FORCE (tt at code 2, ss_cold
* and ff_hot at code 16 from a supply ramp). tfs is T(+FS) near the optimum code, and one code step is
* that much of [T(+FS) - T(-FS)] - 2[T(+HS) - T(-HS)] per set of six conversions: 0.45 ps at tt,
* half of it at ff_hot, and at ss_cold the ff_hot figure scaled by the converter's time scale (2.1).
* tq is the search's delay after CLK: a kit inverter and a kit flip-flop's clock-to-output, as in
* the top level.
.param slow={vdd < 1.17} fast={vdd > 1.23}
.param tdel={slow ? 4.09n : (fast ? 3.06n : 3.41n)}
.param tout={slow ? 1.26n : (fast ? 1.6n : 1.53n)}
.param tlate={slow ? 4.435n : (fast ? 3.209n : 3.62n)}
.param tfs={slow ? 95p : (fast ? 45p : 90p)}
.param step={slow ? 0.47p : (fast ? 0.225p : 0.45p)}
.param tq={slow ? 0.33n : (fast ? 0.15n : 0.23n)}

* DECISIONS
* The six decisions of a calibration (M = 2, 2, 2, 2, 4, 8). The first has one step of compression,
* the second one step of expansion, the rest no signal. Each block of twelve conversions follows
* the search logic's plan on bridge pair 0.""")
    out.append(".param " + " ".join(f"sig{d}={s}" for d, s in enumerate(SIGNAL)))
    for d in range(len(SIGNAL)):
        out.append(f".param ths{d}={{tfs/2 + sig{d}*step/4}}")
    out.append(f"""
* SUPPLY, BIAS AND CLOCK
* The supply ramps with uic because the clock generator's loop has no operating point at ss_cold.
vdd vdd 0 pwl(0 0 5n {{vdd}})
iref vdd iref {{iref}}
xbias vdd 0 iref vbn vbp vbni vbpi freta_bias
vclk clks 0 pulse(0 {{vdd}} {FIRST_RISE:g}n 50p 50p {PERIOD / 2 - 0.05:g}n {PERIOD:g}n)
rclk clks clk 50
xclk vdd 0 clk trk dis disb ref freta_clkgen
* two boots and two tap switches on TRK, a discharge cell on DIS and DISB
ctrk trk 0 40f
* the corner's figures, for the control section
vpstep pstep 0 {{step*1e12}}
vplate plate 0 {{tlate*1e9}}
cdis dis 0 30f
cdisb disb 0 30f

* OUTPUT EDGES FROM THE TA
* One conversion a cycle; a cycle whose track phase saw no tap converts no signal.""")
    out += output_edges([(start, tap_signal(bits, decision)) for start, bits, decision in starts])
    out.append("""xbop outp outpsrc vdd 0 sg13g2_buf_2
xbon outn outnsrc vdd 0 sg13g2_buf_2
cwoutp outp 0 8f
cwoutn outn 0 8f

* SEARCH LOGIC OUTPUTS
* As the search drives them, each through a kit buffer. EN follows CAL once the supply is up.""")
    cal_end = next((time for time, level in waveform(events, "cal")[1:] if level == "0"), None)
    en = f"ven ensrc 0 pwl(0 0 {FIRST_RISE:g}n 0 {FIRST_RISE + 0.03:g}n {{vdd}}"
    if cal_end:
        en += f" {{{cal_end:g}n+tq}} {{vdd}} {{{cal_end:g}n+tq+30p}} 0 {max(end, cal_end) + 1:g}n 0"
    out.append(en + ")")
    out += pwl("virst", waveform(events, "irst"), end + 1)
    out += pwl("vaz", waveform(events, "az"), end + 1)
    out += pwl("vcmpclk", waveform(events, "cmpclk"), end + 1)
    out += pwl("vcms", waveform(events, "cms"), end + 1)
    out += pwl("vorient", waveform(events, "orient"), end + 1)
    for pair in range(3):
        out += pwl(f"vun{pair}", waveform(events, "unit_n", bit=2 - pair), end + 1)
    out.append("""xben en ensrc vdd 0 sg13g2_buf_1
xbirst irst irstsrc vdd 0 sg13g2_buf_1
xbaz az azsrc vdd 0 sg13g2_buf_1
xbcmpclk cmpclk cmpclksrc vdd 0 sg13g2_buf_1
xbcms cms cmssrc vdd 0 sg13g2_buf_1
xborient orient orientsrc vdd 0 sg13g2_buf_1
xbun0 un0 un0src vdd 0 sg13g2_buf_1
xbun1 un1 un1src vdd 0 sg13g2_buf_1
xbun2 un2 un2src vdd 0 sg13g2_buf_1

* DEVICES UNDER TEST
* PB goes to INP, so DEC is 1 when PB ends above PA, which a compressive converter gives.
xinteg vdd 0 en vbni vbpi outp outn ref irst orient cms un0 un1 un2 pa pb freta_integ
xcomp vdd 0 en pb pa cmpclk az dec freta_strongarm
cwpa pa 0 4f
cwpb pb 0 4f
cdec dec 0 3f
""")
    last = len(SIGNAL) - 1
    window = (first_of[last], strobes[last])
    span = (first_of[0] - 4, strobes[last])
    out.append("""* TIME STEP
* The residue depends on the step (see the design notes), so it can be set with --at tstep=...
.param tstep=5p
.csparam tstep={tstep}
""")
    out.append(".control")
    out.append("save v(vdd) v(pstep) v(plate) v(pa) v(pb) v(dec) v(ref) v(outp) v(outn) "
               "v(xinteg.vd) " + " ".join(f"v(xinteg.{node}{bridge})" for node in "sp tp tn sn".split()
                                         for bridge in "p0 n0".split()))
    out.append(f"tran $&tstep {end:g}n uic")
    out.append("write checker.raw")
    out.append("* Each decision: the plates when the comparator's offset storage releases them, just "
               "before the\n* strobe, and DEC 1.8 ns after it.")
    for d, strobe in enumerate(strobes):
        release = max(r for r in releases if r < strobe)
        out.append(f"meas tran sa{d} find v(pa) at={release - 0.05:g}n")
        out.append(f"meas tran sb{d} find v(pb) at={release - 0.05:g}n")
        out.append(f"meas tran va{d} find v(pa) at={strobe:g}n")
        out.append(f"meas tran vb{d} find v(pb) at={strobe:g}n")
        out.append(f"meas tran dec{d} find v(dec) at={strobe + 1.8:g}n")
    out.append(f"""meas tran vddv find v(vdd) at=100n
meas tran step_ps find v(pstep) at=100n
meas tran tlate_ns find v(plate) at=100n
* Plate extremes and the Vds of each active source, cascode and sink over all six decisions,
* switching transients included
meas tran pa_max max v(pa) from={span[0]:g}n to={span[1]:g}n
meas tran pa_min min v(pa) from={span[0]:g}n to={span[1]:g}n
meas tran pb_max max v(pb) from={span[0]:g}n to={span[1]:g}n
meas tran pb_min min v(pb) from={span[0]:g}n to={span[1]:g}n
""" + "\n".join(f"let {name} = {expression}\nmeas tran {name}_min min {name} from={span[0]:g}n "
               f"to={span[1]:g}n" for name, expression in VDS) + f"""
meas tran vd_end find v(xinteg.vd) at={window[1]:g}n
meas tran vd_reset find v(xinteg.vd) at={window[0] - 4:g}n
meas tran ref_rise when v(ref)=0.6 rise=1 td={window[0] + 1:g}n
* The comparator's offset cancellation ends with the plates released, so it reads the change of
* V(PB) - V(PA) since then.""")
    for d in range(len(SIGNAL)):
        out.append(f"let d{d} = (vb{d} - va{d}) - (sb{d} - sa{d})")
    conversions = [2, 2, 2, 2, 4, 8]
    out.append(f"""let step2_mv = 1e3 * (d0 - d1) / 2
let residue_steps_m2 = 1e3 * (d0 + d1) / 2 / step2_mv
let residue_steps_m2_zero = 1e3 * (d2 + d3) / 2 / step2_mv
let residue_steps_m4 = 1e3 * d4 / ({conversions[4] // 2} * step2_mv)
let residue_steps_m8 = 1e3 * d5 / ({conversions[5] // 2} * step2_mv)
let ra = abs(residue_steps_m2)
let rb = abs(residue_steps_m8)
let residue_steps = (ra + rb + abs(ra - rb)) / 2
let residue_ps_m2 = residue_steps_m2 * step_ps
let residue_ps_m8 = residue_steps_m8 * step_ps
let half = vddv / 2
* 1 when the comparator decided right: compressive for +1 step, expansive for -1 step
let plus_step_right = 0
let minus_step_right = 0
if dec0 > half
  let plus_step_right = 1
end
if dec1 < half
  let minus_step_right = 1
end
let zero_decisions_high = 0
if dec2 > half
  let zero_decisions_high = zero_decisions_high + 1
end
if dec3 > half
  let zero_decisions_high = zero_decisions_high + 1
end
if dec4 > half
  let zero_decisions_high = zero_decisions_high + 1
end
if dec5 > half
  let zero_decisions_high = zero_decisions_high + 1
end
let plate_cm_mv = 1e3 * (va5 + vb5) / 2
let plate_reset_mv = 1e3 * (sa5 + sb5) / 2
let plate_max_mv = 1e3 * (pa_max + pb_max + abs(pa_max - pb_max)) / 2
let plate_min_mv = 1e3 * (pa_min + pb_min - abs(pa_min - pb_min)) / 2
""" + "\n".join(f"let {name}_mv = 1e3 * {name}_min" for name, _ in VDS) + f"""
let source_headroom_mv = (source_p_vds_mv + source_n_vds_mv - abs(source_p_vds_mv - source_n_vds_mv)) / 2
let sink_headroom_mv = (sink_p_vds_mv + sink_n_vds_mv - abs(sink_p_vds_mv - sink_n_vds_mv)) / 2
let vd_reset_mv = 1e3 * vd_reset
let vd_mv = 1e3 * vd_end
let ref_margin_ps = 1e12 * (ref_rise - {window[0]:g}e-9) - 1e3 * tlate_ns
echo "step_ps = $&step_ps"
echo "step2_mv = $&step2_mv"
echo "residue_steps_m2 = $&residue_steps_m2"
echo "residue_steps_m2_zero = $&residue_steps_m2_zero"
echo "residue_steps_m4 = $&residue_steps_m4"
echo "residue_steps_m8 = $&residue_steps_m8"
echo "residue_steps = $&residue_steps"
echo "residue_ps_m2 = $&residue_ps_m2"
echo "residue_ps_m8 = $&residue_ps_m8"
echo "plus_step_right = $&plus_step_right"
echo "minus_step_right = $&minus_step_right"
echo "zero_decisions_high = $&zero_decisions_high"
echo "plate_cm_mv = $&plate_cm_mv"
echo "plate_reset_mv = $&plate_reset_mv"
echo "plate_max_mv = $&plate_max_mv"
echo "plate_min_mv = $&plate_min_mv"
""" + "\n".join(f'echo "{name}_mv = $&{name}_mv"' for name, _ in VDS) + f"""
echo "source_headroom_mv = $&source_headroom_mv"
echo "sink_headroom_mv = $&sink_headroom_mv"
echo "vd_reset_mv = $&vd_reset_mv"
echo "vd_mv = $&vd_mv"
echo "ref_margin_ps = $&ref_margin_ps"
.endc
.end""")
    Path(target).write_text("\n".join(out) + "\n")
    print(f"make_checker_bench: {len(starts)} cycles, strobes at "
          + ", ".join(f"{s:g}" for s in strobes) + f" ns, DONE at {done_at:g} ns")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: make_checker_bench.py OUTPUT.sp")
    main(sys.argv[1])
