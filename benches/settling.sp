locds settling: dark-to-full and full-to-dark rows against the same rows with every phase stretched eight times

.include column.inc

* a second frame follows on a clock eight times slower
.param tslow={trow1+3*trow+250n} tslowclk={8*tclk} srow1={tslow+tslowclk+lead*tslowclk} srow={80*tslowclk}

* rows: full, dark, full in both frames, so rows 2 and 3 follow a reset from a full row
.param qfull=0.34 qcur={qfull*1e-15/(4*tclk)} qslow={qfull*1e-15/(4*tslowclk)}
Iq 0 Q PWL(0 0 {trow1+4*tclk} 0 {trow1+4*tclk+1n} {qcur} {trow1+8*tclk} {qcur} {trow1+8*tclk+1n} 0
+ {trow1+2*trow+4*tclk} 0 {trow1+2*trow+4*tclk+1n} {qcur} {trow1+2*trow+8*tclk} {qcur} {trow1+2*trow+8*tclk+1n} 0
+ {srow1+4*tslowclk} 0 {srow1+4*tslowclk+1n} {qslow} {srow1+8*tslowclk} {qslow} {srow1+8*tslowclk+1n} 0
+ {srow1+2*srow+4*tslowclk} 0 {srow1+2*srow+4*tslowclk+1n} {qslow} {srow1+2*srow+8*tslowclk} {qslow} {srow1+2*srow+8*tslowclk+1n} 0)

.tran 0.5n {srow1+3*srow} 0 5n

* end of rows 2 and 3
.meas tran dark1 avg par('v(outr)-v(outs)') from={trow1+trow+78*tclk} to={trow1+trow+79*tclk}
.meas tran full1 avg par('v(outr)-v(outs)') from={trow1+2*trow+78*tclk} to={trow1+2*trow+79*tclk}
.meas tran dark8 avg par('v(outr)-v(outs)') from={srow1+srow+78*tslowclk} to={srow1+srow+79*tslowclk}
.meas tran full8 avg par('v(outr)-v(outs)') from={srow1+2*srow+78*tslowclk} to={srow1+2*srow+79*tslowclk}

.meas tran full_error_mv param='1e3*abs(full1-full8)'
.meas tran dark_error_mv param='1e3*abs(dark1-dark8)'
.meas tran settling_error_mv param='max(full_error_mv, dark_error_mv)'

.control
set num_threads=1
.endc
.end
