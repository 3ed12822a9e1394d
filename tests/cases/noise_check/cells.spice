* five cells in the shapes of the column's own
.subckt pixel VDD RD RST TX SEL PHOTO COL VSS
XMrst RD RST FD VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
XMsf VDD FD SFS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XMsel SFS SEL COL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
.ends pixel
.subckt column_load COL VBN PD PDB VSS
XMsink COL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2
.ends column_load
.subckt bias VDD IBIAS PD PDB BH BHB VBN VBP VSS
XMdn VBND VBND VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2
XMhn VBND BHB VBN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMhp VBPD BH VBP VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XCh VBN VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
.ends bias
.subckt buffer_pair VDD VR VS OUTR OUTS VBP PD PDB VSS
X0 VSS VR OUTR OUTR sky130_fd_pr__pfet_01v8_lvt w=18.75 l=0.5
X1 OUTR VR VSS OUTR sky130_fd_pr__pfet_01v8_lvt w=18.75
+ l=0.5
X2 VDD VBP OUTS VDD sky130_fd_pr__pfet_01v8 w=10 l=2
.ends buffer_pair
.subckt trim_dac VDD VBP PD OUTR OUTS T0 T1 T2 T3 T4 VSS
X0 vbt vbt VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8
X1 VSS vbt VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8
.ends trim_dac
