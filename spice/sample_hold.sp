* CDS sample-and-hold, reference on VR and signal on VS

.subckt sample_hold COL SHR SHS VR VS VSS
* switches: 0.7 kOhm on, small next to the column's 1/gm; channel charge about 1 fC into 0.5 pF
XMswr COL SHR VR VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.9 as=0.9 pd=3.8 ps=3.8
XMsws COL SHS VS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.9 as=0.9 pd=3.8 ps=3.8
* 0.5 pF holds, top plate on the hold node; kT/C of 91 uV each at 27 C
* four 7.825 um units each, common-centroid with the other hold inside a ring of grounded dummies
XCr1 VR VSS sky130_fd_pr__cap_mim_m3_1 w=7.825 l=7.825
XCr2 VR VSS sky130_fd_pr__cap_mim_m3_1 w=7.825 l=7.825
XCr3 VR VSS sky130_fd_pr__cap_mim_m3_1 w=7.825 l=7.825
XCr4 VR VSS sky130_fd_pr__cap_mim_m3_1 w=7.825 l=7.825
XCs1 VS VSS sky130_fd_pr__cap_mim_m3_1 w=7.825 l=7.825
XCs2 VS VSS sky130_fd_pr__cap_mim_m3_1 w=7.825 l=7.825
XCs3 VS VSS sky130_fd_pr__cap_mim_m3_1 w=7.825 l=7.825
XCs4 VS VSS sky130_fd_pr__cap_mim_m3_1 w=7.825 l=7.825
.ends sample_hold
