* PMOS follower pair, each in its own n-well tied to its source

.subckt buffer_pair VDD VR VS OUTR OUTS VBP PD PDB VSS
* followers: W*L = 150 um2 for 1.1 mV sigma each, in weak to moderate inversion at 20 uA
* 16 fingers of 18.75 um each, in four-finger n-well islands ordered RSSRRSSR
XMfr1 VSS VR OUTR OUTR sky130_fd_pr__pfet_01v8_lvt w=18.75 l=0.5 ad=3.75 as=5.625 pd=19.15 ps=28.725
XMfr2 VSS VR OUTR OUTR sky130_fd_pr__pfet_01v8_lvt w=18.75 l=0.5 ad=3.75 as=5.625 pd=19.15 ps=28.725
XMfr3 VSS VR OUTR OUTR sky130_fd_pr__pfet_01v8_lvt w=18.75 l=0.5 ad=3.75 as=5.625 pd=19.15 ps=28.725
XMfr4 VSS VR OUTR OUTR sky130_fd_pr__pfet_01v8_lvt w=18.75 l=0.5 ad=3.75 as=5.625 pd=19.15 ps=28.725
XMfr5 VSS VR OUTR OUTR sky130_fd_pr__pfet_01v8_lvt w=18.75 l=0.5 ad=3.75 as=5.625 pd=19.15 ps=28.725
XMfr6 VSS VR OUTR OUTR sky130_fd_pr__pfet_01v8_lvt w=18.75 l=0.5 ad=3.75 as=5.625 pd=19.15 ps=28.725
XMfr7 VSS VR OUTR OUTR sky130_fd_pr__pfet_01v8_lvt w=18.75 l=0.5 ad=3.75 as=5.625 pd=19.15 ps=28.725
XMfr8 VSS VR OUTR OUTR sky130_fd_pr__pfet_01v8_lvt w=18.75 l=0.5 ad=3.75 as=5.625 pd=19.15 ps=28.725
XMfr9 VSS VR OUTR OUTR sky130_fd_pr__pfet_01v8_lvt w=18.75 l=0.5 ad=3.75 as=5.625 pd=19.15 ps=28.725
XMfr10 VSS VR OUTR OUTR sky130_fd_pr__pfet_01v8_lvt w=18.75 l=0.5 ad=3.75 as=5.625 pd=19.15 ps=28.725
XMfr11 VSS VR OUTR OUTR sky130_fd_pr__pfet_01v8_lvt w=18.75 l=0.5 ad=3.75 as=5.625 pd=19.15 ps=28.725
XMfr12 VSS VR OUTR OUTR sky130_fd_pr__pfet_01v8_lvt w=18.75 l=0.5 ad=3.75 as=5.625 pd=19.15 ps=28.725
XMfr13 VSS VR OUTR OUTR sky130_fd_pr__pfet_01v8_lvt w=18.75 l=0.5 ad=3.75 as=5.625 pd=19.15 ps=28.725
XMfr14 VSS VR OUTR OUTR sky130_fd_pr__pfet_01v8_lvt w=18.75 l=0.5 ad=3.75 as=5.625 pd=19.15 ps=28.725
XMfr15 VSS VR OUTR OUTR sky130_fd_pr__pfet_01v8_lvt w=18.75 l=0.5 ad=3.75 as=5.625 pd=19.15 ps=28.725
XMfr16 VSS VR OUTR OUTR sky130_fd_pr__pfet_01v8_lvt w=18.75 l=0.5 ad=3.75 as=5.625 pd=19.15 ps=28.725
XMfs1 VSS VS OUTS OUTS sky130_fd_pr__pfet_01v8_lvt w=18.75 l=0.5 ad=3.75 as=5.625 pd=19.15 ps=28.725
XMfs2 VSS VS OUTS OUTS sky130_fd_pr__pfet_01v8_lvt w=18.75 l=0.5 ad=3.75 as=5.625 pd=19.15 ps=28.725
XMfs3 VSS VS OUTS OUTS sky130_fd_pr__pfet_01v8_lvt w=18.75 l=0.5 ad=3.75 as=5.625 pd=19.15 ps=28.725
XMfs4 VSS VS OUTS OUTS sky130_fd_pr__pfet_01v8_lvt w=18.75 l=0.5 ad=3.75 as=5.625 pd=19.15 ps=28.725
XMfs5 VSS VS OUTS OUTS sky130_fd_pr__pfet_01v8_lvt w=18.75 l=0.5 ad=3.75 as=5.625 pd=19.15 ps=28.725
XMfs6 VSS VS OUTS OUTS sky130_fd_pr__pfet_01v8_lvt w=18.75 l=0.5 ad=3.75 as=5.625 pd=19.15 ps=28.725
XMfs7 VSS VS OUTS OUTS sky130_fd_pr__pfet_01v8_lvt w=18.75 l=0.5 ad=3.75 as=5.625 pd=19.15 ps=28.725
XMfs8 VSS VS OUTS OUTS sky130_fd_pr__pfet_01v8_lvt w=18.75 l=0.5 ad=3.75 as=5.625 pd=19.15 ps=28.725
XMfs9 VSS VS OUTS OUTS sky130_fd_pr__pfet_01v8_lvt w=18.75 l=0.5 ad=3.75 as=5.625 pd=19.15 ps=28.725
XMfs10 VSS VS OUTS OUTS sky130_fd_pr__pfet_01v8_lvt w=18.75 l=0.5 ad=3.75 as=5.625 pd=19.15 ps=28.725
XMfs11 VSS VS OUTS OUTS sky130_fd_pr__pfet_01v8_lvt w=18.75 l=0.5 ad=3.75 as=5.625 pd=19.15 ps=28.725
XMfs12 VSS VS OUTS OUTS sky130_fd_pr__pfet_01v8_lvt w=18.75 l=0.5 ad=3.75 as=5.625 pd=19.15 ps=28.725
XMfs13 VSS VS OUTS OUTS sky130_fd_pr__pfet_01v8_lvt w=18.75 l=0.5 ad=3.75 as=5.625 pd=19.15 ps=28.725
XMfs14 VSS VS OUTS OUTS sky130_fd_pr__pfet_01v8_lvt w=18.75 l=0.5 ad=3.75 as=5.625 pd=19.15 ps=28.725
XMfs15 VSS VS OUTS OUTS sky130_fd_pr__pfet_01v8_lvt w=18.75 l=0.5 ad=3.75 as=5.625 pd=19.15 ps=28.725
XMfs16 VSS VS OUTS OUTS sky130_fd_pr__pfet_01v8_lvt w=18.75 l=0.5 ad=3.75 as=5.625 pd=19.15 ps=28.725
* 20 uA sources, regular Vt, 80 um2 for 0.5% current match at gm/ID 10; short enough to keep VBP light for wake
* four 10 um fingers each, AABBBBAA in one well
XMcr1 OUTR VBP VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2 as=2.5 pd=10.4 ps=13
XMcr2 OUTR VBP VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2 as=2.5 pd=10.4 ps=13
XMcr3 OUTR VBP VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2 as=2.5 pd=10.4 ps=13
XMcr4 OUTR VBP VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2 as=2.5 pd=10.4 ps=13
XMcs1 OUTS VBP VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2 as=2.5 pd=10.4 ps=13
XMcs2 OUTS VBP VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2 as=2.5 pd=10.4 ps=13
XMcs3 OUTS VBP VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2 as=2.5 pd=10.4 ps=13
XMcs4 OUTS VBP VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2 as=2.5 pd=10.4 ps=13
* local VBP pull-up and output clamps in power-down
* VBP floats on its gates through most of each row, and a 0.15 um pull-up leaked 1.9 nA onto it at ff and 70 C
XMoffp VBP PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.756 as=0.756 pd=3.48 ps=3.48
XMclr OUTR PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.168 as=0.084 pd=1.64 ps=0.82
XMcls OUTS PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.168 as=0.084 pd=1.64 ps=0.82
.ends buffer_pair
