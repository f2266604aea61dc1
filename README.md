# Freta

Freta is a 250 MS/s pseudo-differential voltage-to-time converter for the time-based ADC of a radio
baseband, on IHP SG13G2 sg13_lv devices at 1.2 V. It turns a 0.8 V peak-to-peak differential input
at about 0.8 V common mode into an edge pair for a following TDC, and it trims its own linearity
after reset.

Each half samples its input onto a 50 fF MIM capacitor through a bootstrapped switch, then
discharges it through a bare NMOS until a NOR gate trips. The ladder's taps reach C_S through four
more copies of the same switch, opened by the same kind of select gate, so calibration samples
through the same switch and turn-off as the signal path. The converter is compressive by design:
the lower half of a full-scale input sits on the NOR's knee. An SR-latch time amplifier (TA) follows,
whose expansion is set by the offset delay of a current-starved inverter chain, so the 5-bit
starving code cancels the converter's cubic term. After reset a checker compares the full-scale
output with twice the half-scale output, and a successive-approximation search picks the code.

```
          +-----------+   +----------------+    +-------------+
 VINP --->| 5 boots P |-->| discharge P    |-+->| delay line 1|--+
          +-----------+   | C_S, NMOS, NOR | |  +-------------+  |   +--------+
                 ^   taps +----------------+ +-------------------|-->|        |---> OUTP
                 |                                               +-->|  SR-   |
          +-----------+   +----------------+                 +------>| latch  |
 VINN --->| 5 boots N |-->| discharge N    |-+------------------|-->|  TA    |---> OUTN
          +-----------+   +----------------+ |  +-------------+ |   +--------+
                 ^                           +->| delay line 2|--+        |
                 |                              +-------------+   CODE[4:0] ^
 VREF -> rppd ladder -> taps FSP, HSP, HSN, FSN                            |
 OUTP, OUTN, REF -> packet integrator -> StrongARM -> DEC -> freta_search --+--> DONE
 CLK -> clock generator (TRK, DIS, DISB, REF)        IREF -> bias
```

## Results

Every figure below comes from schematic simulations (junction areas and estimated wire loads, no
layout). "CI run" is `.ci/run` (that is `make test`, with `signoff run signoff/freta.toml`) on commit
20de599 in a fresh clone, which ended SIGNOFF OPEN.
The block figures come from the benches named,
run with `signoff sim` at the corner given. doc/datasheet.rst has the block figures.

| Row | Limit | tt | ss_cold | ff_hot | Run | Status |
|---|---|---|---|---|---|---|
| convert: smallest step over mean step, code 16 | at least 0.5 | 0.958 | | | CI run | met |
| calibration done | done | done | done | done | CI run | met |
| cycles from release to done | at most 150 | 147 | 147 | 147 | CI run | met |
| nonlinearity after calibration | at most 0.3 % | 0.315 % (code 9) | 0.663 % (code 13) | 0.083 % (code 0) | CI run | missed at tt and ss_cold |
| span at the calibrated code | at least 80 ps | 226.2 ps | 432.9 ps | 108.7 ps | CI run | met |
| offset, untrimmed, 3 sigma of span | within 8 % | -50.3 to +50.2 % (sigma 16.8 %, 30 samples) | | | CI run | missed |
| power while converting | at most 2 mW | 0.508 mW | | | CI run | met |
| startup: cycles to boosted gate drive | at most 5 | 1 | 1 | 1 | CI run | met |
| nonlinearity after calibration, stretch | at most 0.15 % | 0.315 % | 0.663 % | 0.083 % | CI run | printed |
| model span, SNDR | 5 %, 40 dB | | | | model not built | open |
| logic bench, reset test, flow | 0, 0, 0, 0 ns | | | | not built | open |

The search now sees the checker's decision, and calibration lands above the best code. Earlier
runs ended at code 0 at every corner because the search read DEC before the strobe had resolved:
XSPICE's bridges and d_cosim each added 1 ns by default, which put every output of the logic half
a cycle late. The bridges now add no delay of their own, d_cosim's delay is a kit flip-flop's
clock-to-output, and the search is clocked on CLK's falling edge; the comparator is also strobed a
cycle later, after its preamplifier has recovered from the last packet, and its outputs are
buffered on both sides. At tt the search goes 16, 8, 12, 10, 8, 9 and keeps 9, where the
whole-circuit sweep's best code is 4 (0.033 %, `results/sweep32_tt.csv`, made by `make sweep32
CORNER=tt`, schematic). Most of that distance lies in the calibration's own conversions: with the
ladder's taps sampled through the tap switches they are four to five code steps less expansive than
the sweep's at the same code, and C_S loses a signal-dependent 25 to 36 mV at the tap switches'
turn-off that the input switches do not take. At ss_cold calibration ends at code 13, far on the
expansive side; at ff_hot it ends at code 0 and the row is met. The checker's own residue on its
bench, now written from the search logic's sequence, is +0.52, +1.40 and -3.12 code steps at M = 2
(tt, ss_cold, ff_hot) against 0.5. Each of these stands in `signoff/pending`, and
doc/design_notes.rst has every attempt with its run.

The offset row is missed. A breakdown by block group (`make offset_breakdown`) puts most of it in
the TA's latches, then the converter, then the delay lines. Cuts of each block were measured and
kept out of the design, because each broke a law or a row elsewhere (doc/design_notes.rst).

The CI run of 20de599 took 4528 s of wall time and 267 CPU minutes (15971 s user, 57 s system) on
8 cores, over the 200 CPU-minute budget; for its first 32 minutes the 32-code sweep (four ngspice
runs) shared the machine, which slows every run, and the last runs without other load took 166 to
172 CPU minutes. Each single-threaded calibrate run took 60 to 70 minutes of wall time per corner in
it, against budgets of 30 minutes on 8 cores and 25 CPU minutes per corner.

## Using it

Two commands do all the set-up on a fresh machine with the PDK and the tools below; both install the Python packages (numpy, scipy, pytest) from PyPI first.

| Command | What it does |
|---|---|
| `make convert` | Builds the netlists and the search logic, then runs the conversion bench at typical and prints the 17-level curve (t_00_ps to t_16_ps), its span, nonlinearity and smallest step. |
| `make test` | Builds everything, runs the unit tests of the measurement code, then `signoff run signoff/freta.toml` with every bench at every corner (about 45 to 75 minutes on 8 cores). CI runs it through `.ci/run`, which also checks the tools, prints `signoff/pending` and prints the wall and CPU time of `make test`. |

The project needs `signoff`, the sign-off command installed on the machine, together with ngspice
(with its vlnggen script), xschem, Verilator and a C++ compiler (the search runs inside ngspice
through Verilator's d_cosim shim), Icarus Verilog and the IHP SG13G2 PDK under `$PDK_ROOT`. The last line of `signoff run` is
its verdict, and only SIGNOFF PASS is signed off. While rows of the specification are open, the
run ends in SIGNOFF OPEN, and `signoff/pending` lists each open row with its reason.

`make sweep32 CORNER=tt` runs the 17-level sweep at all 32 codes on the whole circuit, with FORCE
holding each code and the checker attached and idle. Each worker (`FRETA_WORKERS`, 4 by default)
runs one single-threaded ngspice over a block of neighbouring codes, with four settling cycles
after each code change, and `FRETA_CODES` (for example `FRETA_CODES=10,12,14`) limits the sweep to
the codes listed. It writes `results/sweep32_tt.csv`. Other targets outside CI:

| Target | What it does |
|---|---|
| `make offset_breakdown` | The 30-sample offset run with mismatch in one block group at a time (`GROUPS=...` to choose) |
| `make checker_mismatch` | The checker bench at ss_cold on a copy with a deliberate 5 % source-sink mismatch (`tests/cases/checker_mismatch.patch`) |
| `make sampler_bench` | Regenerates `benches/sampler.sp` from its device table |
| `make checker_bench` | Regenerates `benches/checker.sp` from the search logic's own sequence under Icarus |


## Layout of the project

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells, one per file, and the project's MOS symbols with junction areas |
| `spice/` | Hand-written levels above the leaves: `freta_core`, `freta_checker`, `freta_top` |
| `rtl/` | `freta_search.sv` and its vector wrapper for ngspice's d_cosim |
| `benches/` | ngspice decks, and the calibrate and 32-code sweep commands |
| `freta/` | Measurement code (edges, transfer curve, offset, power, TA fit) and the whole-circuit run helpers |
| `scripts/` | Offset breakdown, the sampler and checker benches' generators, and the plot scripts (which need matplotlib) |
| `results/` | 32-code sweeps, each naming the run that made it |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Datasheet, design review and design notes |
| `tests/` | Unit tests of the measurement code, and `tests/cases/` with the checker's deliberate mismatch patch |
