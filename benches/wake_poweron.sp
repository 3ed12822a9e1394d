locds wake: rows 1 to 3 of the first frame after power-on, with both holds discharged

.include column.inc

.param tfirst={trow1}

* photocharge qfull in every row
.param qcur={qfull*1e-15/(4*tclk)}
Iq 0 Q PWL(0 0 {tfirst+qon*tclk} 0 {tfirst+qon*tclk+1n} {qcur} {tfirst+qoff*tclk} {qcur} {tfirst+qoff*tclk+1n} 0
+ {tfirst+trow+qon*tclk} 0 {tfirst+trow+qon*tclk+1n} {qcur} {tfirst+trow+qoff*tclk} {qcur} {tfirst+trow+qoff*tclk+1n} 0
+ {tfirst+2*trow+qon*tclk} 0 {tfirst+2*trow+qon*tclk+1n} {qcur} {tfirst+2*trow+qoff*tclk} {qcur} {tfirst+2*trow+qoff*tclk+1n} 0)

.tran 0.5n {tfirst+3*trow} 0 5n

.meas tran idle_current_na avg par('1e9*(i(vib)-i(vdd))') from=500n to={twake-100n}

* the holds as the power-down leaves them, and the wake
.meas tran vr_wake find v(xdut.vr) at={twake-tclk}
.meas tran vs_wake find v(xdut.vs) at={twake-tclk}
.meas tran pd_fall when v(xdut.pd)='vdd/2' fall=1

.include wake_rows.inc

.control
set num_threads=1
.endc
.end
