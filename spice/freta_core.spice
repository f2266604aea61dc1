* Freta converter core: samplers, discharge converters, delay lines and time amplifier
.subckt freta_core VDD VSS TRK DIS DISB REF VINP VINN VSP VSN VBN VBP C0 C1 C2 C3 C4 OUTP OUTN

* SAMPLERS
xbootp VDD VSS TRK VINP VSP freta_boot
xbootn VDD VSS TRK VINN VSN freta_boot

* CONVERTERS
* Each trip is held until REF, which follows the latest output edge, because at ss_cold the outputs
* come after DIS has fallen.
xdisp VDD VSS DIS DISB VSP TRIPP REF freta_discharge
xdisn VDD VSS DIS DISB VSN TRIPN REF freta_discharge

* DELAY LINES
* Line 1 delays edge P toward latch B, line 2 delays edge N toward latch A.
* The direct edges pass an unstarved copy of the line inside freta_ta, so the
* stages' own delay cancels and T_off is set by the starving alone.
xdelp VDD VSS VBN VBP TRIPP DELP C0 C1 C2 C3 C4 freta_delay
xdeln VDD VSS VBN VBP TRIPN DELN C0 C1 C2 C3 C4 freta_delay

* TIME AMPLIFIER
xta VDD VSS TRIPP TRIPN DELP DELN OUTP OUTN freta_ta

* WIRE ESTIMATES
* Schematic estimates at 0.2 fF/um, removed once the core is extracted.
cwvsp VSP VSS 2f      $ wire estimate, 10 um switch to C_S
cwvsn VSN VSS 2f      $ wire estimate, 10 um
cwtripp TRIPP VSS 6f  $ wire estimate, 30 um to line 1 and the TA
cwtripn TRIPN VSS 6f  $ wire estimate, 30 um
cwdelp DELP VSS 4f    $ wire estimate, 20 um
cwdeln DELN VSS 4f    $ wire estimate, 20 um
cwdis DIS VSS 8f      $ wire estimate, 40 um to both converters
cwdisb DISB VSS 8f    $ wire estimate, 40 um
cwref REF VSS 8f      $ wire estimate, 40 um to both converters
cwtrk TRK VSS 8f      $ wire estimate, 40 um to both samplers
cwvbn VBN VSS 6f      $ wire estimate, 30 um from the bias block
cwvbp VBP VSS 6f      $ wire estimate, 30 um
cwc0 C0 VSS 8f        $ wire estimate, 40 um to both lines
cwc1 C1 VSS 8f        $ wire estimate
cwc2 C2 VSS 8f        $ wire estimate
cwc3 C3 VSS 8f        $ wire estimate
cwc4 C4 VSS 8f        $ wire estimate
cwoutp OUTP VSS 4f    $ wire estimate, 20 um to the core edge
cwoutn OUTN VSS 4f    $ wire estimate

.ends freta_core
