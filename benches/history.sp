locds reset history: a full row read after a full row and after a dark row

* the eleven-row frame, stopped after row 4; ngspice keeps the first .model of a name
.model sequencer_logic d_cosim(simulation="ivlng" delay=100p sim_args=["$ROOT/build/sequencer_rows11.vvp"])
.include column.inc

* rows: full, full, dark, full
.param qcur={qfull*1e-15/(4*tclk)}
Iq 0 Q PWL(0 0 {trow1+qon*tclk} 0 {trow1+qon*tclk+1n} {qcur} {trow1+qoff*tclk} {qcur} {trow1+qoff*tclk+1n} 0
+ {trow1+trow+qon*tclk} 0 {trow1+trow+qon*tclk+1n} {qcur} {trow1+trow+qoff*tclk} {qcur} {trow1+trow+qoff*tclk+1n} 0
+ {trow1+3*trow+qon*tclk} 0 {trow1+3*trow+qon*tclk+1n} {qcur} {trow1+3*trow+qoff*tclk} {qcur} {trow1+3*trow+qoff*tclk+1n} 0)

.tran 0.5n {trow1+4*trow} 0 5n

* FD at the end of SHR, and the CDS output late in the valid window
.meas tran fdr2 find v(xdut.xpix.fd) at={trow1+trow+shr_end*tclk}
.meas tran fdr3 find v(xdut.xpix.fd) at={trow1+2*trow+shr_end*tclk}
.meas tran fdr4 find v(xdut.xpix.fd) at={trow1+3*trow+shr_end*tclk}
.meas tran cds2 avg v(cds) from={trow1+trow+70*tclk} to={trow1+trow+79*tclk}
.meas tran cds3 avg v(cds) from={trow1+2*trow+70*tclk} to={trow1+2*trow+79*tclk}
.meas tran cds4 avg v(cds) from={trow1+3*trow+70*tclk} to={trow1+3*trow+79*tclk}

.meas tran full_after_full_mv param='1e3*cds2'
.meas tran full_after_dark_mv param='1e3*cds4'
.meas tran reset_shift_mv param='1e3*(fdr4-fdr2)'
.meas tran reset_history_mv param='1e3*abs(cds4-cds2)'

.control
set num_threads=1
.endc
.end
