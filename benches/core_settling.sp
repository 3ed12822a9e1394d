locds core settling: the extracted hold, buffers and trim fed from the column's own pixel, sink and drivers, against the same rows stretched eight times

.include ../build/row_timing.inc
.param trow={row_cycles*tclk} tslowclk={8*tclk} tsrow={row_cycles*tslowclk}
* full, dark and full rows at 20 MHz, then the same three rows on a clock eight times slower
.param row1=100n row2={row1+trow} row3={row2+trow} slow1={row3+trow} slow2={slow1+tsrow} slow3={slow2+tsrow}

Vdd VDD 0 {vdd}

* bench bias mirror for VBP, 10 uA into a PMOS diode of half a follower source
Iref VBP 0 10u
XMdp VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* static row select and power-down inputs, and trim code 16, through pin resistance
Rseli VDD SELI 1k
Rpdi 0 PDI 1k
* the bench diodes carry no bias hold
Rbhi 0 BHI 1k
Vt0 t0s 0 0
Vt4 t4s 0 {vdd}
Rt0 t0s T0 1k
Rt1 t0s T1 1k
Rt2 t0s T2 1k
Rt3 t0s T3 1k
Rt4 t4s T4 1k

* column line from the column's own pixel and sink, so that its reset level and source impedance follow
* process, supply and temperature; the sink's gate comes from a bench diode at 5 uA
.include ../spice/pixel.sp
.include ../spice/column_load.sp
.include ../spice/drivers.sp
.include photodiode.sp
xpix VDD RD RST TX SEL PHOTO COL 0 pixel
xpd PHOTO TX xpix.fd Q 0 photodiode vpin=0.4
xload COL VBN PD PDB 0 column_load
Ccol COL 0 2p

Ibn VDD VBN 5u
XMdn VBN VBN 0 0 sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
Cwvbn VBN 0 20f

* photocharge of a full row in fC, loaded before each transfer of rows 1 and 3
.param qfull=0.315 qfast={qfull*1e-15/(4*tclk)} qslow={qfull*1e-15/(4*tslowclk)}
Iq 0 Q PWL(0 0 {row1+qon*tclk} 0 {row1+qon*tclk+1n} {qfast} {row1+qoff*tclk} {qfast} {row1+qoff*tclk+1n} 0
+ {row3+qon*tclk} 0 {row3+qon*tclk+1n} {qfast} {row3+qoff*tclk} {qfast} {row3+qoff*tclk+1n} 0
+ {slow1+qon*tslowclk} 0 {slow1+qon*tslowclk+1n} {qslow} {slow1+qoff*tslowclk} {qslow} {slow1+qoff*tslowclk+1n} 0
+ {slow3+qon*tslowclk} 0 {slow3+qon*tslowclk+1n} {qslow} {slow3+qoff*tslowclk} {qslow} {slow3+qoff*tslowclk+1n} 0)

* FD flushed from cycle 60 (RST high, RD low) and before the first row, reset in cycles 0 and 1
* RST and TX keep their fast widths in the slow rows, since a longer soft reset ends at another FD level.
* The flush is stretched with the rest of the row.
.param trst={reset_end*tclk} ttx={(tx_end-tx_first)*tclk}
Vrst rsts 0 PWL(0 {vdd} {row1+trst} {vdd} {row1+trst+1n} 0
+ {row1+flush_first*tclk} 0 {row1+flush_first*tclk+1n} {vdd} {row2+trst} {vdd} {row2+trst+1n} 0
+ {row2+flush_first*tclk} 0 {row2+flush_first*tclk+1n} {vdd} {row3+trst} {vdd} {row3+trst+1n} 0
+ {row3+flush_first*tclk} 0 {row3+flush_first*tclk+1n} {vdd} {slow1+trst} {vdd} {slow1+trst+1n} 0
+ {slow1+flush_first*tslowclk} 0 {slow1+flush_first*tslowclk+1n} {vdd} {slow2+trst} {vdd} {slow2+trst+1n} 0
+ {slow2+flush_first*tslowclk} 0 {slow2+flush_first*tslowclk+1n} {vdd} {slow3+trst} {vdd} {slow3+trst+1n} 0
+ {slow3+flush_first*tslowclk} 0 {slow3+flush_first*tslowclk+1n} {vdd})
Vrd rds 0 PWL(0 0 {row1} 0 {row1+1n} {vdd}
+ {row1+flush_first*tclk} {vdd} {row1+flush_first*tclk+1n} 0 {row2} 0 {row2+1n} {vdd}
+ {row2+flush_first*tclk} {vdd} {row2+flush_first*tclk+1n} 0 {row3} 0 {row3+1n} {vdd}
+ {row3+flush_first*tclk} {vdd} {row3+flush_first*tclk+1n} 0 {slow1} 0 {slow1+1n} {vdd}
+ {slow1+flush_first*tslowclk} {vdd} {slow1+flush_first*tslowclk+1n} 0 {slow2} 0 {slow2+1n} {vdd}
+ {slow2+flush_first*tslowclk} {vdd} {slow2+flush_first*tslowclk+1n} 0 {slow3} 0 {slow3+1n} {vdd}
+ {slow3+flush_first*tslowclk} {vdd} {slow3+flush_first*tslowclk+1n} 0)
Vtx txs 0 PWL(0 0
+ {row1+tx_first*tclk} 0 {row1+tx_first*tclk+1n} {vdd} {row1+tx_first*tclk+ttx} {vdd} {row1+tx_first*tclk+ttx+1n} 0
+ {row2+tx_first*tclk} 0 {row2+tx_first*tclk+1n} {vdd} {row2+tx_first*tclk+ttx} {vdd} {row2+tx_first*tclk+ttx+1n} 0
+ {row3+tx_first*tclk} 0 {row3+tx_first*tclk+1n} {vdd} {row3+tx_first*tclk+ttx} {vdd} {row3+tx_first*tclk+ttx+1n} 0
+ {slow1+tx_first*tslowclk} 0 {slow1+tx_first*tslowclk+1n} {vdd} {slow1+tx_first*tslowclk+ttx} {vdd} {slow1+tx_first*tslowclk+ttx+1n} 0
+ {slow2+tx_first*tslowclk} 0 {slow2+tx_first*tslowclk+1n} {vdd} {slow2+tx_first*tslowclk+ttx} {vdd} {slow2+tx_first*tslowclk+ttx+1n} 0
+ {slow3+tx_first*tslowclk} 0 {slow3+tx_first*tslowclk+1n} {vdd} {slow3+tx_first*tslowclk+ttx} {vdd} {slow3+tx_first*tslowclk+ttx+1n} 0)
Rrst rsts RSTI 1k
Rrd rds RDI 1k
Rtx txs TXI 1k

* the column's line drivers, with the wire loads of the top level
xdrv VDD RSTI RDI TXI SELI SHRI SHSI PDI BHI RST RD TX SEL SHR SHS PD PDB BH BHB 0 drivers
Cwrst RST 0 15f
Cwrd RD 0 15f
Cwtx TX 0 15f
Cwsel SEL 0 15f
Cwshr SHR 0 10f
Cwshs SHS 0 10f
Cwpd PD 0 20f
Cwpdb PDB 0 20f

* SHR and SHS windows of each row
Vshr shrs 0 PWL(0 0
+ {row1+shr_first*tclk} 0 {row1+shr_first*tclk+1n} {vdd} {row1+shr_end*tclk} {vdd} {row1+shr_end*tclk+1n} 0
+ {row2+shr_first*tclk} 0 {row2+shr_first*tclk+1n} {vdd} {row2+shr_end*tclk} {vdd} {row2+shr_end*tclk+1n} 0
+ {row3+shr_first*tclk} 0 {row3+shr_first*tclk+1n} {vdd} {row3+shr_end*tclk} {vdd} {row3+shr_end*tclk+1n} 0
+ {slow1+shr_first*tslowclk} 0 {slow1+shr_first*tslowclk+1n} {vdd} {slow1+shr_end*tslowclk} {vdd} {slow1+shr_end*tslowclk+1n} 0
+ {slow2+shr_first*tslowclk} 0 {slow2+shr_first*tslowclk+1n} {vdd} {slow2+shr_end*tslowclk} {vdd} {slow2+shr_end*tslowclk+1n} 0
+ {slow3+shr_first*tslowclk} 0 {slow3+shr_first*tslowclk+1n} {vdd} {slow3+shr_end*tslowclk} {vdd} {slow3+shr_end*tslowclk+1n} 0)
Vshs shss 0 PWL(0 0
+ {row1+shs_first*tclk} 0 {row1+shs_first*tclk+1n} {vdd} {row1+shs_end*tclk} {vdd} {row1+shs_end*tclk+1n} 0
+ {row2+shs_first*tclk} 0 {row2+shs_first*tclk+1n} {vdd} {row2+shs_end*tclk} {vdd} {row2+shs_end*tclk+1n} 0
+ {row3+shs_first*tclk} 0 {row3+shs_first*tclk+1n} {vdd} {row3+shs_end*tclk} {vdd} {row3+shs_end*tclk+1n} 0
+ {slow1+shs_first*tslowclk} 0 {slow1+shs_first*tslowclk+1n} {vdd} {slow1+shs_end*tslowclk} {vdd} {slow1+shs_end*tslowclk+1n} 0
+ {slow2+shs_first*tslowclk} 0 {slow2+shs_first*tslowclk+1n} {vdd} {slow2+shs_end*tslowclk} {vdd} {slow2+shs_end*tslowclk+1n} 0
+ {slow3+shs_first*tslowclk} 0 {slow3+shs_first*tslowclk+1n} {vdd} {slow3+shs_end*tslowclk} {vdd} {slow3+shs_end*tslowclk+1n} 0)
Rshr shrs SHRI 1k
Rshs shss SHSI 1k

xsh COL SHR SHS VR VS 0 sample_hold
xbuf VDD VR VS OUTR OUTS VBP PD PDB 0 buffer_pair
xtrim VDD VBP PD OUTR OUTS T0 T1 T2 T3 T4 0 trim_dac

* CDS output probe
Bcds CDS 0 V = V(OUTR)-V(OUTS)

* next-stage loads
Coutr OUTR 0 1p
Couts OUTS 0 1p

.tran 0.5n {slow3+tsrow} 0 5n

* CDS output over the last cycle of the dark row after a full one, and of the full row after it
.meas tran dark1 avg v(cds) from={row2+78*tclk} to={row2+79*tclk}
.meas tran full1 avg v(cds) from={row3+78*tclk} to={row3+79*tclk}
.meas tran dark8 avg v(cds) from={slow2+78*tslowclk} to={slow2+79*tslowclk}
.meas tran full8 avg v(cds) from={slow3+78*tslowclk} to={slow3+79*tslowclk}

* FD as each hold opens
.meas tran fdr_dark1 find v(xpix.fd) at={row2+shr_end*tclk}
.meas tran fds_dark1 find v(xpix.fd) at={row2+shs_end*tclk}
.meas tran fdr_full1 find v(xpix.fd) at={row3+shr_end*tclk}
.meas tran fds_full1 find v(xpix.fd) at={row3+shs_end*tclk}
.meas tran fdr_dark8 find v(xpix.fd) at={slow2+shr_end*tslowclk}
.meas tran fds_dark8 find v(xpix.fd) at={slow2+shs_end*tslowclk}
.meas tran fdr_full8 find v(xpix.fd) at={slow3+shr_end*tslowclk}
.meas tran fds_full8 find v(xpix.fd) at={slow3+shs_end*tslowclk}

* column at the end of SHR in the dark row and at the end of SHS in the full row
.meas tran col_reset find v(col) at={row2+shr_end*tclk}
.meas tran col_full find v(col) at={row3+shs_end*tclk}
.meas tran col_swing_mv param='1e3*(col_reset-col_full)'

* error against the slow rows' straight line through FD's own change between the hold instants
* FD leaks while the holds are open (0.33 mV/us in signoff sim signoff/core.toml core_settling --corner ff), and the
* slow rows wait eight times longer between SHR and SHS, so a plain difference would count the leak as settling.
.meas tran gain8 param='(full8-dark8)/((fdr_full8-fds_full8)-(fdr_dark8-fds_dark8))'
.meas tran offset8 param='dark8-gain8*(fdr_dark8-fds_dark8)'
.meas tran dark_error_mv param='1e3*abs(dark1-gain8*(fdr_dark1-fds_dark1)-offset8)'
.meas tran full_error_mv param='1e3*abs(full1-gain8*(fdr_full1-fds_full1)-offset8)'
.meas tran settling_error_mv param='max(dark_error_mv, full_error_mv)'

* the plain difference, for reference
.meas tran settling_raw_mv param='1e3*max(abs(full1-full8), abs(dark1-dark8))'

.control
set num_threads=1
.endc
.end
