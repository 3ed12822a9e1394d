* CDS sample-and-hold, reference on VR and signal on VS

.subckt sample_hold COL SHR SHS VR VS VSS
* switches: 0.7 kOhm on, small next to the column's 1/gm; channel charge about 1 fC into 0.5 pF
XMswr COL SHR VR VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsws COL SHS VS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.5 pF holds, top plate on the hold node; kT/C of 91 uV each at 27 C
XCr VR VSS sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XCs VS VSS sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
.ends sample_hold
