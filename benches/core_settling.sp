locds core settling: the extracted hold, buffers and trim fed from a column-line source, against the same rows stretched eight times

.include ../build/row_timing.inc
.param trow={row_cycles*tclk} tslowclk={8*tclk} tsrow={row_cycles*tslowclk} tedge=20n
* reset and full-row column levels, and source resistance about 1/gm of the pixel follower
* VDD - 1.2 V lies above the readout bench's reset level at every corner (0.48 V at tt, 0.25 V at ss,
* 0.75 V at ff), so the hold switches have no more drive here than in the column
.param vreset={vdd-1.2} vfull={vreset-0.2} rsource=3k
* full, dark and full rows at 20 MHz, then the same three rows on a clock eight times slower
.param row1=100n row2={row1+trow} row3={row2+trow} slow1={row3+trow} slow2={slow1+tsrow} slow3={slow2+tsrow}

Vdd VDD 0 {vdd}

* bench bias mirror for VBP, 10 uA into a PMOS diode of half a follower source
Iref VBP 0 10u
XMdp VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* static power-down pins and trim code 16 through pin resistance
Vpd pds 0 0
Rpd pds PD 1k
Vpdb pdbs 0 {vdd}
Rpdb pdbs PDB 1k
Vt0 t0s 0 0
Vt4 t4s 0 {vdd}
Rt0 t0s T0 1k
Rt1 t0s T1 1k
Rt2 t0s T2 1k
Rt3 t0s T3 1k
Rt4 t4s T4 1k

* column line: the reset level from cycle 0, the full-row level from the transfer of a full row
Vcol cols 0 PWL(0 {vfull} {row1} {vfull} {row1+tedge} {vreset} {row1+tx_first*tclk} {vreset} {row1+tx_first*tclk+tedge} {vfull}
+ {row2} {vfull} {row2+tedge} {vreset}
+ {row3+tx_first*tclk} {vreset} {row3+tx_first*tclk+tedge} {vfull}
+ {slow1} {vfull} {slow1+tedge} {vreset} {slow1+tx_first*tslowclk} {vreset} {slow1+tx_first*tslowclk+tedge} {vfull}
+ {slow2} {vfull} {slow2+tedge} {vreset}
+ {slow3+tx_first*tslowclk} {vreset} {slow3+tx_first*tslowclk+tedge} {vfull})
Rcol cols COL {rsource}
Ccol COL 0 2p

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

* two inverters for each hold control, sized as the column's drivers
XMshr1n SHRB SHRI 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMshr1p SHRB SHRI VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMshr2n SHR SHRB 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMshr2p SHR SHRB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMshs1n SHSB SHSI 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMshs1p SHSB SHSI VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMshs2n SHS SHSB 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMshs2p SHS SHSB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cwshr SHR 0 10f
Cwshs SHS 0 10f

xsh COL SHR SHS VR VS 0 sample_hold
xbuf VDD VR VS OUTR OUTS VBP PD PDB 0 buffer_pair
xtrim VDD VBP PD OUTR OUTS T0 T1 T2 T3 T4 0 trim_dac

* CDS output probe
Bcds CDS 0 V = V(OUTR)-V(OUTS)

* holds as a previous full row left them
.ic v(VR)={vreset} v(VS)={vfull}

* next-stage loads
Coutr OUTR 0 1p
Couts OUTS 0 1p

.tran 0.5n {slow3+tsrow} 0 5n

* CDS output over the last cycle of the dark row after a full one, and of the full row after it
.meas tran dark1 avg v(cds) from={row2+78*tclk} to={row2+79*tclk}
.meas tran full1 avg v(cds) from={row3+78*tclk} to={row3+79*tclk}
.meas tran dark8 avg v(cds) from={slow2+78*tslowclk} to={slow2+79*tslowclk}
.meas tran full8 avg v(cds) from={slow3+78*tslowclk} to={slow3+79*tslowclk}
.meas tran dark_error_mv param='1e3*abs(dark1-dark8)'
.meas tran full_error_mv param='1e3*abs(full1-full8)'
.meas tran settling_error_mv param='max(dark_error_mv, full_error_mv)'

.control
set num_threads=1
.endc
.end
