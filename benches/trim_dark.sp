locds trim: the first dark row after wake, read early in its valid window

.include column.inc

* wake two clocks after the reset, as a longer idle before it moves no dark row
.param twake={4*tclk}

* hold starting levels
* The operating point leaves VR and VS near 0 V, and their first sampling step kicks the held VBP through the
* follower sources, which reads 0.3 mV off in row 1. A run therefore starts its holds at the levels that the
* run before it ended on, at the same conditions.
.param vr_start=0.5 vs_start=0.5
.ic v(xdut.vr)={vr_start} v(xdut.vs)={vs_start}

* offset window over cycles valid+2 to valid+11 of row 1; a priming run (prime=1) ends as the samples close
.param prime=0
.param tlast={trow1+(valid+(prime ? 0 : 11))*tclk} tread={tlast-9*tclk}

* the 10 ns margin keeps the window's end inside the run when the stop time rounds down
.tran 0.5n {tlast+10n} 0 5n
.save v(outr) v(outs) v(cds) v(xdut.xpix.fd) v(xdut.vr) v(xdut.vs)

.meas tran outr_late avg v(outr) from={tread} to={tlast}
.meas tran outs_late avg v(outs) from={tread} to={tlast}
.meas tran dark avg v(cds) from={tread} to={tlast}
* avg quietly shortens a window that the run cuts, and find fails there instead
.meas tran window_end find v(outr) at={tlast}
.meas tran fd_shr find v(xdut.xpix.fd) at={trow1+shr_end*tclk}
.meas tran fd_shs find v(xdut.xpix.fd) at={trow1+shs_end*tclk}
.meas tran vr_end find v(xdut.vr) at={tlast}
.meas tran vs_end find v(xdut.vs) at={tlast}
.end
