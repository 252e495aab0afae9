* row_decoder: read and write row decoders behind the input latches, with word-line loads

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

Vdd vdd 0 {vdd}

* clock, 20 ns, 50% duty, through 300 ohm
Vclk clk_source 0 pwl(0 0
+ 5n 0 5.1n {vdd} 15n {vdd} 15.1n 0
+ 25n 0 25.1n {vdd} 35n {vdd} 35.1n 0
+ 45n 0 45.1n {vdd} 55n {vdd} 55.1n 0
+ 65n 0 65.1n {vdd} 75n {vdd} 75.1n 0
+ 85n 0 85.1n {vdd} 95n {vdd} 95.1n 0
+ 105n 0 105.1n {vdd} 115n {vdd} 115.1n 0
+ 125n 0 125.1n {vdd} 135n {vdd} 135.1n 0
+ )
Rclk clk_source clk 300

* latch clock, CLK delayed by two inverters
XCK1 clk ck_b vdd 0 namra_inv
XCK2 ck_b ck vdd 0 namra_inv wn=0.84 wp=1.68

* address and RE pins through kit buffers, changing 1 ns after each rising edge
Va0 a0_source 0 pwl(0 {vdd} 6n {vdd} 6.1n 0 26n 0 26.1n {vdd} 46n {vdd} 46.1n 0 66n 0 66.1n {vdd} 86n {vdd} 86.1n 0)
XBA0 a0_source 0 0 vdd vdd a0_pin sky130_fd_sc_hd__buf_2
Va1 a1_source 0 pwl(0 0 6n 0 6.1n {vdd} 46n {vdd} 46.1n 0 86n 0 86.1n {vdd})
XBA1 a1_source 0 0 vdd vdd a1_pin sky130_fd_sc_hd__buf_2
Va2 a2_source 0 pwl(0 {vdd} 6n {vdd} 6.1n 0 26n 0 26.1n {vdd} 46n {vdd} 46.1n 0 66n 0 66.1n {vdd} 86n {vdd} 86.1n 0)
XBA2 a2_source 0 0 vdd vdd a2_pin sky130_fd_sc_hd__buf_2
Va3 a3_source 0 pwl(0 0 6n 0 6.1n {vdd} 46n {vdd} 46.1n 0 86n 0 86.1n {vdd})
XBA3 a3_source 0 0 vdd vdd a3_pin sky130_fd_sc_hd__buf_2
Vre re_source 0 pwl(0 {vdd} 86n {vdd} 86.1n 0)
XBRE re_source 0 0 vdd vdd re_pin sky130_fd_sc_hd__buf_2

* input latches
XLA0 a0_pin ck a0 a0b vdd 0 namra_latch
XLA1 a1_pin ck a1 a1b vdd 0 namra_latch
XLA2 a2_pin ck a2 a2b vdd 0 namra_latch
XLA3 a3_pin ck a3 a3b vdd 0 namra_latch
XLRE re_pin ck re re_b vdd 0 namra_latch

* enables, CLK AND latched RE, each driving 16 NAND3 inputs and 10 fF of wire
* the write decoder takes the same 10 ns enable in place of the write pulse
XENRN clk re en_read_b vdd 0 namra_nand2 wn=1.26 wp=1.26
XENR en_read_b en_read vdd 0 namra_inv wn=4 wp=8
Cen_read en_read 0 10f
XENWN clk re en_write_b vdd 0 namra_nand2 wn=1.26 wp=1.26
XENW en_write_b en_write vdd 0 namra_inv wn=4 wp=8
Cen_write en_write 0 10f

* decoders
XRD a0 a0b a1 a1b a2 a2b a3 a3b en_read
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 vdd 0 namra_row_decoder
+ wpo=4 wno=2 wpm=1.68 wnm=0.84 wpi=0.84 wni=0.42
XWD a0 a0b a1 a1b a2 a2b a3 a3b en_write
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 vdd 0 namra_row_decoder

* word-line wires, two 25 ohm segments with 5 fF at each node
Rrwl0a rwl0 rwl0_mid 25
Rrwl0b rwl0_mid rwl0_far 25
Crwl0m rwl0_mid 0 5f
Crwl0f rwl0_far 0 5f
Rrwl1a rwl1 rwl1_mid 25
Rrwl1b rwl1_mid rwl1_far 25
Crwl1m rwl1_mid 0 5f
Crwl1f rwl1_far 0 5f
Rrwl2a rwl2 rwl2_mid 25
Rrwl2b rwl2_mid rwl2_far 25
Crwl2m rwl2_mid 0 5f
Crwl2f rwl2_far 0 5f
Rrwl3a rwl3 rwl3_mid 25
Rrwl3b rwl3_mid rwl3_far 25
Crwl3m rwl3_mid 0 5f
Crwl3f rwl3_far 0 5f
Rrwl4a rwl4 rwl4_mid 25
Rrwl4b rwl4_mid rwl4_far 25
Crwl4m rwl4_mid 0 5f
Crwl4f rwl4_far 0 5f
Rrwl5a rwl5 rwl5_mid 25
Rrwl5b rwl5_mid rwl5_far 25
Crwl5m rwl5_mid 0 5f
Crwl5f rwl5_far 0 5f
Rrwl6a rwl6 rwl6_mid 25
Rrwl6b rwl6_mid rwl6_far 25
Crwl6m rwl6_mid 0 5f
Crwl6f rwl6_far 0 5f
Rrwl7a rwl7 rwl7_mid 25
Rrwl7b rwl7_mid rwl7_far 25
Crwl7m rwl7_mid 0 5f
Crwl7f rwl7_far 0 5f
Rrwl8a rwl8 rwl8_mid 25
Rrwl8b rwl8_mid rwl8_far 25
Crwl8m rwl8_mid 0 5f
Crwl8f rwl8_far 0 5f
Rrwl9a rwl9 rwl9_mid 25
Rrwl9b rwl9_mid rwl9_far 25
Crwl9m rwl9_mid 0 5f
Crwl9f rwl9_far 0 5f
Rrwl10a rwl10 rwl10_mid 25
Rrwl10b rwl10_mid rwl10_far 25
Crwl10m rwl10_mid 0 5f
Crwl10f rwl10_far 0 5f
Rrwl11a rwl11 rwl11_mid 25
Rrwl11b rwl11_mid rwl11_far 25
Crwl11m rwl11_mid 0 5f
Crwl11f rwl11_far 0 5f
Rrwl12a rwl12 rwl12_mid 25
Rrwl12b rwl12_mid rwl12_far 25
Crwl12m rwl12_mid 0 5f
Crwl12f rwl12_far 0 5f
Rrwl13a rwl13 rwl13_mid 25
Rrwl13b rwl13_mid rwl13_far 25
Crwl13m rwl13_mid 0 5f
Crwl13f rwl13_far 0 5f
Rrwl14a rwl14 rwl14_mid 25
Rrwl14b rwl14_mid rwl14_far 25
Crwl14m rwl14_mid 0 5f
Crwl14f rwl14_far 0 5f
Rrwl15a rwl15 rwl15_mid 25
Rrwl15b rwl15_mid rwl15_far 25
Crwl15m rwl15_mid 0 5f
Crwl15f rwl15_far 0 5f
Rwwl0a wwl0 wwl0_mid 25
Rwwl0b wwl0_mid wwl0_far 25
Cwwl0m wwl0_mid 0 5f
Cwwl0f wwl0_far 0 5f
Rwwl1a wwl1 wwl1_mid 25
Rwwl1b wwl1_mid wwl1_far 25
Cwwl1m wwl1_mid 0 5f
Cwwl1f wwl1_far 0 5f
Rwwl2a wwl2 wwl2_mid 25
Rwwl2b wwl2_mid wwl2_far 25
Cwwl2m wwl2_mid 0 5f
Cwwl2f wwl2_far 0 5f
Rwwl3a wwl3 wwl3_mid 25
Rwwl3b wwl3_mid wwl3_far 25
Cwwl3m wwl3_mid 0 5f
Cwwl3f wwl3_far 0 5f
Rwwl4a wwl4 wwl4_mid 25
Rwwl4b wwl4_mid wwl4_far 25
Cwwl4m wwl4_mid 0 5f
Cwwl4f wwl4_far 0 5f
Rwwl5a wwl5 wwl5_mid 25
Rwwl5b wwl5_mid wwl5_far 25
Cwwl5m wwl5_mid 0 5f
Cwwl5f wwl5_far 0 5f
Rwwl6a wwl6 wwl6_mid 25
Rwwl6b wwl6_mid wwl6_far 25
Cwwl6m wwl6_mid 0 5f
Cwwl6f wwl6_far 0 5f
Rwwl7a wwl7 wwl7_mid 25
Rwwl7b wwl7_mid wwl7_far 25
Cwwl7m wwl7_mid 0 5f
Cwwl7f wwl7_far 0 5f
Rwwl8a wwl8 wwl8_mid 25
Rwwl8b wwl8_mid wwl8_far 25
Cwwl8m wwl8_mid 0 5f
Cwwl8f wwl8_far 0 5f
Rwwl9a wwl9 wwl9_mid 25
Rwwl9b wwl9_mid wwl9_far 25
Cwwl9m wwl9_mid 0 5f
Cwwl9f wwl9_far 0 5f
Rwwl10a wwl10 wwl10_mid 25
Rwwl10b wwl10_mid wwl10_far 25
Cwwl10m wwl10_mid 0 5f
Cwwl10f wwl10_far 0 5f
Rwwl11a wwl11 wwl11_mid 25
Rwwl11b wwl11_mid wwl11_far 25
Cwwl11m wwl11_mid 0 5f
Cwwl11f wwl11_far 0 5f
Rwwl12a wwl12 wwl12_mid 25
Rwwl12b wwl12_mid wwl12_far 25
Cwwl12m wwl12_mid 0 5f
Cwwl12f wwl12_far 0 5f
Rwwl13a wwl13 wwl13_mid 25
Rwwl13b wwl13_mid wwl13_far 25
Cwwl13m wwl13_mid 0 5f
Cwwl13f wwl13_far 0 5f
Rwwl14a wwl14 wwl14_mid 25
Rwwl14b wwl14_mid wwl14_far 25
Cwwl14m wwl14_mid 0 5f
Cwwl14f wwl14_far 0 5f
Rwwl15a wwl15 wwl15_mid 25
Rwwl15b wwl15_mid wwl15_far 25
Cwwl15m wwl15_mid 0 5f
Cwwl15f wwl15_far 0 5f

* rows without cells: 16 MN1 gates and MN3 sources on WWL (340 fF), 16 MN2 gates on RWL (12 fF)
Cwwl0cm wwl0_mid 0 170f
Cwwl0cf wwl0_far 0 170f
Crwl0cm rwl0_mid 0 6f
Crwl0cf rwl0_far 0 6f
Cwwl1cm wwl1_mid 0 170f
Cwwl1cf wwl1_far 0 170f
Crwl1cm rwl1_mid 0 6f
Crwl1cf rwl1_far 0 6f
Cwwl2cm wwl2_mid 0 170f
Cwwl2cf wwl2_far 0 170f
Crwl2cm rwl2_mid 0 6f
Crwl2cf rwl2_far 0 6f
Cwwl3cm wwl3_mid 0 170f
Cwwl3cf wwl3_far 0 170f
Crwl3cm rwl3_mid 0 6f
Crwl3cf rwl3_far 0 6f
Cwwl4cm wwl4_mid 0 170f
Cwwl4cf wwl4_far 0 170f
Crwl4cm rwl4_mid 0 6f
Crwl4cf rwl4_far 0 6f
Cwwl6cm wwl6_mid 0 170f
Cwwl6cf wwl6_far 0 170f
Crwl6cm rwl6_mid 0 6f
Crwl6cf rwl6_far 0 6f
Cwwl7cm wwl7_mid 0 170f
Cwwl7cf wwl7_far 0 170f
Crwl7cm rwl7_mid 0 6f
Crwl7cf rwl7_far 0 6f
Cwwl8cm wwl8_mid 0 170f
Cwwl8cf wwl8_far 0 170f
Crwl8cm rwl8_mid 0 6f
Crwl8cf rwl8_far 0 6f
Cwwl9cm wwl9_mid 0 170f
Cwwl9cf wwl9_far 0 170f
Crwl9cm rwl9_mid 0 6f
Crwl9cf rwl9_far 0 6f
Cwwl11cm wwl11_mid 0 170f
Cwwl11cf wwl11_far 0 170f
Crwl11cm rwl11_mid 0 6f
Crwl11cf rwl11_far 0 6f
Cwwl12cm wwl12_mid 0 170f
Cwwl12cf wwl12_far 0 170f
Crwl12cm rwl12_mid 0 6f
Crwl12cf rwl12_far 0 6f
Cwwl13cm wwl13_mid 0 170f
Cwwl13cf wwl13_far 0 170f
Crwl13cm rwl13_mid 0 6f
Crwl13cf rwl13_far 0 6f
Cwwl14cm wwl14_mid 0 170f
Cwwl14cf wwl14_far 0 170f
Crwl14cm rwl14_mid 0 6f
Crwl14cf rwl14_far 0 6f
Cwwl15cm wwl15_mid 0 170f
Cwwl15cf wwl15_far 0 170f
Crwl15cm rwl15_mid 0 6f
Crwl15cf rwl15_far 0 6f

* rows 5 and 10 carry real cells, columns 0 to 7 at the far end and 8 to 15 at the middle
* write rows: every WBL has its own 300 ohm driver, row 5 gets 0x5555 and row 10 gets 0x0001
Vwbl5_0 wbl5_0_source 0 {vdd}
Rwbl5_0 wbl5_0_source wbl5_0 300
XW5C0 wwl5_far 0 wbl5_0 vdd vdd 0 namra_bitcell
Vwbl5_1 wbl5_1_source 0 0
Rwbl5_1 wbl5_1_source wbl5_1 300
XW5C1 wwl5_far 0 wbl5_1 vdd vdd 0 namra_bitcell
Vwbl5_2 wbl5_2_source 0 {vdd}
Rwbl5_2 wbl5_2_source wbl5_2 300
XW5C2 wwl5_far 0 wbl5_2 vdd vdd 0 namra_bitcell
Vwbl5_3 wbl5_3_source 0 0
Rwbl5_3 wbl5_3_source wbl5_3 300
XW5C3 wwl5_far 0 wbl5_3 vdd vdd 0 namra_bitcell
Vwbl5_4 wbl5_4_source 0 {vdd}
Rwbl5_4 wbl5_4_source wbl5_4 300
XW5C4 wwl5_far 0 wbl5_4 vdd vdd 0 namra_bitcell
Vwbl5_5 wbl5_5_source 0 0
Rwbl5_5 wbl5_5_source wbl5_5 300
XW5C5 wwl5_far 0 wbl5_5 vdd vdd 0 namra_bitcell
Vwbl5_6 wbl5_6_source 0 {vdd}
Rwbl5_6 wbl5_6_source wbl5_6 300
XW5C6 wwl5_far 0 wbl5_6 vdd vdd 0 namra_bitcell
Vwbl5_7 wbl5_7_source 0 0
Rwbl5_7 wbl5_7_source wbl5_7 300
XW5C7 wwl5_far 0 wbl5_7 vdd vdd 0 namra_bitcell
Vwbl5_8 wbl5_8_source 0 {vdd}
Rwbl5_8 wbl5_8_source wbl5_8 300
XW5C8 wwl5_mid 0 wbl5_8 vdd vdd 0 namra_bitcell
Vwbl5_9 wbl5_9_source 0 0
Rwbl5_9 wbl5_9_source wbl5_9 300
XW5C9 wwl5_mid 0 wbl5_9 vdd vdd 0 namra_bitcell
Vwbl5_10 wbl5_10_source 0 {vdd}
Rwbl5_10 wbl5_10_source wbl5_10 300
XW5C10 wwl5_mid 0 wbl5_10 vdd vdd 0 namra_bitcell
Vwbl5_11 wbl5_11_source 0 0
Rwbl5_11 wbl5_11_source wbl5_11 300
XW5C11 wwl5_mid 0 wbl5_11 vdd vdd 0 namra_bitcell
Vwbl5_12 wbl5_12_source 0 {vdd}
Rwbl5_12 wbl5_12_source wbl5_12 300
XW5C12 wwl5_mid 0 wbl5_12 vdd vdd 0 namra_bitcell
Vwbl5_13 wbl5_13_source 0 0
Rwbl5_13 wbl5_13_source wbl5_13 300
XW5C13 wwl5_mid 0 wbl5_13 vdd vdd 0 namra_bitcell
Vwbl5_14 wbl5_14_source 0 {vdd}
Rwbl5_14 wbl5_14_source wbl5_14 300
XW5C14 wwl5_mid 0 wbl5_14 vdd vdd 0 namra_bitcell
Vwbl5_15 wbl5_15_source 0 0
Rwbl5_15 wbl5_15_source wbl5_15 300
XW5C15 wwl5_mid 0 wbl5_15 vdd vdd 0 namra_bitcell
Vwbl10_0 wbl10_0_source 0 {vdd}
Rwbl10_0 wbl10_0_source wbl10_0 300
XW10C0 wwl10_far 0 wbl10_0 vdd vdd 0 namra_bitcell
Vwbl10_1 wbl10_1_source 0 0
Rwbl10_1 wbl10_1_source wbl10_1 300
XW10C1 wwl10_far 0 wbl10_1 vdd vdd 0 namra_bitcell
Vwbl10_2 wbl10_2_source 0 0
Rwbl10_2 wbl10_2_source wbl10_2 300
XW10C2 wwl10_far 0 wbl10_2 vdd vdd 0 namra_bitcell
Vwbl10_3 wbl10_3_source 0 0
Rwbl10_3 wbl10_3_source wbl10_3 300
XW10C3 wwl10_far 0 wbl10_3 vdd vdd 0 namra_bitcell
Vwbl10_4 wbl10_4_source 0 0
Rwbl10_4 wbl10_4_source wbl10_4 300
XW10C4 wwl10_far 0 wbl10_4 vdd vdd 0 namra_bitcell
Vwbl10_5 wbl10_5_source 0 0
Rwbl10_5 wbl10_5_source wbl10_5 300
XW10C5 wwl10_far 0 wbl10_5 vdd vdd 0 namra_bitcell
Vwbl10_6 wbl10_6_source 0 0
Rwbl10_6 wbl10_6_source wbl10_6 300
XW10C6 wwl10_far 0 wbl10_6 vdd vdd 0 namra_bitcell
Vwbl10_7 wbl10_7_source 0 0
Rwbl10_7 wbl10_7_source wbl10_7 300
XW10C7 wwl10_far 0 wbl10_7 vdd vdd 0 namra_bitcell
Vwbl10_8 wbl10_8_source 0 0
Rwbl10_8 wbl10_8_source wbl10_8 300
XW10C8 wwl10_mid 0 wbl10_8 vdd vdd 0 namra_bitcell
Vwbl10_9 wbl10_9_source 0 0
Rwbl10_9 wbl10_9_source wbl10_9 300
XW10C9 wwl10_mid 0 wbl10_9 vdd vdd 0 namra_bitcell
Vwbl10_10 wbl10_10_source 0 0
Rwbl10_10 wbl10_10_source wbl10_10 300
XW10C10 wwl10_mid 0 wbl10_10 vdd vdd 0 namra_bitcell
Vwbl10_11 wbl10_11_source 0 0
Rwbl10_11 wbl10_11_source wbl10_11 300
XW10C11 wwl10_mid 0 wbl10_11 vdd vdd 0 namra_bitcell
Vwbl10_12 wbl10_12_source 0 0
Rwbl10_12 wbl10_12_source wbl10_12 300
XW10C12 wwl10_mid 0 wbl10_12 vdd vdd 0 namra_bitcell
Vwbl10_13 wbl10_13_source 0 0
Rwbl10_13 wbl10_13_source wbl10_13 300
XW10C13 wwl10_mid 0 wbl10_13 vdd vdd 0 namra_bitcell
Vwbl10_14 wbl10_14_source 0 0
Rwbl10_14 wbl10_14_source wbl10_14 300
XW10C14 wwl10_mid 0 wbl10_14 vdd vdd 0 namra_bitcell
Vwbl10_15 wbl10_15_source 0 0
Rwbl10_15 wbl10_15_source wbl10_15 300
XW10C15 wwl10_mid 0 wbl10_15 vdd vdd 0 namra_bitcell

* read rows: cells hold 1, so every MN2 conducts into its RBL at VDD when RWL is high
XR5C0 0 rwl5_far 0 vdd vdd 0 namra_bitcell
XR5C1 0 rwl5_far 0 vdd vdd 0 namra_bitcell
XR5C2 0 rwl5_far 0 vdd vdd 0 namra_bitcell
XR5C3 0 rwl5_far 0 vdd vdd 0 namra_bitcell
XR5C4 0 rwl5_far 0 vdd vdd 0 namra_bitcell
XR5C5 0 rwl5_far 0 vdd vdd 0 namra_bitcell
XR5C6 0 rwl5_far 0 vdd vdd 0 namra_bitcell
XR5C7 0 rwl5_far 0 vdd vdd 0 namra_bitcell
XR5C8 0 rwl5_mid 0 vdd vdd 0 namra_bitcell
XR5C9 0 rwl5_mid 0 vdd vdd 0 namra_bitcell
XR5C10 0 rwl5_mid 0 vdd vdd 0 namra_bitcell
XR5C11 0 rwl5_mid 0 vdd vdd 0 namra_bitcell
XR5C12 0 rwl5_mid 0 vdd vdd 0 namra_bitcell
XR5C13 0 rwl5_mid 0 vdd vdd 0 namra_bitcell
XR5C14 0 rwl5_mid 0 vdd vdd 0 namra_bitcell
XR5C15 0 rwl5_mid 0 vdd vdd 0 namra_bitcell
XR10C0 0 rwl10_far 0 vdd vdd 0 namra_bitcell
XR10C1 0 rwl10_far 0 vdd vdd 0 namra_bitcell
XR10C2 0 rwl10_far 0 vdd vdd 0 namra_bitcell
XR10C3 0 rwl10_far 0 vdd vdd 0 namra_bitcell
XR10C4 0 rwl10_far 0 vdd vdd 0 namra_bitcell
XR10C5 0 rwl10_far 0 vdd vdd 0 namra_bitcell
XR10C6 0 rwl10_far 0 vdd vdd 0 namra_bitcell
XR10C7 0 rwl10_far 0 vdd vdd 0 namra_bitcell
XR10C8 0 rwl10_mid 0 vdd vdd 0 namra_bitcell
XR10C9 0 rwl10_mid 0 vdd vdd 0 namra_bitcell
XR10C10 0 rwl10_mid 0 vdd vdd 0 namra_bitcell
XR10C11 0 rwl10_mid 0 vdd vdd 0 namra_bitcell
XR10C12 0 rwl10_mid 0 vdd vdd 0 namra_bitcell
XR10C13 0 rwl10_mid 0 vdd vdd 0 namra_bitcell
XR10C14 0 rwl10_mid 0 vdd vdd 0 namra_bitcell
XR10C15 0 rwl10_mid 0 vdd vdd 0 namra_bitcell

* write-row cells start at the inverse of their data, so every write flips one
.ic v(xw5c0.n1)=0 v(xw5c0.n2)={vdd} v(xw5c1.n1)={vdd} v(xw5c1.n2)=0 v(xw5c2.n1)=0 v(xw5c2.n2)={vdd} v(xw5c3.n1)={vdd} v(xw5c3.n2)=0
.ic v(xw5c4.n1)=0 v(xw5c4.n2)={vdd} v(xw5c5.n1)={vdd} v(xw5c5.n2)=0 v(xw5c6.n1)=0 v(xw5c6.n2)={vdd} v(xw5c7.n1)={vdd} v(xw5c7.n2)=0
.ic v(xw5c8.n1)=0 v(xw5c8.n2)={vdd} v(xw5c9.n1)={vdd} v(xw5c9.n2)=0 v(xw5c10.n1)=0 v(xw5c10.n2)={vdd} v(xw5c11.n1)={vdd} v(xw5c11.n2)=0
.ic v(xw5c12.n1)=0 v(xw5c12.n2)={vdd} v(xw5c13.n1)={vdd} v(xw5c13.n2)=0 v(xw5c14.n1)=0 v(xw5c14.n2)={vdd} v(xw5c15.n1)={vdd} v(xw5c15.n2)=0
.ic v(xw10c0.n1)=0 v(xw10c0.n2)={vdd} v(xw10c1.n1)={vdd} v(xw10c1.n2)=0 v(xw10c2.n1)={vdd} v(xw10c2.n2)=0 v(xw10c3.n1)={vdd} v(xw10c3.n2)=0
.ic v(xw10c4.n1)={vdd} v(xw10c4.n2)=0 v(xw10c5.n1)={vdd} v(xw10c5.n2)=0 v(xw10c6.n1)={vdd} v(xw10c6.n2)=0 v(xw10c7.n1)={vdd} v(xw10c7.n2)=0
.ic v(xw10c8.n1)={vdd} v(xw10c8.n2)=0 v(xw10c9.n1)={vdd} v(xw10c9.n2)=0 v(xw10c10.n1)={vdd} v(xw10c10.n2)=0 v(xw10c11.n1)={vdd} v(xw10c11.n2)=0
.ic v(xw10c12.n1)={vdd} v(xw10c12.n2)=0 v(xw10c13.n1)={vdd} v(xw10c13.n2)=0 v(xw10c14.n1)={vdd} v(xw10c14.n2)=0 v(xw10c15.n1)={vdd} v(xw10c15.n2)=0
.ic v(xr5c0.n1)={vdd} v(xr5c0.n2)=0 v(xr5c1.n1)={vdd} v(xr5c1.n2)=0 v(xr5c2.n1)={vdd} v(xr5c2.n2)=0 v(xr5c3.n1)={vdd} v(xr5c3.n2)=0
.ic v(xr5c4.n1)={vdd} v(xr5c4.n2)=0 v(xr5c5.n1)={vdd} v(xr5c5.n2)=0 v(xr5c6.n1)={vdd} v(xr5c6.n2)=0 v(xr5c7.n1)={vdd} v(xr5c7.n2)=0
.ic v(xr5c8.n1)={vdd} v(xr5c8.n2)=0 v(xr5c9.n1)={vdd} v(xr5c9.n2)=0 v(xr5c10.n1)={vdd} v(xr5c10.n2)=0 v(xr5c11.n1)={vdd} v(xr5c11.n2)=0
.ic v(xr5c12.n1)={vdd} v(xr5c12.n2)=0 v(xr5c13.n1)={vdd} v(xr5c13.n2)=0 v(xr5c14.n1)={vdd} v(xr5c14.n2)=0 v(xr5c15.n1)={vdd} v(xr5c15.n2)=0
.ic v(xr10c0.n1)={vdd} v(xr10c0.n2)=0 v(xr10c1.n1)={vdd} v(xr10c1.n2)=0 v(xr10c2.n1)={vdd} v(xr10c2.n2)=0 v(xr10c3.n1)={vdd} v(xr10c3.n2)=0
.ic v(xr10c4.n1)={vdd} v(xr10c4.n2)=0 v(xr10c5.n1)={vdd} v(xr10c5.n2)=0 v(xr10c6.n1)={vdd} v(xr10c6.n2)=0 v(xr10c7.n1)={vdd} v(xr10c7.n2)=0
.ic v(xr10c8.n1)={vdd} v(xr10c8.n2)=0 v(xr10c9.n1)={vdd} v(xr10c9.n2)=0 v(xr10c10.n1)={vdd} v(xr10c10.n2)=0 v(xr10c11.n1)={vdd} v(xr10c11.n2)=0
.ic v(xr10c12.n1)={vdd} v(xr10c12.n2)=0 v(xr10c13.n1)={vdd} v(xr10c13.n2)=0 v(xr10c14.n1)={vdd} v(xr10c14.n2)=0 v(xr10c15.n1)={vdd} v(xr10c15.n2)=0

.control
set num_threads=1
* LTE at trtol 1 resolves the edges with a 200 ps largest step: at tt, 1.5 V, 27 C the
* delays agree within 0.5% and the falls within 3% of a 20 ps step, at a fifth of the points
option trtol=1
save vdd clk ck en_read en_write
save rwl0_far rwl1_far rwl2_far rwl3_far rwl4_far rwl5_far rwl6_far rwl7_far
save rwl8_far rwl9_far rwl10_far rwl11_far rwl12_far rwl13_far rwl14_far rwl15_far
save wwl0_far wwl1_far wwl2_far wwl3_far wwl4_far wwl5_far wwl6_far wwl7_far
save wwl8_far wwl9_far wwl10_far wwl11_far wwl12_far wwl13_far wwl14_far wwl15_far
save xw5c0.n1 xw5c1.n1 xw5c2.n1 xw5c3.n1 xw5c4.n1 xw5c5.n1 xw5c6.n1 xw5c7.n1
save xw5c8.n1 xw5c9.n1 xw5c10.n1 xw5c11.n1 xw5c12.n1 xw5c13.n1 xw5c14.n1 xw5c15.n1
save xw10c0.n1 xw10c1.n1 xw10c2.n1 xw10c3.n1 xw10c4.n1 xw10c5.n1 xw10c6.n1 xw10c7.n1
save xw10c8.n1 xw10c9.n1 xw10c10.n1 xw10c11.n1 xw10c12.n1 xw10c13.n1 xw10c14.n1 xw10c15.n1
save vwbl5_1#branch vwbl5_3#branch vwbl5_5#branch vwbl5_7#branch vwbl5_9#branch vwbl5_11#branch vwbl5_13#branch vwbl5_15#branch
tran 20p 130n 0 200p

* clock to far-end word line, every selected cycle
meas tran vdd_t find v(vdd) at=1n
let half = 0.5*vdd_t
let high = 0.9*vdd_t
let low = 0.1*vdd_t
meas tran d_rwl_0 trig v(clk) val=$&half rise=1 targ v(rwl5_far) val=$&half rise=1
meas tran d_wwl_0 trig v(clk) val=$&half rise=1 targ v(wwl5_far) val=$&half rise=1
meas tran d_rwl_1 trig v(clk) val=$&half rise=2 targ v(rwl10_far) val=$&half rise=1
meas tran d_wwl_1 trig v(clk) val=$&half rise=2 targ v(wwl10_far) val=$&half rise=1
meas tran d_rwl_2 trig v(clk) val=$&half rise=3 targ v(rwl15_far) val=$&half rise=1
meas tran d_wwl_2 trig v(clk) val=$&half rise=3 targ v(wwl15_far) val=$&half rise=1
meas tran d_rwl_3 trig v(clk) val=$&half rise=4 targ v(rwl0_far) val=$&half rise=1
meas tran d_wwl_3 trig v(clk) val=$&half rise=4 targ v(wwl0_far) val=$&half rise=1
meas tran d_rwl_4 trig v(clk) val=$&half rise=5 targ v(rwl5_far) val=$&half rise=2
meas tran d_wwl_4 trig v(clk) val=$&half rise=5 targ v(wwl5_far) val=$&half rise=2

* far-end fall, 90% to 10%
meas tran f_rwl_5 trig v(rwl5_far) val=$&high fall=1 targ v(rwl5_far) val=$&low fall=1
meas tran f_wwl_5 trig v(wwl5_far) val=$&high fall=1 targ v(wwl5_far) val=$&low fall=1
meas tran f_rwl_10 trig v(rwl10_far) val=$&high fall=1 targ v(rwl10_far) val=$&low fall=1
meas tran f_wwl_10 trig v(wwl10_far) val=$&high fall=1 targ v(wwl10_far) val=$&low fall=1

* far-end droop late in the write, 8 and 15 cells writing 0
meas tran low_8 min v(wwl5_far) from=9n to=15n
meas tran low_15 min v(wwl10_far) from=29n to=35n

* ratio current of row 5 into its WBL drivers
let ratio = vwbl5_1#branch + vwbl5_3#branch + vwbl5_5#branch + vwbl5_7#branch + vwbl5_9#branch + vwbl5_11#branch + vwbl5_13#branch + vwbl5_15#branch
meas tran ratio_8 avg ratio from=9n to=15n

* highest unaddressed word line, both ports
meas tran g_rwl0_0 max v(rwl0_far) from=0.5n to=64n
meas tran g_rwl0_1 max v(rwl0_far) from=78n to=130n
meas tran g_rwl1_0 max v(rwl1_far) from=0.5n to=130n
meas tran g_rwl2_0 max v(rwl2_far) from=0.5n to=130n
meas tran g_rwl3_0 max v(rwl3_far) from=0.5n to=130n
meas tran g_rwl4_0 max v(rwl4_far) from=0.5n to=130n
meas tran g_rwl5_0 max v(rwl5_far) from=0.5n to=4n
meas tran g_rwl5_1 max v(rwl5_far) from=18n to=84n
meas tran g_rwl5_2 max v(rwl5_far) from=98n to=130n
meas tran g_rwl6_0 max v(rwl6_far) from=0.5n to=130n
meas tran g_rwl7_0 max v(rwl7_far) from=0.5n to=130n
meas tran g_rwl8_0 max v(rwl8_far) from=0.5n to=130n
meas tran g_rwl9_0 max v(rwl9_far) from=0.5n to=130n
meas tran g_rwl10_0 max v(rwl10_far) from=0.5n to=24n
meas tran g_rwl10_1 max v(rwl10_far) from=38n to=130n
meas tran g_rwl11_0 max v(rwl11_far) from=0.5n to=130n
meas tran g_rwl12_0 max v(rwl12_far) from=0.5n to=130n
meas tran g_rwl13_0 max v(rwl13_far) from=0.5n to=130n
meas tran g_rwl14_0 max v(rwl14_far) from=0.5n to=130n
meas tran g_rwl15_0 max v(rwl15_far) from=0.5n to=44n
meas tran g_rwl15_1 max v(rwl15_far) from=58n to=130n
meas tran g_wwl0_0 max v(wwl0_far) from=0.5n to=64n
meas tran g_wwl0_1 max v(wwl0_far) from=78n to=130n
meas tran g_wwl1_0 max v(wwl1_far) from=0.5n to=130n
meas tran g_wwl2_0 max v(wwl2_far) from=0.5n to=130n
meas tran g_wwl3_0 max v(wwl3_far) from=0.5n to=130n
meas tran g_wwl4_0 max v(wwl4_far) from=0.5n to=130n
meas tran g_wwl5_0 max v(wwl5_far) from=0.5n to=4n
meas tran g_wwl5_1 max v(wwl5_far) from=18n to=84n
meas tran g_wwl5_2 max v(wwl5_far) from=98n to=130n
meas tran g_wwl6_0 max v(wwl6_far) from=0.5n to=130n
meas tran g_wwl7_0 max v(wwl7_far) from=0.5n to=130n
meas tran g_wwl8_0 max v(wwl8_far) from=0.5n to=130n
meas tran g_wwl9_0 max v(wwl9_far) from=0.5n to=130n
meas tran g_wwl10_0 max v(wwl10_far) from=0.5n to=24n
meas tran g_wwl10_1 max v(wwl10_far) from=38n to=130n
meas tran g_wwl11_0 max v(wwl11_far) from=0.5n to=130n
meas tran g_wwl12_0 max v(wwl12_far) from=0.5n to=130n
meas tran g_wwl13_0 max v(wwl13_far) from=0.5n to=130n
meas tran g_wwl14_0 max v(wwl14_far) from=0.5n to=130n
meas tran g_wwl15_0 max v(wwl15_far) from=0.5n to=44n
meas tran g_wwl15_1 max v(wwl15_far) from=58n to=130n

* cells holding their data at the end
meas tran n1_5_0 find v(xw5c0.n1) at=129n
meas tran n1_5_1 find v(xw5c1.n1) at=129n
meas tran n1_5_2 find v(xw5c2.n1) at=129n
meas tran n1_5_3 find v(xw5c3.n1) at=129n
meas tran n1_5_4 find v(xw5c4.n1) at=129n
meas tran n1_5_5 find v(xw5c5.n1) at=129n
meas tran n1_5_6 find v(xw5c6.n1) at=129n
meas tran n1_5_7 find v(xw5c7.n1) at=129n
meas tran n1_5_8 find v(xw5c8.n1) at=129n
meas tran n1_5_9 find v(xw5c9.n1) at=129n
meas tran n1_5_10 find v(xw5c10.n1) at=129n
meas tran n1_5_11 find v(xw5c11.n1) at=129n
meas tran n1_5_12 find v(xw5c12.n1) at=129n
meas tran n1_5_13 find v(xw5c13.n1) at=129n
meas tran n1_5_14 find v(xw5c14.n1) at=129n
meas tran n1_5_15 find v(xw5c15.n1) at=129n
meas tran n1_10_0 find v(xw10c0.n1) at=129n
meas tran n1_10_1 find v(xw10c1.n1) at=129n
meas tran n1_10_2 find v(xw10c2.n1) at=129n
meas tran n1_10_3 find v(xw10c3.n1) at=129n
meas tran n1_10_4 find v(xw10c4.n1) at=129n
meas tran n1_10_5 find v(xw10c5.n1) at=129n
meas tran n1_10_6 find v(xw10c6.n1) at=129n
meas tran n1_10_7 find v(xw10c7.n1) at=129n
meas tran n1_10_8 find v(xw10c8.n1) at=129n
meas tran n1_10_9 find v(xw10c9.n1) at=129n
meas tran n1_10_10 find v(xw10c10.n1) at=129n
meas tran n1_10_11 find v(xw10c11.n1) at=129n
meas tran n1_10_12 find v(xw10c12.n1) at=129n
meas tran n1_10_13 find v(xw10c13.n1) at=129n
meas tran n1_10_14 find v(xw10c14.n1) at=129n
meas tran n1_10_15 find v(xw10c15.n1) at=129n
let written = (n1_5_0 gt 0.5*vdd_t)
let written = written + (n1_5_1 lt 0.5*vdd_t)
let written = written + (n1_5_2 gt 0.5*vdd_t)
let written = written + (n1_5_3 lt 0.5*vdd_t)
let written = written + (n1_5_4 gt 0.5*vdd_t)
let written = written + (n1_5_5 lt 0.5*vdd_t)
let written = written + (n1_5_6 gt 0.5*vdd_t)
let written = written + (n1_5_7 lt 0.5*vdd_t)
let written = written + (n1_5_8 gt 0.5*vdd_t)
let written = written + (n1_5_9 lt 0.5*vdd_t)
let written = written + (n1_5_10 gt 0.5*vdd_t)
let written = written + (n1_5_11 lt 0.5*vdd_t)
let written = written + (n1_5_12 gt 0.5*vdd_t)
let written = written + (n1_5_13 lt 0.5*vdd_t)
let written = written + (n1_5_14 gt 0.5*vdd_t)
let written = written + (n1_5_15 lt 0.5*vdd_t)
let written = written + (n1_10_0 gt 0.5*vdd_t)
let written = written + (n1_10_1 lt 0.5*vdd_t)
let written = written + (n1_10_2 lt 0.5*vdd_t)
let written = written + (n1_10_3 lt 0.5*vdd_t)
let written = written + (n1_10_4 lt 0.5*vdd_t)
let written = written + (n1_10_5 lt 0.5*vdd_t)
let written = written + (n1_10_6 lt 0.5*vdd_t)
let written = written + (n1_10_7 lt 0.5*vdd_t)
let written = written + (n1_10_8 lt 0.5*vdd_t)
let written = written + (n1_10_9 lt 0.5*vdd_t)
let written = written + (n1_10_10 lt 0.5*vdd_t)
let written = written + (n1_10_11 lt 0.5*vdd_t)
let written = written + (n1_10_12 lt 0.5*vdd_t)
let written = written + (n1_10_13 lt 0.5*vdd_t)
let written = written + (n1_10_14 lt 0.5*vdd_t)
let written = written + (n1_10_15 lt 0.5*vdd_t)

let clk_to_wl_ns = 1e9*max(max(max(max(d_rwl_0, d_rwl_1), d_rwl_2), d_rwl_3), d_rwl_4)
let clk_to_wwl_ns = 1e9*max(max(max(max(d_wwl_0, d_wwl_1), d_wwl_2), d_wwl_3), d_wwl_4)
let rwl_fall_ns = 1e9*max(f_rwl_5, f_rwl_10)
let wl_fall_ns = 1e9*max(f_wwl_5, f_wwl_10)
let glitch = g_rwl0_0
let glitch = max(glitch, g_rwl0_1)
let glitch = max(glitch, g_rwl1_0)
let glitch = max(glitch, g_rwl2_0)
let glitch = max(glitch, g_rwl3_0)
let glitch = max(glitch, g_rwl4_0)
let glitch = max(glitch, g_rwl5_0)
let glitch = max(glitch, g_rwl5_1)
let glitch = max(glitch, g_rwl5_2)
let glitch = max(glitch, g_rwl6_0)
let glitch = max(glitch, g_rwl7_0)
let glitch = max(glitch, g_rwl8_0)
let glitch = max(glitch, g_rwl9_0)
let glitch = max(glitch, g_rwl10_0)
let glitch = max(glitch, g_rwl10_1)
let glitch = max(glitch, g_rwl11_0)
let glitch = max(glitch, g_rwl12_0)
let glitch = max(glitch, g_rwl13_0)
let glitch = max(glitch, g_rwl14_0)
let glitch = max(glitch, g_rwl15_0)
let glitch = max(glitch, g_rwl15_1)
let glitch = max(glitch, g_wwl0_0)
let glitch = max(glitch, g_wwl0_1)
let glitch = max(glitch, g_wwl1_0)
let glitch = max(glitch, g_wwl2_0)
let glitch = max(glitch, g_wwl3_0)
let glitch = max(glitch, g_wwl4_0)
let glitch = max(glitch, g_wwl5_0)
let glitch = max(glitch, g_wwl5_1)
let glitch = max(glitch, g_wwl5_2)
let glitch = max(glitch, g_wwl6_0)
let glitch = max(glitch, g_wwl7_0)
let glitch = max(glitch, g_wwl8_0)
let glitch = max(glitch, g_wwl9_0)
let glitch = max(glitch, g_wwl10_0)
let glitch = max(glitch, g_wwl10_1)
let glitch = max(glitch, g_wwl11_0)
let glitch = max(glitch, g_wwl12_0)
let glitch = max(glitch, g_wwl13_0)
let glitch = max(glitch, g_wwl14_0)
let glitch = max(glitch, g_wwl15_0)
let glitch = max(glitch, g_wwl15_1)
let glitch_max_mv = 1000*glitch
let droop_8_mv = 1000*(vdd_t - low_8)
let droop_15_mv = 1000*(vdd_t - low_15)
let ratio_8_ua = 1e6*ratio_8
echo "clk_to_wl_ns = $&clk_to_wl_ns"
echo "clk_to_wwl_ns = $&clk_to_wwl_ns"
echo "rwl_fall_ns = $&rwl_fall_ns"
echo "wl_fall_ns = $&wl_fall_ns"
echo "glitch_max_mv = $&glitch_max_mv"
echo "droop_8_mv = $&droop_8_mv"
echo "droop_15_mv = $&droop_15_mv"
echo "ratio_8_ua = $&ratio_8_ua"
echo "cells_written = $&written"
.endc
.end
