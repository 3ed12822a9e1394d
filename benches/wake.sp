locds wake: rows 1 to 3 of a frame after a power-down that follows a frame ending on a dark row

.include column.inc

* power-down between the frames, rounded to whole clocks, one at least
.param tpd={tclk}
.param tdown={trow1+3*trow} tnext={tdown+max(1,floor(tpd/tclk+0.5))*tclk} tfirst={tnext+lead*tclk}

* late bias, off unless tbias_late is positive
* The bench current stops as PD rises between the frames and comes back tbias_late after the measured
* frame's PD falls. PD falls on the clock edge at tnext, the first after the request, where the wake begins.
.param tbias_late=0
.param tbias_stop={tbias_late > 0 ? tdown : 1} tbias_back={tbias_late > 0 ? tnext+tbias_late : 2}

* photocharge qfull in every row but the last of the first frame
.param qcur={qfull*1e-15/(4*tclk)}
Iq 0 Q PWL(0 0 {trow1+qon*tclk} 0 {trow1+qon*tclk+1n} {qcur} {trow1+qoff*tclk} {qcur} {trow1+qoff*tclk+1n} 0
+ {trow1+trow+qon*tclk} 0 {trow1+trow+qon*tclk+1n} {qcur} {trow1+trow+qoff*tclk} {qcur} {trow1+trow+qoff*tclk+1n} 0
+ {tfirst+qon*tclk} 0 {tfirst+qon*tclk+1n} {qcur} {tfirst+qoff*tclk} {qcur} {tfirst+qoff*tclk+1n} 0
+ {tfirst+trow+qon*tclk} 0 {tfirst+trow+qon*tclk+1n} {qcur} {tfirst+trow+qoff*tclk} {qcur} {tfirst+trow+qoff*tclk+1n} 0
+ {tfirst+2*trow+qon*tclk} 0 {tfirst+2*trow+qon*tclk+1n} {qcur} {tfirst+2*trow+qoff*tclk} {qcur} {tfirst+2*trow+qoff*tclk+1n} 0)

.tran 0.5n {tfirst+3*trow} 0 5n

.meas tran idle_current_na avg par('1e9*(i(vib)-i(vdd))') from=500n to={twake-100n}

* the measured frame's wake; the run fails unless the column powered down between the frames
.meas tran pd_rise when v(xdut.pd)='vdd/2' rise=1 td={tdown-tclk}
.meas tran pd_fall when v(xdut.pd)='vdd/2' fall=1 td={tdown-tclk}
.meas tran pd_length_us param='1e6*(pd_fall-pd_rise)'
* current into IBIAS back at half its value after the power-down, and the delay from PD falling
.meas tran bias_back when i(vib)='ibias/2' rise=last td={tdown}
.meas tran bias_delay_ns param='1e9*(bias_back-pd_fall)'
.meas tran col_wake find v(col) at={tnext}

.include wake_rows.inc

.control
set num_threads=1
.endc
.end
