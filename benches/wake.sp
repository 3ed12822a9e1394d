locds wake: full-scale rows 1 to 3 after a wake from power-down

.include column.inc

.param qcur={qfull*1e-15/(4*tclk)}
Iq 0 Q PWL(0 0 {trow1+4*tclk} 0 {trow1+4*tclk+1n} {qcur} {trow1+8*tclk} {qcur} {trow1+8*tclk+1n} 0
+ {trow1+trow+4*tclk} 0 {trow1+trow+4*tclk+1n} {qcur} {trow1+trow+8*tclk} {qcur} {trow1+trow+8*tclk+1n} 0
+ {trow1+2*trow+4*tclk} 0 {trow1+2*trow+4*tclk+1n} {qcur} {trow1+2*trow+8*tclk} {qcur} {trow1+2*trow+8*tclk+1n} 0)

.tran 0.5n {trow1+3*trow} 0 5n

.meas tran idle_current_na avg par('1e9*(i(vib)-i(vdd))') from=500n to={twake-100n}
.meas tran pd_fall when v(xdut.pd)='vdd/2' fall=1

* row 3 at the end of its window is the settled output
.meas tran settled avg v(cds) from={trow1+2*trow+78*tclk} to={trow1+2*trow+79*tclk}

* largest excursion of each row over its valid window, cycles 31 to 79
.meas tran high1 max v(cds) from={trow1+valid*tclk} to={trow1+79*tclk}
.meas tran low1 min v(cds) from={trow1+valid*tclk} to={trow1+79*tclk}
.meas tran high2 max v(cds) from={trow1+trow+valid*tclk} to={trow1+trow+79*tclk}
.meas tran low2 min v(cds) from={trow1+trow+valid*tclk} to={trow1+trow+79*tclk}
.meas tran high3 max v(cds) from={trow1+2*trow+valid*tclk} to={trow1+2*trow+79*tclk}
.meas tran low3 min v(cds) from={trow1+2*trow+valid*tclk} to={trow1+2*trow+79*tclk}
.meas tran row1_error_mv param='1e3*max(high1-settled, settled-low1)'
.meas tran row2_error_mv param='1e3*max(high2-settled, settled-low2)'
.meas tran row3_error_mv param='1e3*max(high3-settled, settled-low3)'

* first row within 1 mV over its whole window; with none the division fails, and so does the run
.meas tran first_row param='row1_error_mv < 1 ? 1 : (row2_error_mv < 1 ? 2 : (row3_error_mv < 1 ? 3 : 0))'
.meas tran qualified param='first_row > 0 ? 1 : 0'
.meas tran wake_time_us param='1e6*(trow1+(first_row-1)*trow+valid*tclk-pd_fall)/qualified'

.control
set num_threads=1
.endc
.end
