* namra_macro: 16 x 16 two-port SRAM, instances and estimated wire loads

.include spice/namra_array.sp

.subckt namra_macro CLK WE WA0 WA1 WA2 WA3
+ WD0 WD1 WD2 WD3 WD4 WD5 WD6 WD7 WD8 WD9 WD10 WD11 WD12 WD13 WD14 WD15
+ RE RA0 RA1 RA2 RA3 TRIM0 TRIM1 TRIM2
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ VDD VSS

* clock input, latch clocks, input latches and read enable
XCLK CLK WE WA0 WA1 WA2 WA3 RE RA0 RA1 RA2 RA3 wpulse
+ clki ckwd we_q wa0_q wa0_qb wa1_q wa1_qb wa2_q wa2_qb wa3_q wa3_qb
+ ra0_q ra0_qb ra1_q ra1_qb ra2_q ra2_qb ra3_q ra3_qb ren resel VDD VSS namra_clock
Cclki clki VSS 20f
Cckwd ckwd VSS 20f
Cren ren VSS 20f
Cresel resel VSS 20f

* write pulse
XWP clki we_q TRIM0 TRIM1 TRIM2 wpulse VDD VSS namra_write_pulse
Cwpulse wpulse VSS 20f

* row decoders
XWDEC wa0_q wa0_qb wa1_q wa1_qb wa2_q wa2_qb wa3_q wa3_qb wpulse
+ wwl_d0 wwl_d1 wwl_d2 wwl_d3 wwl_d4 wwl_d5 wwl_d6 wwl_d7 wwl_d8 wwl_d9 wwl_d10 wwl_d11 wwl_d12 wwl_d13 wwl_d14 wwl_d15
+ VDD VSS namra_row_decoder
XRDEC ra0_q ra0_qb ra1_q ra1_qb ra2_q ra2_qb ra3_q ra3_qb ren
+ rwl_d0 rwl_d1 rwl_d2 rwl_d3 rwl_d4 rwl_d5 rwl_d6 rwl_d7 rwl_d8 rwl_d9 rwl_d10 rwl_d11 rwl_d12 rwl_d13 rwl_d14 rwl_d15
+ VDD VSS namra_row_decoder

* word-line wires, 50 um of metal 1 as two segments
Rwwla0 wwl_d0 wwl_m0 25
Cwwla0 wwl_m0 VSS 5f
Rwwlb0 wwl_m0 wwl0 25
Cwwlb0 wwl0 VSS 5f
Rwwla1 wwl_d1 wwl_m1 25
Cwwla1 wwl_m1 VSS 5f
Rwwlb1 wwl_m1 wwl1 25
Cwwlb1 wwl1 VSS 5f
Rwwla2 wwl_d2 wwl_m2 25
Cwwla2 wwl_m2 VSS 5f
Rwwlb2 wwl_m2 wwl2 25
Cwwlb2 wwl2 VSS 5f
Rwwla3 wwl_d3 wwl_m3 25
Cwwla3 wwl_m3 VSS 5f
Rwwlb3 wwl_m3 wwl3 25
Cwwlb3 wwl3 VSS 5f
Rwwla4 wwl_d4 wwl_m4 25
Cwwla4 wwl_m4 VSS 5f
Rwwlb4 wwl_m4 wwl4 25
Cwwlb4 wwl4 VSS 5f
Rwwla5 wwl_d5 wwl_m5 25
Cwwla5 wwl_m5 VSS 5f
Rwwlb5 wwl_m5 wwl5 25
Cwwlb5 wwl5 VSS 5f
Rwwla6 wwl_d6 wwl_m6 25
Cwwla6 wwl_m6 VSS 5f
Rwwlb6 wwl_m6 wwl6 25
Cwwlb6 wwl6 VSS 5f
Rwwla7 wwl_d7 wwl_m7 25
Cwwla7 wwl_m7 VSS 5f
Rwwlb7 wwl_m7 wwl7 25
Cwwlb7 wwl7 VSS 5f
Rwwla8 wwl_d8 wwl_m8 25
Cwwla8 wwl_m8 VSS 5f
Rwwlb8 wwl_m8 wwl8 25
Cwwlb8 wwl8 VSS 5f
Rwwla9 wwl_d9 wwl_m9 25
Cwwla9 wwl_m9 VSS 5f
Rwwlb9 wwl_m9 wwl9 25
Cwwlb9 wwl9 VSS 5f
Rwwla10 wwl_d10 wwl_m10 25
Cwwla10 wwl_m10 VSS 5f
Rwwlb10 wwl_m10 wwl10 25
Cwwlb10 wwl10 VSS 5f
Rwwla11 wwl_d11 wwl_m11 25
Cwwla11 wwl_m11 VSS 5f
Rwwlb11 wwl_m11 wwl11 25
Cwwlb11 wwl11 VSS 5f
Rwwla12 wwl_d12 wwl_m12 25
Cwwla12 wwl_m12 VSS 5f
Rwwlb12 wwl_m12 wwl12 25
Cwwlb12 wwl12 VSS 5f
Rwwla13 wwl_d13 wwl_m13 25
Cwwla13 wwl_m13 VSS 5f
Rwwlb13 wwl_m13 wwl13 25
Cwwlb13 wwl13 VSS 5f
Rwwla14 wwl_d14 wwl_m14 25
Cwwla14 wwl_m14 VSS 5f
Rwwlb14 wwl_m14 wwl14 25
Cwwlb14 wwl14 VSS 5f
Rwwla15 wwl_d15 wwl_m15 25
Cwwla15 wwl_m15 VSS 5f
Rwwlb15 wwl_m15 wwl15 25
Cwwlb15 wwl15 VSS 5f
Rrwla0 rwl_d0 rwl_m0 25
Crwla0 rwl_m0 VSS 5f
Rrwlb0 rwl_m0 rwl0 25
Crwlb0 rwl0 VSS 5f
Rrwla1 rwl_d1 rwl_m1 25
Crwla1 rwl_m1 VSS 5f
Rrwlb1 rwl_m1 rwl1 25
Crwlb1 rwl1 VSS 5f
Rrwla2 rwl_d2 rwl_m2 25
Crwla2 rwl_m2 VSS 5f
Rrwlb2 rwl_m2 rwl2 25
Crwlb2 rwl2 VSS 5f
Rrwla3 rwl_d3 rwl_m3 25
Crwla3 rwl_m3 VSS 5f
Rrwlb3 rwl_m3 rwl3 25
Crwlb3 rwl3 VSS 5f
Rrwla4 rwl_d4 rwl_m4 25
Crwla4 rwl_m4 VSS 5f
Rrwlb4 rwl_m4 rwl4 25
Crwlb4 rwl4 VSS 5f
Rrwla5 rwl_d5 rwl_m5 25
Crwla5 rwl_m5 VSS 5f
Rrwlb5 rwl_m5 rwl5 25
Crwlb5 rwl5 VSS 5f
Rrwla6 rwl_d6 rwl_m6 25
Crwla6 rwl_m6 VSS 5f
Rrwlb6 rwl_m6 rwl6 25
Crwlb6 rwl6 VSS 5f
Rrwla7 rwl_d7 rwl_m7 25
Crwla7 rwl_m7 VSS 5f
Rrwlb7 rwl_m7 rwl7 25
Crwlb7 rwl7 VSS 5f
Rrwla8 rwl_d8 rwl_m8 25
Crwla8 rwl_m8 VSS 5f
Rrwlb8 rwl_m8 rwl8 25
Crwlb8 rwl8 VSS 5f
Rrwla9 rwl_d9 rwl_m9 25
Crwla9 rwl_m9 VSS 5f
Rrwlb9 rwl_m9 rwl9 25
Crwlb9 rwl9 VSS 5f
Rrwla10 rwl_d10 rwl_m10 25
Crwla10 rwl_m10 VSS 5f
Rrwlb10 rwl_m10 rwl10 25
Crwlb10 rwl10 VSS 5f
Rrwla11 rwl_d11 rwl_m11 25
Crwla11 rwl_m11 VSS 5f
Rrwlb11 rwl_m11 rwl11 25
Crwlb11 rwl11 VSS 5f
Rrwla12 rwl_d12 rwl_m12 25
Crwla12 rwl_m12 VSS 5f
Rrwlb12 rwl_m12 rwl12 25
Crwlb12 rwl12 VSS 5f
Rrwla13 rwl_d13 rwl_m13 25
Crwla13 rwl_m13 VSS 5f
Rrwlb13 rwl_m13 rwl13 25
Crwlb13 rwl13 VSS 5f
Rrwla14 rwl_d14 rwl_m14 25
Crwla14 rwl_m14 VSS 5f
Rrwlb14 rwl_m14 rwl14 25
Crwlb14 rwl14 VSS 5f
Rrwla15 rwl_d15 rwl_m15 25
Crwla15 rwl_m15 VSS 5f
Rrwlb15 rwl_m15 rwl15 25
Crwlb15 rwl15 VSS 5f

* array
XARR wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ VDD VSS namra_array

* write drivers and bit-line wires
XWD0 WD0 ckwd wbl0 VDD VSS namra_write_driver
Cwbl0 wbl0 VSS 15f
XWD1 WD1 ckwd wbl1 VDD VSS namra_write_driver
Cwbl1 wbl1 VSS 15f
XWD2 WD2 ckwd wbl2 VDD VSS namra_write_driver
Cwbl2 wbl2 VSS 15f
XWD3 WD3 ckwd wbl3 VDD VSS namra_write_driver
Cwbl3 wbl3 VSS 15f
XWD4 WD4 ckwd wbl4 VDD VSS namra_write_driver
Cwbl4 wbl4 VSS 15f
XWD5 WD5 ckwd wbl5 VDD VSS namra_write_driver
Cwbl5 wbl5 VSS 15f
XWD6 WD6 ckwd wbl6 VDD VSS namra_write_driver
Cwbl6 wbl6 VSS 15f
XWD7 WD7 ckwd wbl7 VDD VSS namra_write_driver
Cwbl7 wbl7 VSS 15f
XWD8 WD8 ckwd wbl8 VDD VSS namra_write_driver
Cwbl8 wbl8 VSS 15f
XWD9 WD9 ckwd wbl9 VDD VSS namra_write_driver
Cwbl9 wbl9 VSS 15f
XWD10 WD10 ckwd wbl10 VDD VSS namra_write_driver
Cwbl10 wbl10 VSS 15f
XWD11 WD11 ckwd wbl11 VDD VSS namra_write_driver
Cwbl11 wbl11 VSS 15f
XWD12 WD12 ckwd wbl12 VDD VSS namra_write_driver
Cwbl12 wbl12 VSS 15f
XWD13 WD13 ckwd wbl13 VDD VSS namra_write_driver
Cwbl13 wbl13 VSS 15f
XWD14 WD14 ckwd wbl14 VDD VSS namra_write_driver
Cwbl14 wbl14 VSS 15f
XWD15 WD15 ckwd wbl15 VDD VSS namra_write_driver
Cwbl15 wbl15 VSS 15f

* read columns and bit-line wires
XRC0 rbl0 clki resel Q0 VDD VSS namra_read_column
Crbl0 rbl0 VSS 10f
XRC1 rbl1 clki resel Q1 VDD VSS namra_read_column
Crbl1 rbl1 VSS 10f
XRC2 rbl2 clki resel Q2 VDD VSS namra_read_column
Crbl2 rbl2 VSS 10f
XRC3 rbl3 clki resel Q3 VDD VSS namra_read_column
Crbl3 rbl3 VSS 10f
XRC4 rbl4 clki resel Q4 VDD VSS namra_read_column
Crbl4 rbl4 VSS 10f
XRC5 rbl5 clki resel Q5 VDD VSS namra_read_column
Crbl5 rbl5 VSS 10f
XRC6 rbl6 clki resel Q6 VDD VSS namra_read_column
Crbl6 rbl6 VSS 10f
XRC7 rbl7 clki resel Q7 VDD VSS namra_read_column
Crbl7 rbl7 VSS 10f
XRC8 rbl8 clki resel Q8 VDD VSS namra_read_column
Crbl8 rbl8 VSS 10f
XRC9 rbl9 clki resel Q9 VDD VSS namra_read_column
Crbl9 rbl9 VSS 10f
XRC10 rbl10 clki resel Q10 VDD VSS namra_read_column
Crbl10 rbl10 VSS 10f
XRC11 rbl11 clki resel Q11 VDD VSS namra_read_column
Crbl11 rbl11 VSS 10f
XRC12 rbl12 clki resel Q12 VDD VSS namra_read_column
Crbl12 rbl12 VSS 10f
XRC13 rbl13 clki resel Q13 VDD VSS namra_read_column
Crbl13 rbl13 VSS 10f
XRC14 rbl14 clki resel Q14 VDD VSS namra_read_column
Crbl14 rbl14 VSS 10f
XRC15 rbl15 clki resel Q15 VDD VSS namra_read_column
Crbl15 rbl15 VSS 10f

.ends namra_macro
