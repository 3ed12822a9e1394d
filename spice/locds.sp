* locds column: the seven blocks wired as drawn in the top cell

.subckt locds VDD VSS IBIAS PDI RSTI RDI TXI SELI SHRI SHSI BHI T0 T1 T2 T3 T4 PHOTO COL OUTR OUTS
xdrv VDD RSTI RDI TXI SELI SHRI SHSI PDI BHI RST RD TX SEL SHR SHS PD PDB BH BHB VSS drivers
xpix VDD RD RST TX SEL PHOTO COL VSS pixel
xload COL VBN PD PDB VSS column_load
xbias VDD IBIAS PD PDB BH BHB VBN VBP VSS bias
xsh COL SHR SHS VR VS VSS sample_hold
xbuf VDD VR VS OUTR OUTS VBP PD PDB VSS buffer_pair
xtrim VDD VBP PD OUTR OUTS T0 T1 T2 T3 T4 VSS trim_dac
.ends locds

* wiring between the blocks
* The benches that simulate the blocks extracted one by one set wiring = 1. The extraction of the whole top
* cell holds this wiring already, so its benches set wiring = 0. Each load is the net's capacitance in
* `signoff extract signoff/macro.toml locds` less its capacitance in the blocks' own extractions, coupling
* to other nets included, rounded up.
.subckt locds_wiring RST RD TX SEL SHR SHS PD PDB BH BHB VBN VBP VR VS OUTR OUTS COL VSS
Cwrst RST VSS 11f m={wiring}
Cwrd RD VSS 8f m={wiring}
Cwtx TX VSS 11f m={wiring}
Cwsel SEL VSS 7f m={wiring}
Cwshr SHR VSS 11f m={wiring}
Cwshs SHS VSS 10f m={wiring}
Cwpd PD VSS 52f m={wiring}
Cwpdb PDB VSS 28f m={wiring}
Cwbh BH VSS 7f m={wiring}
Cwbhb BHB VSS 7f m={wiring}
Cwvbn VBN VSS 7f m={wiring}
Cwvbp VBP VSS 34f m={wiring}
Cwvr VR VSS 2f m={wiring}
Cwvs VS VSS 8f m={wiring}
Cwoutr OUTR VSS 9f m={wiring}
Cwouts OUTS VSS 9f m={wiring}
Cwcol COL VSS 11f m={wiring}
.ends locds_wiring
