* namra_macro: 16 x 16 two-port SRAM, instances and estimated periphery wire loads
* namra_array comes from its drawn layout, with its word and bit lines extracted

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
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ VDD VSS namra_row_decoder
XRDEC ra0_q ra0_qb ra1_q ra1_qb ra2_q ra2_qb ra3_q ra3_qb ren
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ VDD VSS namra_row_decoder wpo=4 wno=2 wpm=1.68 wnm=0.84 wpi=0.84 wni=0.42

* array
XARR wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ VDD VSS namra_array

* write drivers
XWD0 WD0 ckwd wbl0 VDD VSS namra_write_driver
XWD1 WD1 ckwd wbl1 VDD VSS namra_write_driver
XWD2 WD2 ckwd wbl2 VDD VSS namra_write_driver
XWD3 WD3 ckwd wbl3 VDD VSS namra_write_driver
XWD4 WD4 ckwd wbl4 VDD VSS namra_write_driver
XWD5 WD5 ckwd wbl5 VDD VSS namra_write_driver
XWD6 WD6 ckwd wbl6 VDD VSS namra_write_driver
XWD7 WD7 ckwd wbl7 VDD VSS namra_write_driver
XWD8 WD8 ckwd wbl8 VDD VSS namra_write_driver
XWD9 WD9 ckwd wbl9 VDD VSS namra_write_driver
XWD10 WD10 ckwd wbl10 VDD VSS namra_write_driver
XWD11 WD11 ckwd wbl11 VDD VSS namra_write_driver
XWD12 WD12 ckwd wbl12 VDD VSS namra_write_driver
XWD13 WD13 ckwd wbl13 VDD VSS namra_write_driver
XWD14 WD14 ckwd wbl14 VDD VSS namra_write_driver
XWD15 WD15 ckwd wbl15 VDD VSS namra_write_driver

* read columns
XRC0 rbl0 clki resel Q0 VDD VSS namra_read_column
XRC1 rbl1 clki resel Q1 VDD VSS namra_read_column
XRC2 rbl2 clki resel Q2 VDD VSS namra_read_column
XRC3 rbl3 clki resel Q3 VDD VSS namra_read_column
XRC4 rbl4 clki resel Q4 VDD VSS namra_read_column
XRC5 rbl5 clki resel Q5 VDD VSS namra_read_column
XRC6 rbl6 clki resel Q6 VDD VSS namra_read_column
XRC7 rbl7 clki resel Q7 VDD VSS namra_read_column
XRC8 rbl8 clki resel Q8 VDD VSS namra_read_column
XRC9 rbl9 clki resel Q9 VDD VSS namra_read_column
XRC10 rbl10 clki resel Q10 VDD VSS namra_read_column
XRC11 rbl11 clki resel Q11 VDD VSS namra_read_column
XRC12 rbl12 clki resel Q12 VDD VSS namra_read_column
XRC13 rbl13 clki resel Q13 VDD VSS namra_read_column
XRC14 rbl14 clki resel Q14 VDD VSS namra_read_column
XRC15 rbl15 clki resel Q15 VDD VSS namra_read_column

.ends namra_macro
