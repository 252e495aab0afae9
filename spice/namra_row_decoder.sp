* namra_row_decoder: 4-to-16 row decoder with enable and word-line drivers

.subckt namra_row_decoder A0 A0B A1 A1B A2 A2B A3 A3B EN
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VDD VSS wpo=144 wno=16 wpm=20 wnm=10 wpi=3 wni=1.5

* predecoder A1:A0, each line drives 4 NAND3 inputs
XLN0 A0B A1B lo_n0 VDD VSS namra_nand2
XLI0 lo_n0 lo0 VDD VSS namra_inv wn=0.84 wp=1.68
XLN1 A0 A1B lo_n1 VDD VSS namra_nand2
XLI1 lo_n1 lo1 VDD VSS namra_inv wn=0.84 wp=1.68
XLN2 A0B A1 lo_n2 VDD VSS namra_nand2
XLI2 lo_n2 lo2 VDD VSS namra_inv wn=0.84 wp=1.68
XLN3 A0 A1 lo_n3 VDD VSS namra_nand2
XLI3 lo_n3 lo3 VDD VSS namra_inv wn=0.84 wp=1.68

* predecoder A3:A2, each line drives 4 NAND3 inputs
XHN0 A2B A3B hi_n0 VDD VSS namra_nand2
XHI0 hi_n0 hi0 VDD VSS namra_inv wn=0.84 wp=1.68
XHN1 A2 A3B hi_n1 VDD VSS namra_nand2
XHI1 hi_n1 hi1 VDD VSS namra_inv wn=0.84 wp=1.68
XHN2 A2B A3 hi_n2 VDD VSS namra_nand2
XHI2 hi_n2 hi2 VDD VSS namra_inv wn=0.84 wp=1.68
XHN3 A2 A3 hi_n3 VDD VSS namra_nand2
XHI3 hi_n3 hi3 VDD VSS namra_inv wn=0.84 wp=1.68

* final gates, EN nearest the output because it arrives last
XG0 EN lo0 hi0 sel_n0 VDD VSS namra_nand3
XG1 EN lo1 hi0 sel_n1 VDD VSS namra_nand3
XG2 EN lo2 hi0 sel_n2 VDD VSS namra_nand3
XG3 EN lo3 hi0 sel_n3 VDD VSS namra_nand3
XG4 EN lo0 hi1 sel_n4 VDD VSS namra_nand3
XG5 EN lo1 hi1 sel_n5 VDD VSS namra_nand3
XG6 EN lo2 hi1 sel_n6 VDD VSS namra_nand3
XG7 EN lo3 hi1 sel_n7 VDD VSS namra_nand3
XG8 EN lo0 hi2 sel_n8 VDD VSS namra_nand3
XG9 EN lo1 hi2 sel_n9 VDD VSS namra_nand3
XG10 EN lo2 hi2 sel_n10 VDD VSS namra_nand3
XG11 EN lo3 hi2 sel_n11 VDD VSS namra_nand3
XG12 EN lo0 hi3 sel_n12 VDD VSS namra_nand3
XG13 EN lo1 hi3 sel_n13 VDD VSS namra_nand3
XG14 EN lo2 hi3 sel_n14 VDD VSS namra_nand3
XG15 EN lo3 hi3 sel_n15 VDD VSS namra_nand3

* word-line drivers, defaults for WWL (16 MN1 gates and up to 15 ratio currents)
* The output PMOS is 144 um because the 15-cell droop lowers the n1 ceiling of the one cell
* writing 1. At fs, 36 um gave 44 mV and a loaded write 1.5 times slower than a lone cell.
* The read port passes small sizes for its 16 MN2 gates.
XD0A sel_n0 drv0a VDD VSS namra_inv wn={wni} wp={wpi}
XD0B drv0a drv0b VDD VSS namra_inv wn={wnm} wp={wpm}
XD0C drv0b WL0 VDD VSS namra_inv wn={wno} wp={wpo}
XD1A sel_n1 drv1a VDD VSS namra_inv wn={wni} wp={wpi}
XD1B drv1a drv1b VDD VSS namra_inv wn={wnm} wp={wpm}
XD1C drv1b WL1 VDD VSS namra_inv wn={wno} wp={wpo}
XD2A sel_n2 drv2a VDD VSS namra_inv wn={wni} wp={wpi}
XD2B drv2a drv2b VDD VSS namra_inv wn={wnm} wp={wpm}
XD2C drv2b WL2 VDD VSS namra_inv wn={wno} wp={wpo}
XD3A sel_n3 drv3a VDD VSS namra_inv wn={wni} wp={wpi}
XD3B drv3a drv3b VDD VSS namra_inv wn={wnm} wp={wpm}
XD3C drv3b WL3 VDD VSS namra_inv wn={wno} wp={wpo}
XD4A sel_n4 drv4a VDD VSS namra_inv wn={wni} wp={wpi}
XD4B drv4a drv4b VDD VSS namra_inv wn={wnm} wp={wpm}
XD4C drv4b WL4 VDD VSS namra_inv wn={wno} wp={wpo}
XD5A sel_n5 drv5a VDD VSS namra_inv wn={wni} wp={wpi}
XD5B drv5a drv5b VDD VSS namra_inv wn={wnm} wp={wpm}
XD5C drv5b WL5 VDD VSS namra_inv wn={wno} wp={wpo}
XD6A sel_n6 drv6a VDD VSS namra_inv wn={wni} wp={wpi}
XD6B drv6a drv6b VDD VSS namra_inv wn={wnm} wp={wpm}
XD6C drv6b WL6 VDD VSS namra_inv wn={wno} wp={wpo}
XD7A sel_n7 drv7a VDD VSS namra_inv wn={wni} wp={wpi}
XD7B drv7a drv7b VDD VSS namra_inv wn={wnm} wp={wpm}
XD7C drv7b WL7 VDD VSS namra_inv wn={wno} wp={wpo}
XD8A sel_n8 drv8a VDD VSS namra_inv wn={wni} wp={wpi}
XD8B drv8a drv8b VDD VSS namra_inv wn={wnm} wp={wpm}
XD8C drv8b WL8 VDD VSS namra_inv wn={wno} wp={wpo}
XD9A sel_n9 drv9a VDD VSS namra_inv wn={wni} wp={wpi}
XD9B drv9a drv9b VDD VSS namra_inv wn={wnm} wp={wpm}
XD9C drv9b WL9 VDD VSS namra_inv wn={wno} wp={wpo}
XD10A sel_n10 drv10a VDD VSS namra_inv wn={wni} wp={wpi}
XD10B drv10a drv10b VDD VSS namra_inv wn={wnm} wp={wpm}
XD10C drv10b WL10 VDD VSS namra_inv wn={wno} wp={wpo}
XD11A sel_n11 drv11a VDD VSS namra_inv wn={wni} wp={wpi}
XD11B drv11a drv11b VDD VSS namra_inv wn={wnm} wp={wpm}
XD11C drv11b WL11 VDD VSS namra_inv wn={wno} wp={wpo}
XD12A sel_n12 drv12a VDD VSS namra_inv wn={wni} wp={wpi}
XD12B drv12a drv12b VDD VSS namra_inv wn={wnm} wp={wpm}
XD12C drv12b WL12 VDD VSS namra_inv wn={wno} wp={wpo}
XD13A sel_n13 drv13a VDD VSS namra_inv wn={wni} wp={wpi}
XD13B drv13a drv13b VDD VSS namra_inv wn={wnm} wp={wpm}
XD13C drv13b WL13 VDD VSS namra_inv wn={wno} wp={wpo}
XD14A sel_n14 drv14a VDD VSS namra_inv wn={wni} wp={wpi}
XD14B drv14a drv14b VDD VSS namra_inv wn={wnm} wp={wpm}
XD14C drv14b WL14 VDD VSS namra_inv wn={wno} wp={wpo}
XD15A sel_n15 drv15a VDD VSS namra_inv wn={wni} wp={wpi}
XD15B drv15a drv15b VDD VSS namra_inv wn={wnm} wp={wpm}
XD15C drv15b WL15 VDD VSS namra_inv wn={wno} wp={wpo}

.ends namra_row_decoder
