* two locds columns side by side, sharing the lines that cross the strip

.subckt locds_pair VDD VSS IBIAS PDI RSTI RDI TXI SELI SHRI SHSI BHI
+ T0_0 T1_0 T2_0 T3_0 T4_0 PHOTO_0 COL_0 OUTR_0 OUTS_0
+ T0_1 T1_1 T2_1 T3_1 T4_1 PHOTO_1 COL_1 OUTR_1 OUTS_1
xcol0 VDD VSS IBIAS PDI RSTI RDI TXI SELI SHRI SHSI BHI T0_0 T1_0 T2_0 T3_0 T4_0 PHOTO_0 COL_0 OUTR_0 OUTS_0 locds
xcol1 VDD VSS IBIAS PDI RSTI RDI TXI SELI SHRI SHSI BHI T0_1 T1_1 T2_1 T3_1 T4_1 PHOTO_1 COL_1 OUTR_1 OUTS_1 locds
.ends locds_pair
