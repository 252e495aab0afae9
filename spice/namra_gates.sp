* namra_gates: static gates shared by the periphery
* sizes in um; junctions from a 0.29 um diffusion extension

.subckt namra_inv A Y VDD VSS wn=0.42 wp=0.84 l=0.15
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends namra_inv

.subckt namra_nand2 A B Y VDD VSS wn=0.84 wp=0.84 l=0.15
XMPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
* series stack, shared middle diffusion
XMNA Y A mid VSS sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={wn*0.29} as={wn*0.21} pd={2*(wn+0.29)} ps={2*(wn+0.21)}
XMNB mid B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={wn*0.21} as={wn*0.29} pd={2*(wn+0.21)} ps={2*(wn+0.29)}
.ends namra_nand2

.subckt namra_nand3 A B C Y VDD VSS wn=1.26 wp=0.84 l=0.15
XMPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPC Y C VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMNA Y A m1 VSS sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={wn*0.29} as={wn*0.21} pd={2*(wn+0.29)} ps={2*(wn+0.21)}
XMNB m1 B m2 VSS sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={wn*0.21} as={wn*0.21} pd={2*(wn+0.21)} ps={2*(wn+0.21)}
XMNC m2 C VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={wn*0.21} as={wn*0.29} pd={2*(wn+0.21)} ps={2*(wn+0.29)}
.ends namra_nand3

.subckt namra_nor2 A B Y VDD VSS wn=0.42 wp=1.68 l=0.15
XMPA mid A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={wp*0.21} as={wp*0.29} pd={2*(wp+0.21)} ps={2*(wp+0.29)}
XMPB Y B mid VDD sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={wp*0.29} as={wp*0.21} pd={2*(wp+0.29)} ps={2*(wp+0.21)}
XMNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends namra_nor2

* passes A to B while EN is high
.subckt namra_tgate A B EN ENB VDD VSS wn=0.42 wp=0.84 l=0.15
XMN A EN B VSS sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP A ENB B VDD sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends namra_tgate
