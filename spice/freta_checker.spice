* Calibration checker: reference ladder, tap switches of both halves, integrator, comparator
.subckt freta_checker VDD VSS VREF EN TRK SEL0 SEL1 SEL2 SEL3 VSP VSN VBNI VBPI OUTP OUTN REF
+ IRST ORIENT CMS UN0 UN1 UN2 CMPCLK AZ DEC

* REFERENCE LADDER
xladder VDD VSS VREF EN FSP HSP CM HSN FSN freta_ladder

* TAP SWITCHES, SEL0 +FS, SEL1 +HS, SEL2 -FS, SEL3 -HS
xtapp VDD VSS TRK SEL0 SEL1 SEL2 SEL3 FSP HSP FSN HSN VSP freta_tapswitch
xtapn VDD VSS TRK SEL0 SEL1 SEL2 SEL3 FSN HSN FSP HSP VSN freta_tapswitch

* INTEGRATOR AND COMPARATOR
* PB goes to INP, so DEC is 1 when PB ends above PA, which a compressive converter gives.
xinteg VDD VSS EN VBNI VBPI OUTP OUTN REF IRST ORIENT CMS UN0 UN1 UN2 PA PB freta_integ
xcomp VDD VSS EN PB PA CMPCLK AZ DEC freta_strongarm

* WIRE ESTIMATES
* Taps run from the ladder to both halves' switch blocks, about 150 um each.
cwire_fsp FSP VSS 15f
cwire_hsp HSP VSS 15f
cwire_hsn HSN VSS 15f
cwire_fsn FSN VSS 15f
cwire_cm CM VSS 10f
cwire_pa PA VSS 4f
cwire_pb PB VSS 4f
cwire_outp OUTP VSS 8f
cwire_outn OUTN VSS 8f
cwire_ref REF VSS 8f
.ends freta_checker
