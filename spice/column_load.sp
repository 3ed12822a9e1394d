* column current sink with power-down

.subckt column_load COL VBN PD PDB VSS
* 5 uA at gm/ID about 19, saturated from about 0.1 V; 32 um2 keeps the VBN line light for wake
XMsink COL GATE VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* bias pass gate, NMOS alone since VBN stays below 0.7 V; 2 um wide, because the flush kicks the sink
* gate through its drain and a minimum device at ss let it recover over a microsecond in some samples
XMpass VBN PDB GATE VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* gate pull-down in power-down
XMoff GATE PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends column_load
