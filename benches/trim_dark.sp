locds trim: the first dark row after wake, read late in the row

.include column.inc

* offset window over the last cycles of row 1
.param tread={trow1+(row_cycles-10)*tclk} tlast={trow1+(row_cycles-1)*tclk}

* Row 1 already reads within 0.06 mV of a settled row, so the run stops 10 ns past its window.
* The margin keeps the window's end inside the run when the stop time rounds down.
.tran 0.5n {tlast+10n} 0 5n
.save v(outr) v(outs) v(cds) v(xdut.xpix.fd)

.meas tran outr_late avg v(outr) from={tread} to={tlast}
.meas tran outs_late avg v(outs) from={tread} to={tlast}
.meas tran dark avg v(cds) from={tread} to={tlast}
* avg quietly shortens a window that the run cuts, and find fails there instead
.meas tran window_end find v(outr) at={tlast}
.meas tran fd_shr find v(xdut.xpix.fd) at={trow1+shr_end*tclk}
.meas tran fd_shs find v(xdut.xpix.fd) at={trow1+shs_end*tclk}
.end
