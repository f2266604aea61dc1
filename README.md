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
bac907c in a fresh clone, which ended SIGNOFF FAIL on one row, span at ff_hot. That row now stands in `signoff/pending`
with its figure. The commits after bac907c change only documents, plots, two scripts that CI
does not run (the transfer plot and the offset breakdown), `results/` and `signoff/pending`, and
CI was not rerun on them. The block figures come from the benches named, run with
`signoff sim` at the corner given, and doc/datasheet.rst has them all.

| Row | Limit | tt | ss_cold | ff_hot | Run | Status |
|---|---|---|---|---|---|---|
| convert: smallest step over mean step, code 16 | at least 0.5 | 0.984 | | | CI run | met |
| calibration done | done | done | done | done | CI run | met |
| cycles from release to done | at most 150 | 147 | 147 | 147 | CI run | met |
| nonlinearity after calibration | at most 0.3 % | 0.065 % (code 15) | 0.193 % (code 20) | 0.181 % (code 0) | CI run | met |
| span at the calibrated code | at least 80 ps | 182.2 ps | 325.3 ps | 77.3 ps | CI run | missed at ff_hot |
| offset, untrimmed, 3 sigma of span | within 8 % | mean +5.2 %, sigma 17.8 % (30 samples) | | | CI run | missed |
| power while converting | at most 2 mW | 1.209 mW | | | CI run | met |
| startup: cycles to boosted gate drive | at most 5 | 1 | 1 | 1 | CI run | met |
| nonlinearity after calibration, stretch | at most 0.15 % | 0.065 % | 0.193 % | 0.181 % | CI run | printed |
| model span, SNDR | 5 %, 40 dB | | | | model not built | open |
| logic bench, reset test, flow | 0, 0, 0, 0 ns | | | | not built | open |

Calibration against the whole-circuit sweep (`make sweep32` with `FRETA_CODES`: the even codes 10
to 24 on the design of commit 05c11ad in `results/sweep32_*.csv`, and four codes near the best on
that of 2b99b9c, the design of the CI run, in `results/sweep32_best_*.csv`; the two differ only in
one boot device):

| Corner | Calibrated code (CI run) | Sweep's best code | Nonlinearity there |
|---|---|---|---|
| tt | 15 (search 16, 8, 12, 14, 16, 15) | 15 (0.060 %), codes 12 to 17 run | 0.065 % |
| ss_cold | 20 (search 16, 24, 20, 22, 20, 21, 20) | 16 (0.045 %), codes 14 to 19 run | 0.193 % |
| ff_hot | 0 (search 16, 8, 4, 2, 0) | 15 (0.072 %), codes 12 to 17 run | 0.181 % |

So calibration lands on the sweep's best code at tt, four codes above it at ss_cold and at the
bottom of the range at ff_hot, where the checker decides expansive at every step although the
converter is compressive up to about code 12. Codes 12 and 13 (14 and 15 at ss_cold) were run
separately after the CI run, on the same design, and are given in doc/design_notes.rst. At ff_hot
the compression of neighbouring codes scatters by about 0.3 % between runs, so the best code there
is known to about two codes.

The delay lines now take their starving current from one replica of the discharge device, so the
trim range follows the converter over the corners: on the final design the compression crosses
zero near code 14 at tt and ff_hot and near 16 at ss_cold (`results/sweep32_best_*.csv`), where the
optimum sat at code 4 at tt before. Every path onto C_S is now
the same bootstrapped switch (the input and four taps per half), which brought calibration's own
conversions to within 0.14 % of the input's in compression at code 8 but left 0.50 % at code 16
(`sampling` bench at tt, against 0.1 %). The trips are held until REF, so nothing clears the
time amplifier before REF at ss_cold, and the boot's protection device stays under the kit's 1.5 V
rating. The checker's own residue is about one code step of simulation error at the whole
circuit's numerical settings, so its bar can't be judged yet. Each of these stands in
`signoff/pending` where it is missed, and doc/design_notes.rst has every attempt with its run.

The offset row is missed. A breakdown by block group (`make offset_breakdown`) puts most of it in
the TA's kit latches, then the converter, then the delay lines (doc/design_notes.rst).

The CI run of bac907c took 4446 s of wall time and 275 CPU minutes (16443 s user, 53 s system) on
8 cores, over the 200 CPU-minute budget. Each calibrate corner simulates about 180 cycles of the
whole circuit in one ngspice run, about 70 CPU minutes, against a budget of 35; the 30 offset
samples took about 30 CPU minutes and convert and power about 12 each. For the first half hour
three partial sweeps and a calibrate run shared the machine with it.

## Using it

Two commands do all the set-up on a fresh machine with the PDK and the tools below; both install the Python packages (numpy, scipy, pytest) from PyPI first.

| Command | What it does |
|---|---|
| `make convert` | Builds the netlists and the search logic, then runs the conversion bench at typical and prints the 17-level curve (t_00_ps to t_16_ps), its span, nonlinearity and smallest step. |
| `make test` | Builds everything, runs the unit tests of the measurement code, then `signoff run signoff/freta.toml` with every bench at every corner (about 75 minutes on 8 cores). CI runs it through `.ci/run`, which also checks the tools, prints `signoff/pending` and prints the wall and CPU time of `make test`. |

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
