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

RESULTS_TABLE

## Using it

Two commands do all the set-up on a fresh machine with the PDK and the tools below.

| Command | What it does |
|---|---|
| `make convert` | Builds the netlists and the search logic, then runs the conversion bench at typical and prints the 17-level curve (t_00_ps to t_16_ps), its span, nonlinearity and smallest step. |
| `bash .ci/run` | Installs the Python packages, prints the open items, builds everything, runs the unit tests and then `signoff run signoff/freta.toml` (the README's test command is `make test`). |

The project needs `signoff`, the sign-off command installed on the machine, together with ngspice,
xschem, Icarus Verilog and the IHP SG13G2 PDK under `$PDK_ROOT`. The last line of `signoff run` is
its verdict, and only SIGNOFF PASS is signed off. While rows of the specification are open, the
run ends in SIGNOFF OPEN, and `signoff/pending` lists each open row with its reason.

`make sweep32 CORNER=tt` runs the 17-level sweep at all 32 codes with FORCE (about an hour of CPU
on four workers) and writes `results/sweep32_tt.csv`.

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
