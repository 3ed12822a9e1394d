* bias: VBP from the bench current through a PMOS diode leg, VBN for the column sink from its own diode

.subckt bias VDD IBIAS PD PDB BH BHB VBN VBP VSS
* series switch opens IBIAS in power-down, so the bench mirror rises to its compliance and draws nothing
XMsw IBIAS PDB VBI VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* input diode, the same device as the column sink
XMdi VBI VBI VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* VBP leg, 7.5 uA
XMleg VBPD VBI VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
* PMOS diode, three eighths of a follower source
XMdp VBPD VBPD VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=2 ad=4.35 as=4.35 pd=30.58 ps=30.58

* refresh boost
* While BH is low (the wake and each row's reset) a second leg and PMOS of the same sizes double the current
* through VBPD at the same density, so VBP slews twice as fast from its power-down level to the same level.
* At 4.5 uA and ss the first row after the wake read 0.70 mV off a settled row without it. The PMOS takes its
* gate from VBPD itself, because a diode of its own behind the switch held VBP 4 mV low.
XMleg2 VBPB VBI VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMbsn VBPD BHB VBPB VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdp2 VBPE VBPD VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=2 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMbsp VBPD BHB VBPE VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VBP hold
* The bias chain's noise reached the column through the follower sources and through the sink, about half of
* the readout noise. While BH is high, from the end of each row's reset to the end of the row, VBP floats on
* the gates it drives, so both samples see one frozen VBP and the noise of the input diode, the leg and the
* PMOS diode cancels under CDS. The wake and each row's reset refresh it. The switch is a transmission gate of
* lvt devices. VBP runs from 0.38 V at ss to 0.86 V at ff, so an lvt PMOS alone does not turn on at the low
* end, and the NMOS carries the refresh alone at the high end.
XMhpn VBPD BHB VBP VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMhpp VBPD BH VBP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sink gate line
* VBN stays on its diode, because a held sink gate follows the column through the sink's gate-drain
* capacitance, which grows as the sink nears the edge of saturation at full swing: the held line took
* transfer_nonlinearity at ss from 1.14 % to 1.55 %, and a hold large enough to cure it slowed the wake.
* The diode and its PMOS feed run at four times the sink's current on the held VBP instead, so their noise
* reaches the sink four times weaker in power. The flush's kick on the sink gate stays off VBP, as before.
* 20 uA from the held VBP, a follower source
XMsrc1 VBN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMsrc2 VBN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMsrc3 VBN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMsrc4 VBN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* sink diode, four of the column sink's devices
XMdn1 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMdn2 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMdn3 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMdn4 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* power-down: both NMOS gate lines to VSS, VBP to VDD through its hold switch, which is on
XMoffi VBI PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMoffn VBN PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMoffp VBPD PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends bias
