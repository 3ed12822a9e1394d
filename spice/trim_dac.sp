* 5-bit trim: 31 unit sinks steered between OUTR and OUTS

.subckt trim_dac VDD VBP PD OUTR OUTS T0 T1 T2 T3 T4 VSS
* reference leg, 2 uA from VBP, a tenth of a follower source
XMref VBT VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
* 22-unit diode sets 91 nA a unit, about 0.6 mV a step; the gate line carries about 0.9 pF
XMd1 VBT VBT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.168 as=0.168 pd=1.64 ps=1.64
XMd2 VBT VBT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.168 as=0.168 pd=1.64 ps=1.64
XMd3 VBT VBT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.168 as=0.168 pd=1.64 ps=1.64
XMd4 VBT VBT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.168 as=0.168 pd=1.64 ps=1.64
XMd5 VBT VBT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.168 as=0.168 pd=1.64 ps=1.64
XMd6 VBT VBT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.168 as=0.168 pd=1.64 ps=1.64
XMd7 VBT VBT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.168 as=0.168 pd=1.64 ps=1.64
XMd8 VBT VBT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.168 as=0.168 pd=1.64 ps=1.64
XMd9 VBT VBT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.168 as=0.168 pd=1.64 ps=1.64
XMd10 VBT VBT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.168 as=0.168 pd=1.64 ps=1.64
XMd11 VBT VBT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.168 as=0.168 pd=1.64 ps=1.64
XMd12 VBT VBT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.168 as=0.168 pd=1.64 ps=1.64
XMd13 VBT VBT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.168 as=0.168 pd=1.64 ps=1.64
XMd14 VBT VBT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.168 as=0.168 pd=1.64 ps=1.64
XMd15 VBT VBT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.168 as=0.168 pd=1.64 ps=1.64
XMd16 VBT VBT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.168 as=0.168 pd=1.64 ps=1.64
XMd17 VBT VBT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.168 as=0.168 pd=1.64 ps=1.64
XMd18 VBT VBT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.168 as=0.168 pd=1.64 ps=1.64
XMd19 VBT VBT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.168 as=0.168 pd=1.64 ps=1.64
XMd20 VBT VBT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.168 as=0.168 pd=1.64 ps=1.64
XMd21 VBT VBT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.168 as=0.168 pd=1.64 ps=1.64
XMd22 VBT VBT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.168 as=0.168 pd=1.64 ps=1.64
* array end dummies, shorted to VSS and gated by the shared VBT poly
XMdum1 VSS VBT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.168 as=0.168 pd=1.64 ps=1.64
XMdum2 VSS VBT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.168 as=0.168 pd=1.64 ps=1.64
XMdum3 VSS VBT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.168 as=0.168 pd=1.64 ps=1.64
XMdum4 VSS VBT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.168 as=0.168 pd=1.64 ps=1.64
* gate line to VSS in power-down
XMoff VBT PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.378 as=0.378 pd=2.64 ps=2.64
* unit sinks: W*L = 3.4 um2 for 2.7% sigma each at gm/ID 14; steering pairs act as cascodes
* the units and the diode share one array, larger bits spread about bit 0 at its centre, two shorted dummies at each end
* bit 0
XMi0n T0B T0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.168 as=0.168 pd=1.64 ps=1.64
XMi0p T0B T0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.336 as=0.336 pd=2.48 ps=2.48
XMu0_1 D0 VBT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.168 as=0.168 pd=1.64 ps=1.64
XMsr0 OUTR T0 D0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.168 as=0.084 pd=1.64 ps=0.82
XMss0 OUTS T0B D0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.168 as=0.084 pd=1.64 ps=0.82
* bit 1
XMi1n T1B T1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.168 as=0.168 pd=1.64 ps=1.64
XMi1p T1B T1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.336 as=0.336 pd=2.48 ps=2.48
XMu1_1 D1 VBT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.168 as=0.168 pd=1.64 ps=1.64
XMu1_2 D1 VBT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.168 as=0.168 pd=1.64 ps=1.64
XMsr1 OUTR T1 D1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.168 as=0.084 pd=1.64 ps=0.82
XMss1 OUTS T1B D1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.168 as=0.084 pd=1.64 ps=0.82
* bit 2
XMi2n T2B T2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.168 as=0.168 pd=1.64 ps=1.64
XMi2p T2B T2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.336 as=0.336 pd=2.48 ps=2.48
XMu2_1 D2 VBT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.168 as=0.168 pd=1.64 ps=1.64
XMu2_2 D2 VBT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.168 as=0.168 pd=1.64 ps=1.64
XMu2_3 D2 VBT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.168 as=0.168 pd=1.64 ps=1.64
XMu2_4 D2 VBT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.168 as=0.168 pd=1.64 ps=1.64
XMsr2 OUTR T2 D2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.168 as=0.084 pd=1.64 ps=0.82
XMss2 OUTS T2B D2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.168 as=0.084 pd=1.64 ps=0.82
* bit 3
XMi3n T3B T3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.168 as=0.168 pd=1.64 ps=1.64
XMi3p T3B T3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.336 as=0.336 pd=2.48 ps=2.48
XMu3_1 D3 VBT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.168 as=0.168 pd=1.64 ps=1.64
XMu3_2 D3 VBT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.168 as=0.168 pd=1.64 ps=1.64
XMu3_3 D3 VBT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.168 as=0.168 pd=1.64 ps=1.64
XMu3_4 D3 VBT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.168 as=0.168 pd=1.64 ps=1.64
XMu3_5 D3 VBT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.168 as=0.168 pd=1.64 ps=1.64
XMu3_6 D3 VBT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.168 as=0.168 pd=1.64 ps=1.64
XMu3_7 D3 VBT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.168 as=0.168 pd=1.64 ps=1.64
XMu3_8 D3 VBT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.168 as=0.168 pd=1.64 ps=1.64
XMsr3 OUTR T3 D3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.168 as=0.084 pd=1.64 ps=0.82
XMss3 OUTS T3B D3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.168 as=0.084 pd=1.64 ps=0.82
* bit 4
XMi4n T4B T4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.168 as=0.168 pd=1.64 ps=1.64
XMi4p T4B T4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.336 as=0.336 pd=2.48 ps=2.48
XMu4_1 D4 VBT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.168 as=0.168 pd=1.64 ps=1.64
XMu4_2 D4 VBT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.168 as=0.168 pd=1.64 ps=1.64
XMu4_3 D4 VBT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.168 as=0.168 pd=1.64 ps=1.64
XMu4_4 D4 VBT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.168 as=0.168 pd=1.64 ps=1.64
XMu4_5 D4 VBT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.168 as=0.168 pd=1.64 ps=1.64
XMu4_6 D4 VBT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.168 as=0.168 pd=1.64 ps=1.64
XMu4_7 D4 VBT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.168 as=0.168 pd=1.64 ps=1.64
XMu4_8 D4 VBT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.168 as=0.168 pd=1.64 ps=1.64
XMu4_9 D4 VBT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.168 as=0.168 pd=1.64 ps=1.64
XMu4_10 D4 VBT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.168 as=0.168 pd=1.64 ps=1.64
XMu4_11 D4 VBT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.168 as=0.168 pd=1.64 ps=1.64
XMu4_12 D4 VBT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.168 as=0.168 pd=1.64 ps=1.64
XMu4_13 D4 VBT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.168 as=0.168 pd=1.64 ps=1.64
XMu4_14 D4 VBT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.168 as=0.168 pd=1.64 ps=1.64
XMu4_15 D4 VBT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.168 as=0.168 pd=1.64 ps=1.64
XMu4_16 D4 VBT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.168 as=0.168 pd=1.64 ps=1.64
XMsr4 OUTR T4 D4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.168 as=0.084 pd=1.64 ps=0.82
XMss4 OUTS T4B D4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.168 as=0.084 pd=1.64 ps=0.82
.ends trim_dac
