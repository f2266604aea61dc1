* Calibration checker: reference ladder, integrator, comparator
.subckt freta_checker VDD VSS VREF EN FSP HSP HSN FSN VBNI VBPI OUTP OUTN REF
+ IRST ORIENT CMS UN0 UN1 UN2 CMPCLK AZ DEC

* REFERENCE LADDER
xladder VDD VSS VREF EN FSP HSP CM HSN FSN freta_ladder

* INTEGRATOR AND COMPARATOR
* PB goes to INP, so DEC is 1 when PB ends above PA, which a compressive converter gives.
xinteg VDD VSS EN VBNI VBPI OUTP OUTN REF IRST ORIENT CMS UN0 UN1 UN2 PA PB freta_integ
xcomp VDD VSS EN PB PA CMPCLK AZ DEC freta_strongarm

* WIRE ESTIMATES
* Taps run from the ladder to both halves' switch blocks in the core, about 150 um each.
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
