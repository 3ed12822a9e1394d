* bias: VBP from the bench current through a PMOS diode leg, VBN for the column sink from its own diode

.subckt bias VDD IBIAS PD PDB BH BHB VBN VBP VSS
* series switch opens IBIAS in power-down, so the bench mirror rises to its compliance and draws nothing
XMsw IBIAS PDB VBI VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* input diode, the same device as the column sink
XMdi VBI VBI VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* VBP leg, 10 uA, so VBP slews its 1 pF of source gates down in about 0.15 us at wake
XMleg VBPD VBI VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
* PMOS diode, half a follower source
XMdp VBPD VBPD VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* The sink's gate line gets its own diode, fed from VBP. When the flush takes the column to its floor, the
* sink leaves saturation and kicks its gate by about a millivolt. On a VBN shared with the VBP leg that kick
* reached the follower sources and the trim DAC, and stepped the output by up to 0.14 mV at codes 0 and 31.
* 5 uA, a quarter of a follower source
XMsrc VBND VBPD VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* sink diode, the same device as the column sink
XMdn VBND VBND VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* bias hold
* The diodes' noise reaches the column through the sink and the follower sources, half of the readout noise.
* While BH is high both lines are held on the gates they drive, from the end of the reset to the end of the
* row, so both samples see one frozen bias and its noise cancels under CDS. Each row's reset refreshes them.
* VBN at about 0.6 V passes an NMOS with its gate at VDD; VBP sits about 0.8 V below VDD, so its switch is
* an lvt PMOS, off in power-down with both ends pulled to VDD. Minimum channels keep the charge that each
* switch leaves on its line below a millivolt.
XMhn VBND BHB VBN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhp VBPD BH VBP VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The held sink gate follows the column through the sink's gate-drain capacitance, which lowered the CDS gain
* by 3.5 % with the gate alone. 0.5 pF cuts that to 0.9 % and still lets row 1 settle after the wake.
XCh VBN VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* power-down: both NMOS gate lines to VSS, VBP to VDD, through the hold switches, which are on
XMoffi VBI PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMoffn VBND PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMoffp VBPD PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends bias
