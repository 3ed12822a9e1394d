* locds column: blocks wired, with estimated wire loads

.subckt locds VDD VSS IBIAS PDI RSTI RDI TXI SELI SHRI SHSI BHI T0 T1 T2 T3 T4 PHOTO COL OUTR OUTS
xdrv VDD RSTI RDI TXI SELI SHRI SHSI PDI BHI RST RD TX SEL SHR SHS PD PDB BH BHB VSS drivers
xpix VDD RD RST TX SEL PHOTO COL VSS pixel
xload COL VBN PD PDB VSS column_load
xbias VDD IBIAS PD PDB BH BHB VBN VBP VSS bias
xsh COL SHR SHS VR VS VSS sample_hold
xbuf VDD VR VS OUTR OUTS VBP PD PDB VSS buffer_pair
xtrim VDD VBP PD OUTR OUTS T0 T1 T2 T3 T4 VSS trim_dac

* row lines across the column pitch
Cwrst RST VSS 15f
Cwrd RD VSS 15f
Cwtx TX VSS 15f
Cwsel SEL VSS 15f
* hold-switch controls and power-down lines
Cwshr SHR VSS 10f
Cwshs SHS VSS 10f
Cwpd PD VSS 20f
Cwpdb PDB VSS 20f
Cwbh BH VSS 10f
Cwbhb BHB VSS 10f
* bias lines
Cwvbn VBN VSS 20f
Cwvbp VBP VSS 20f
* outputs between the drawn buffer pair, the trim DAC and the pins; the wells and block wiring are extracted
Cwoutr OUTR VSS 10f
Cwouts OUTS VSS 10f
* hold wires from sample_hold (VR at its left edge, VS at its right) to buffer_pair, in no extraction until
* the column is drawn whole. Each load stands for 65 um of minimum-width met2 over substrate (78 aF/um) and
* the coupling for 35 um of the two side by side at the minimum 0.14 um space (114 aF/um), from the met2
* figures of Magic's sky130A tech file. Both are longer than a direct route between the cells' edges.
Cwvr VR VSS 5f
Cwvs VS VSS 5f
Cvrvs VR VS 4f
.ends locds
