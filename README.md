# Freta

Freta is a 250 MS/s pseudo-differential voltage-to-time converter for the time-based ADC of a radio
baseband, on IHP SG13G2 sg13_lv devices at 1.2 V. It turns a 0.8 V peak-to-peak differential input
at about 0.8 V common mode into an edge pair for a following TDC, and it trims its own linearity
after reset.

Each half samples its input onto a 50 fF MIM capacitor through a bootstrapped switch, then
discharges it through a bare NMOS until a NOR gate trips. The converter is compressive by design:
the lower half of a full-scale input sits on the NOR's knee. An SR-latch time amplifier (TA) follows,
whose expansion is set by the offset delay of a current-starved inverter chain, so the 5-bit
starving code cancels the converter's cubic term. After reset a checker compares the full-scale
output with twice the half-scale output, and a successive-approximation search picks the code.

```
          +-----------+   +----------------+    +-------------+
 VINP --->| boot  P   |-->| discharge P    |-+->| delay line 1|--+
          +-----------+   | C_S, NMOS, NOR | |  +-------------+  |   +--------+
                 ^   taps +----------------+ +-------------------|-->|        |---> OUTP
                 |                                               +-->|  SR-   |
          +-----------+   +----------------+                 +------>| latch  |
 VINN --->| boot  N   |-->| discharge N    |-+------------------|-->|  TA    |---> OUTN
          +-----------+   +----------------+ |  +-------------+ |   +--------+
                 ^                           +->| delay line 2|--+        |
                 |                              +-------------+   CODE[4:0] ^
 VREF -> rppd ladder -> tap switches (FS, HS, CM)                          |
 OUTP, OUTN, REF -> packet integrator -> StrongARM -> DEC -> freta_search --+--> DONE
 CLK -> clock generator (TRK, DIS, DISB, REF)        IREF -> bias
```

## Results

Every figure below comes from schematic simulations (junction areas and estimated wire loads, no
layout). "CI run" is `signoff run signoff/freta.toml` on commit 7ed3ad2 in a fresh clone; the other
runs are the block benches run with `signoff sim` at the corner named, and `make sweep32` at tt.

| Row | Limit | Result | Run | Status |
|---|---|---|---|---|
| convert: smallest step over mean step, code 16 | at least 0.5 | 0.960 (span 293.5 ps, 0.72 % from the best line) | CI run, tt | met |
| power while converting | at most 2 mW | 0.570 mW | CI run, tt | met |
| startup: cycles to boosted gate drive | at most 5 | 1 at tt, ss_cold and ff_hot | CI run | met |
| offset, untrimmed, 3 sigma of span | within 8 % | mean 2.6 %, sigma 25.6 % (30 samples) | CI run, tt | missed |
| calibration done, cycles | done, at most 150 | not measured (see below) | CI run | open |
| nonlinearity after calibration | at most 0.3 % | not measured (see below) | CI run | open |
| span at the calibrated code | at least 80 ps | not measured (see below) | CI run | open |
| model span, SNDR | 5 %, 40 dB | model not built | none | open |

The calibrate bench did not give its figures in that run. At ss_cold the whole circuit's operating
point fails, at tt the search logic was not loaded (the run folder's path had capital letters, which
ngspice lowers; this is mended since but not rerun), and at ff_hot one of its ngspice runs stopped
making progress.

The trim itself works on the converter path. `make sweep32` at tt (converter path: core, clock
generator and bias, code held static through kit buffers) gives a nonlinearity of 0.020 % at code
10, where the converter's compression and the TA's expansion cancel, rising to 0.35 % at code 0
and 0.88 % at code 31 (`results/sweep32_tt.csv`, `doc/plots/sweep32_tt.png`). The checker does not
yet resolve one code step, so calibration can't find that code by itself (`doc/design_notes.rst`).


## Using it

Two commands do all the set-up on a fresh machine with the PDK and the tools below; both install the Python packages (numpy, scipy, pytest) from PyPI first.

| Command | What it does |
|---|---|
| `make convert` | Builds the netlists and the search logic, then runs the conversion bench at typical and prints the 17-level curve (t_00_ps to t_16_ps), its span, nonlinearity and smallest step. |
| `make test` | Builds everything, runs the unit tests of the measurement code, then `signoff run signoff/freta.toml` with every bench at every corner (about an hour on 8 cores). CI runs it through `.ci/run`, which also checks the tools and prints `signoff/pending`. |

The project needs `signoff`, the sign-off command installed on the machine, together with ngspice
(with its vlnggen script), xschem, Verilator and a C++ compiler (the search runs inside ngspice
through Verilator's d_cosim shim), Icarus Verilog and the IHP SG13G2 PDK under `$PDK_ROOT`. The last line of `signoff run` is
its verdict, and only SIGNOFF PASS is signed off. While rows of the specification are open, the
run ends in SIGNOFF OPEN, and `signoff/pending` lists each open row with its reason.

`make sweep32 CORNER=tt` runs the 17-level sweep at all 32 codes, with the code held static as
FORCE holds it, on what shapes the curve: the core with the checker's ladder and tap switches idle
on C_S, the clock generator and the bias (about 6 CPU minutes a code; `FRETA_WORKERS` sets the
number of parallel ngspice runs, 4 by default). It writes `results/sweep32_tt.csv`.

## Layout of the project

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells, one per file, and the project's MOS symbols with junction areas |
| `spice/` | Hand-written levels above the leaves: `freta_core`, `freta_checker`, `freta_top` |
| `rtl/` | `freta_search.sv` and its vector wrapper for ngspice's d_cosim |
| `benches/` | ngspice decks, and the calibrate and 32-code sweep commands |
| `freta/` | Measurement code (edges, transfer curve, offset, power, TA fit) |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Datasheet, design review and design notes |
| `tests/` | Unit tests of the measurement code |
