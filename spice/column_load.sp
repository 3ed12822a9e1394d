* column current sink with power-down

.subckt column_load COL VBN PD PDB VSS
* 5 uA at gm/ID about 19, saturated from about 0.1 V; 32 um2 keeps the VBN line light for wake
XMsink COL GATE VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* bias pass gate, NMOS alone since VBN stays below 0.7 V; 2 um wide, because the flush kicks the sink
* gate through its drain and a minimum device at ss let it recover over a microsecond in some samples
XMpass VBN PDB GATE VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* gate pull-down in power-down
XMoff GATE PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* column clamp in power-down
* The last row of a frame has no flush, so without a clamp COL keeps its dark level into the next frame's
* first reset. 1/0.15 um empties the 2 pF column with a 2 ns time constant at ss, 1.62 V and 0 C, inside a
* one-clock power-down, and leaks about 13 pA off at ff and 70 C (the lone device's .op), a few ppm of the sink.
XMclamp COL PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends column_load
