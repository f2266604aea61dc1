* Freta converter core: switch paths, discharge converters, delay lines and time amplifier
.subckt freta_core VDD VSS TRK SELIN SEL0 SEL1 SEL2 SEL3 DIS DISB REF VINP VINN FSP HSP HSN FSN VSP VSN
+ VBN VBP C0 C1 C2 C3 C4 OUTP OUTN

* PATH SELECTS
* Every path onto C_S is the same freta_boot, opened by the same gate from the same TRKB, so the
* input and the ladder's taps share one switch device, select and turn-off. SEL0 is +FS, SEL1 +HS,
* SEL2 -FS and SEL3 -HS; the N half takes the opposite taps.
xtrkb TRKB TRK VDD VSS sg13g2_inv_2
xselbin SELBIN SELIN VDD VSS sg13g2_inv_1
xselb0 SELB0 SEL0 VDD VSS sg13g2_inv_1
xselb1 SELB1 SEL1 VDD VSS sg13g2_inv_1
xselb2 SELB2 SEL2 VDD VSS sg13g2_inv_1
xselb3 SELB3 SEL3 VDD VSS sg13g2_inv_1
xtrkin TRKIN TRKB SELBIN VDD VSS sg13g2_nor2_1
xtrk0 TRK0 TRKB SELB0 VDD VSS sg13g2_nor2_1
xtrk1 TRK1 TRKB SELB1 VDD VSS sg13g2_nor2_1
xtrk2 TRK2 TRKB SELB2 VDD VSS sg13g2_nor2_1
xtrk3 TRK3 TRKB SELB3 VDD VSS sg13g2_nor2_1

* SWITCH PATHS
xbootp VDD VSS TRKIN VINP VSP freta_boot
xtapp0 VDD VSS TRK0 FSP VSP freta_boot
xtapp1 VDD VSS TRK1 HSP VSP freta_boot
xtapp2 VDD VSS TRK2 FSN VSP freta_boot
xtapp3 VDD VSS TRK3 HSN VSP freta_boot
xbootn VDD VSS TRKIN VINN VSN freta_boot
xtapn0 VDD VSS TRK0 FSN VSN freta_boot
xtapn1 VDD VSS TRK1 HSN VSN freta_boot
xtapn2 VDD VSS TRK2 FSP VSN freta_boot
xtapn3 VDD VSS TRK3 HSP VSN freta_boot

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
cwtrk TRK VSS 4f      $ wire estimate, 20 um to the path selects
cwtrkin TRKIN VSS 8f  $ wire estimate, 40 um to both halves' paths
cwtrk0 TRK0 VSS 8f    $ wire estimate
cwtrk1 TRK1 VSS 8f    $ wire estimate
cwtrk2 TRK2 VSS 8f    $ wire estimate
cwtrk3 TRK3 VSS 8f    $ wire estimate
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
