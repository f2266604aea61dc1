* Freta top level: core, checker, clocks, bias and the search logic
.subckt freta_top VDD VSS CLK RST_N FORCE CF0 CF1 CF2 CF3 CF4 VINP VINN VREF IREF OUTP OUTN DONE C0 C1 C2 C3 C4

* CLOCKS AND BIAS
xclk VDD VSS CLK TRK DIS DISB REF freta_clkgen
xbias VDD VSS IREF VBN VBP VBNI VBPI freta_bias

* INPUT PATH SELECTED OUTSIDE CALIBRATION
xselin SELIN CAL VDD VSS sg13g2_inv_1

* CONVERTER AND CHECKER
xcore VDD VSS TRK SELIN T0 T1 T2 T3 DIS DISB REF VINP VINN FSP HSP HSN FSN VSP VSN VBN VBP C0 C1 C2 C3 C4
+ OUTP OUTN freta_core
xchk VDD VSS VREF CAL FSP HSP HSN FSN VBNI VBPI OUTP OUTN REF IRST ORIENT CMS UN0 UN1 UN2 CMPCLK AZ DEC
+ freta_checker

* SEARCH LOGIC
* The search is clocked on CLK's falling edge (LCLK), so that its registered outputs change while
* the converter discharges and are settled before the next track phase; the comparator is strobed
* at a falling edge and its decision read at the next rising edge, half a cycle later.
xlclk LCLK CLK VDD VSS sg13g2_inv_1
* Verilator runs the search inside ngspice. Its vectors are listed most significant bit first.
* The input bridges add no delay of their own (XSPICE's default is 1 ns, which put every output half
* a cycle late and made the search read DEC before the strobe had resolved). The output delay is a
* kit flip-flop's clock-to-output (sg13g2_dfrbp_1 into a buffer, from the kit's liberty: 0.30 ns
* slow, 0.20 ns typical, 0.13 ns fast).
.model freta_logic_in adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model freta_logic_out dac_bridge(out_low=0 out_high=1.2 t_rise=50p t_fall=50p)
.model freta_search d_cosim simulation="$ROOT/build/rtl/freta_search.so"
+ delay={vdd < 1.17 ? 300p : (vdd > 1.23 ? 130p : 200p)}
asample [DEC CF4 CF3 CF2 CF1 CF0 FORCE RST_N LCLK] [ddec dcf4 dcf3 dcf2 dcf1 dcf0 dforce drst dclk] freta_logic_in
asearch [ddec dcf4 dcf3 dcf2 dcf1 dcf0 dforce drst dclk]
+ [dcmp daz dirst dcms dor dun2 dun1 dun0 dt3 dt2 dt1 dt0 dcal ddone dc4 dc3 dc2 dc1 dc0] freta_search
adrive [dcmp daz dirst dcms dor dun2 dun1 dun0 dt3 dt2 dt1 dt0 dcal ddone dc4 dc3 dc2 dc1 dc0]
+ [lcmp laz lirst lcms lor lun2 lun1 lun0 lt3 lt2 lt1 lt0 lcal ldone lc4 lc3 lc2 lc1 lc0] freta_logic_out

* Kit buffers give every analog pin a real edge.
xbcmp CMPCLK lcmp VDD VSS sg13g2_buf_1
xbaz AZ laz VDD VSS sg13g2_buf_1
xbirst IRST lirst VDD VSS sg13g2_buf_1
xbcms CMS lcms VDD VSS sg13g2_buf_1
xbor ORIENT lor VDD VSS sg13g2_buf_1
xbun2 UN2 lun2 VDD VSS sg13g2_buf_1
xbun1 UN1 lun1 VDD VSS sg13g2_buf_1
xbun0 UN0 lun0 VDD VSS sg13g2_buf_1
xbt3 T3 lt3 VDD VSS sg13g2_buf_1
xbt2 T2 lt2 VDD VSS sg13g2_buf_1
xbt1 T1 lt1 VDD VSS sg13g2_buf_1
xbt0 T0 lt0 VDD VSS sg13g2_buf_1
xbcal CAL lcal VDD VSS sg13g2_buf_2
xbdone DONE ldone VDD VSS sg13g2_buf_1
xbc4 C4 lc4 VDD VSS sg13g2_buf_2
xbc3 C3 lc3 VDD VSS sg13g2_buf_2
xbc2 C2 lc2 VDD VSS sg13g2_buf_2
xbc1 C1 lc1 VDD VSS sg13g2_buf_2
xbc0 C0 lc0 VDD VSS sg13g2_buf_2

* WIRE ESTIMATES
cwtrk TRK VSS 8f
cwdis DIS VSS 6f
cwdisb DISB VSS 6f
cwref REF VSS 4f
cwoutp OUTP VSS 4f
cwoutn OUTN VSS 4f
cwvsp VSP VSS 3f
cwvsn VSN VSS 3f
.ends
