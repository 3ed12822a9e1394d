locds frame in the shape of the column testbench
.subckt locds VDD VSS IBIAS PDI RSTI RDI TXI SELI SHRI SHSI BHI T0 T1 T2 T3 T4 PHOTO COL OUTR OUTS
xpix VDD RD RST TX SEL PHOTO COL VSS pixel
xload COL VBN PD PDB VSS column_load
xbias VDD IBIAS PD PDB BH BHB VBN VBP VSS bias
xbuf VDD VR VS OUTR OUTS VBP PD PDB VSS buffer_pair
xtrim VDD VBP PD OUTR OUTS T0 T1 T2 T3 T4 VSS trim_dac
.ends locds
xdut VDD 0 IBIAS PDI RSTI RDI TXI SELI SHRI SHSI BHI T0 T1 T2 T3 T4 PHOTO COL OUTR OUTS locds
