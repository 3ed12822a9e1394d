locds trim: dark rows after wake, read late in row 2

.include column.inc

.tran 0.5n {trow1+trow+4u} 0 5n
.save v(outr) v(outs) v(cds) v(xdut.xpix.fd)

* row 1 is the first after wake, so the offset is read in row 2
.meas tran outr_late avg v(outr) from={trow1+trow+70*tclk} to={trow1+trow+79*tclk}
.meas tran outs_late avg v(outs) from={trow1+trow+70*tclk} to={trow1+trow+79*tclk}
.meas tran dark avg v(cds) from={trow1+trow+70*tclk} to={trow1+trow+79*tclk}
* avg quietly shortens a window that the run cuts, and find fails there instead
.meas tran window_end find v(outr) at={trow1+trow+79*tclk}
.meas tran fd_shr find v(xdut.xpix.fd) at={trow1+trow+shr_end*tclk}
.meas tran fd_shs find v(xdut.xpix.fd) at={trow1+trow+shs_end*tclk}
.end
