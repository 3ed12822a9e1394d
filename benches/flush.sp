locds flush step: CDS output over the valid window of a flushed dark row and a flushed full row

* the eleven-row frame, stopped after row 2, so both rows are flushed; ngspice keeps the first .model of a name
.model sequencer_logic d_cosim(simulation="ivlng" delay=100p sim_args=["$ROOT/build/sequencer_rows11.vvp"])
.include column.inc

* rows: dark, full
.param qcur={qfull*1e-15/(4*tclk)}
Iq 0 Q PWL(0 0 {trow1+trow+qon*tclk} 0 {trow1+trow+qon*tclk+1n} {qcur} {trow1+trow+qoff*tclk} {qcur} {trow1+trow+qoff*tclk+1n} 0)

.tran 0.5n {trow1+2*trow} 0 5n

* settled output half a cycle before the flush, and its extremes from there to the end of the row
* The window stops 5 ns short of the next row's first clock edge, which is still ahead of any driver.
.param tsettled={(flush_first-0.5)*tclk} tend={row_cycles*tclk-5n}
.meas tran settled1 find v(cds) at={trow1+tsettled}
.meas tran high1 max v(cds) from={trow1+tsettled} to={trow1+tend}
.meas tran low1 min v(cds) from={trow1+tsettled} to={trow1+tend}
.meas tran end1 find v(cds) at={trow1+tend}
.meas tran settled2 find v(cds) at={trow1+trow+tsettled}
.meas tran high2 max v(cds) from={trow1+trow+tsettled} to={trow1+trow+tend}
.meas tran low2 min v(cds) from={trow1+trow+tsettled} to={trow1+trow+tend}
.meas tran end2 find v(cds) at={trow1+trow+tend}

.meas tran dark_mv param='1e3*settled1'
.meas tran full_mv param='1e3*settled2'
.meas tran dark_shift_uv param='1e6*(end1-settled1)'
.meas tran full_shift_uv param='1e6*(end2-settled2)'
.meas tran dark_step_uv param='1e6*max(high1-settled1, settled1-low1)'
.meas tran full_step_uv param='1e6*max(high2-settled2, settled2-low2)'
.meas tran flush_shift_uv param='max(abs(dark_shift_uv), abs(full_shift_uv))'
.meas tran flush_step_uv param='max(dark_step_uv, full_step_uv)'

.control
set num_threads=1
.endc
.end
