* PMOS follower pair, each in its own n-well tied to its source

.subckt buffer_pair VDD VR VS OUTR OUTS VBP PD PDB VSS
* followers: W*L = 150 um2 for 1.1 mV sigma each, in weak to moderate inversion at 20 uA
XMfr VSS VR OUTR OUTR sky130_fd_pr__pfet_01v8_lvt w=300 l=0.5 ad=87 as=87 pd=600.58 ps=600.58
XMfs VSS VS OUTS OUTS sky130_fd_pr__pfet_01v8_lvt w=300 l=0.5 ad=87 as=87 pd=600.58 ps=600.58
* 20 uA sources, regular Vt, 80 um2 for 0.5% current match at gm/ID 10; short enough to keep VBP light for wake
XMcr OUTR VBP VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMcs OUTS VBP VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
* local VBP pull-up and output clamps in power-down
XMoffp VBP PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMclr OUTR PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcls OUTS PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends buffer_pair
