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
* cell holds this wiring already, so its benches set wiring = 0.
.subckt locds_wiring RST RD TX SEL SHR SHS PD PDB BH BHB VBN VBP VR VS OUTR OUTS VSS
Cwrst RST VSS 15f m={wiring}
Cwrd RD VSS 15f m={wiring}
Cwtx TX VSS 15f m={wiring}
Cwsel SEL VSS 15f m={wiring}
Cwshr SHR VSS 10f m={wiring}
Cwshs SHS VSS 10f m={wiring}
Cwpd PD VSS 20f m={wiring}
Cwpdb PDB VSS 20f m={wiring}
Cwbh BH VSS 10f m={wiring}
Cwbhb BHB VSS 10f m={wiring}
Cwvbn VBN VSS 20f m={wiring}
Cwvbp VBP VSS 20f m={wiring}
Cwvr VR VSS 5f m={wiring}
Cwvs VS VSS 5f m={wiring}
Cwoutr OUTR VSS 10f m={wiring}
Cwouts OUTS VSS 10f m={wiring}
.ends locds_wiring
