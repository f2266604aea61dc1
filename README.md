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
layout), the whole-circuit ones at trtol 7 with KLU and a 5 ps step. "CI run" is `.ci/run` (that
is `make test`, with `signoff run signoff/freta.toml`) on commit 54b715c in a fresh clone, which
ended SIGNOFF OPEN (exit 0), with every failing item in `signoff/pending`. The block figures come
from the benches named, run with `signoff sim` at the corner given, and doc/datasheet.rst has them
all.

| Row | Limit | tt | ss_cold | ff_hot | Run | Status |
|---|---|---|---|---|---|---|
| convert: smallest step over mean step, code 16 | at least 0.5 | 0.995 | | | CI run | met |
| calibration done | done | done | done | done | CI run | met |
| cycles from release to done | at most 150 | 147 | 147 | 147 | CI run | met |
| nonlinearity after calibration | at most 0.3 % | 0.111 % (code 17) | 0.225 % (code 20) | 0.093 % (code 17) | CI run | met |
| span at the calibrated code | at least 80 ps | 198.5 ps | 326.0 ps | 133.1 ps | CI run | met |
| offset, untrimmed, 3 sigma of span | within 8 % | -48.1 to +58.5 % (30 samples) | | | CI run | missed |
| power while converting | at most 2 mW | 1.209 mW | | | CI run | met |
| startup: cycles to boosted gate drive | at most 5 | 1 | 1 | 1 | CI run | met |
| nonlinearity after calibration, stretch | at most 0.15 % | 0.111 % | 0.225 % | 0.093 % | CI run | printed |
| model span, SNDR | 5 %, 40 dB | | | | model not built | open |
| logic bench, reset test, flow | 0, 0, 0, 0 ns | | | | not built | open |

Calibration against the whole-circuit sweep of all 32 codes (`FRETA_WORKERS=2 make sweep32
CORNER=C` on commit 4fc9562, whose analog cells are those of the CI run; the search order changed
after it, which a sweep with FORCE does not use), `results/sweep32_*.csv` and
doc/plots/sweep32.png:

| Corner | Calibrated code (CI run) | Sweep's best code | Nonlinearity there | Codes under 0.3 % |
|---|---|---|---|---|
| tt | 17 | 14 (0.020 %) | 0.111 % | 6 to 21 |
| ss_cold | 20 | 15 (0.021 %) | 0.225 % | 7 to 21 |
| ff_hot | 17 | 15 (0.014 %) | 0.093 % | 0 to 21 |

The trim range is centred at every corner, and every row of the calibration is met, but
calibration lands two to five codes above the sweep's best. The checker's conversions now run in
ABBA order, which cancels the integrator's leak from triple to triple and brought ff_hot from code
6 to 17 (best 15). What is left comes from two known errors, both toward compression: the checker
bench reads +1.14, +0.49 and +0.42 steps with no signal at tt, ss_cold and ff_hot (bar 0.5 step)
and has not converged at tt and ss_cold, and calibration's tap conversions are 0.50 % less
expansive than the input's at code 16 at tt (`sampling` bench, bar 0.1 %), about three codes.
Bottom-plate sampling, the fourth design tried for the sampling path, cut that C_S difference but
not the compression difference and pulled the converter's compression under its 2 % floor, so it
was not adopted. The trips are held until REF, so REF follows the latest output edge by 324 ps or
more and comes 270 ps or more before any clear at every corner (`timing` bench). Each of these
stands in `signoff/pending` where it is missed, and doc/design_notes.rst has every attempt with its
run.

The offset row is missed. A breakdown by block group (`make offset_breakdown`) puts most of it in
the TA's kit latches, then the converter, then the delay lines (doc/design_notes.rst).

The CI run of 54b715c took 2321 s of wall time and 156 CPU minutes (9336 s user, 26 s system)
for `make test` on 8 cores, inside the 200 CPU-minute budget, which on two cores would come to
about 80 minutes of wall time (not run). By run folder, calibrate took about 37 CPU minutes a
corner (budget 35), the 30 offset samples 30 (budget 15), convert 6.8 (budget 5), and power and
startup 6.3 together (budget 7). A second CI run, on ee587ff (the same design, with documents and
the packets bench generator changed), gave the same figures in 2632 s and 178 CPU minutes
(10620 s user, 31 s system), calibrate about 42 CPU minutes a corner, so the CPU figure varies by
about 15 % between identical runs on this machine.
Keeping trtol at 7 in runs with the search logic, and KLU, halved the calibrate bench's cost at the
same 5 ps step (doc/design_notes.rst, Numerical settings of the whole-circuit runs).

## Using it

Two commands do all the set-up on a fresh machine with the PDK and the tools below; both install the Python packages (numpy, scipy, pytest) from PyPI first.

| Command | What it does |
|---|---|
| `make convert` | Builds the netlists and the search logic, then runs the conversion bench at typical and prints the 17-level curve (t_00_ps to t_16_ps), its span, nonlinearity and smallest step. |
| `make test` | Builds everything, runs the unit tests of the measurement code, then `signoff run signoff/freta.toml` with every bench at every corner (about 40 minutes and 156 CPU minutes on 8 cores). CI runs it through `.ci/run`, which also checks the tools, prints `signoff/pending` and prints the wall and CPU time of `make test`. |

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
| `make packets_bench` | Regenerates `benches/packets.sp`, the checker's M = 4 decision on the integrator alone |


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
