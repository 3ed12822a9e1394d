* 4T pixel: reset, transfer, source follower and row select around the floating diffusion

.subckt pixel VDD RD RST TX SEL PHOTO COL VSS
* soft reset from RD, which is held low first so that every reset starts from an empty FD
* lvt for headroom; L = 0.5 keeps the off leakage into FD small at ff and 70 C
* FD is a drawn 1 um2 diffusion shared by RST and TX; half that lets the column bootstrap FD further
XMrst RD RST FD VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.5 pd=1.42 ps=3
* transfer gate at minimum area for a small, steady pedestal; its source is the bench photodiode, so no junction there
XMtx FD TX PHOTO VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.5 as=0 pd=3 ps=0
* source follower sized for settling: SHS opens 300 ns after TX, and at 1/0.35 the column pole on 2 pF is
* 3.0 MHz at tt (2.5 MHz at 0.42/0.35), with a Vgs low enough to leave the sink its headroom at full swing
* at ss. The price is FD capacitance, which raises the input noise to 3.3 e- rms at tt (2.7 e- before).
XMsf VDD FD SFS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* row select, wide so that it drops little at 5 uA
XMsel SFS SEL COL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=8.58
.ends pixel
