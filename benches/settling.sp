locds settling: dark-to-full and full-to-dark rows against the same rows with their settling gaps stretched eight times

.include column.inc

* a second frame follows on a clock eight times slower
.param tslow={trow1+3*trow+250n} tslowclk={8*tclk} srow1={tslow+tslowclk+lead*tslowclk} srow={row_cycles*tslowclk}

* rows: full, dark, full in both frames, so rows 2 and 3 follow a reset from a full row
.param qcur={qfull*1e-15/(4*tclk)} qslow={qfull*1e-15/(4*tslowclk)}
Iq 0 Q PWL(0 0 {trow1+qon*tclk} 0 {trow1+qon*tclk+1n} {qcur} {trow1+qoff*tclk} {qcur} {trow1+qoff*tclk+1n} 0
+ {trow1+2*trow+qon*tclk} 0 {trow1+2*trow+qon*tclk+1n} {qcur} {trow1+2*trow+qoff*tclk} {qcur} {trow1+2*trow+qoff*tclk+1n} 0
+ {srow1+qon*tslowclk} 0 {srow1+qon*tslowclk+1n} {qslow} {srow1+qoff*tslowclk} {qslow} {srow1+qoff*tslowclk+1n} 0
+ {srow1+2*srow+qon*tslowclk} 0 {srow1+2*srow+qon*tslowclk+1n} {qslow} {srow1+2*srow+qoff*tslowclk} {qslow} {srow1+2*srow+qoff*tslowclk+1n} 0)

* RST and TX keep their fast widths in the slow frame
* Held eight times longer, they would reset FD to another level and change the transfer. RST is pulled low
* its fast width after RD is released at the row start, TX its fast width after it rose, on the timing and 1 ns
* ramp of a sequencer edge, and each is let go once the sequencer has dropped it. The flush before the row
* is stretched with the rest, since FD sits at the drain level all through it.
* lag: from the clock edge to the sequencer's output edge
.param lag=0.6n rstcut={reset_end*tclk+lag} rstrelease={reset_end*tslowclk+20n}
.param txcut={tx_first*tslowclk+(tx_end-tx_first)*tclk+lag} txrelease={tx_end*tslowclk+20n}
Vrstgate rstgate 0 PWL(0 0
+ {srow1+rstcut} 0 {srow1+rstcut+1n} 1 {srow1+rstrelease} 1 {srow1+rstrelease+1n} 0
+ {srow1+srow+rstcut} 0 {srow1+srow+rstcut+1n} 1 {srow1+srow+rstrelease} 1 {srow1+srow+rstrelease+1n} 0
+ {srow1+2*srow+rstcut} 0 {srow1+2*srow+rstcut+1n} 1 {srow1+2*srow+rstrelease} 1 {srow1+2*srow+rstrelease+1n} 0)
Vtxgate txgate 0 PWL(0 0
+ {srow1+txcut} 0 {srow1+txcut+1n} 1 {srow1+txrelease} 1 {srow1+txrelease+1n} 0
+ {srow1+srow+txcut} 0 {srow1+srow+txcut+1n} 1 {srow1+srow+txrelease} 1 {srow1+srow+txrelease+1n} 0
+ {srow1+2*srow+txcut} 0 {srow1+2*srow+txcut+1n} 1 {srow1+2*srow+txrelease} 1 {srow1+2*srow+txrelease+1n} 0)
* through the 1 kOhm sequencer output, a sink of V/(1k*(1.001-x)) leaves the line at (1.001-x)/1.001 of its level
Brstgate RSTI 0 I = V(RSTI)*V(rstgate)/(1k*(1.001-V(rstgate)))
Btxgate TXI 0 I = V(TXI)*V(txgate)/(1k*(1.001-V(txgate)))

.tran 0.5n {srow1+3*srow} 0 5n

* CDS output late in rows 2 and 3, FD at the ends of SHR and SHS
.meas tran dark1 avg v(cds) from={trow1+trow+78*tclk} to={trow1+trow+79*tclk}
.meas tran full1 avg v(cds) from={trow1+2*trow+78*tclk} to={trow1+2*trow+79*tclk}
.meas tran dark8 avg v(cds) from={srow1+srow+78*tslowclk} to={srow1+srow+79*tslowclk}
.meas tran full8 avg v(cds) from={srow1+2*srow+78*tslowclk} to={srow1+2*srow+79*tslowclk}
.meas tran fdr_dark1 find v(xdut.xpix.fd) at={trow1+trow+shr_end*tclk}
.meas tran fds_dark1 find v(xdut.xpix.fd) at={trow1+trow+shs_end*tclk}
.meas tran fdr_full1 find v(xdut.xpix.fd) at={trow1+2*trow+shr_end*tclk}
.meas tran fds_full1 find v(xdut.xpix.fd) at={trow1+2*trow+shs_end*tclk}
.meas tran fdr_dark8 find v(xdut.xpix.fd) at={srow1+srow+shr_end*tslowclk}
.meas tran fds_dark8 find v(xdut.xpix.fd) at={srow1+srow+shs_end*tslowclk}
.meas tran fdr_full8 find v(xdut.xpix.fd) at={srow1+2*srow+shr_end*tslowclk}
.meas tran fds_full8 find v(xdut.xpix.fd) at={srow1+2*srow+shs_end*tslowclk}

* soft reset (RD released to RST low) and TX widths in both frames, as a check on the gates
.meas tran rst1 trig v(xdut.rd) val={vdd/2} td={trow1+trow-tclk} rise=1 targ v(xdut.rst) val={vdd/2} td={trow1+trow-tclk} fall=1
.meas tran rst8 trig v(xdut.rd) val={vdd/2} td={srow1+srow-tslowclk} rise=1 targ v(xdut.rst) val={vdd/2} td={srow1+srow-tslowclk} fall=1
.meas tran tx1 trig v(xdut.tx) val={vdd/2} rise=2 targ v(xdut.tx) val={vdd/2} fall=2
.meas tran tx8 trig v(xdut.tx) val={vdd/2} rise=5 targ v(xdut.tx) val={vdd/2} fall=5
.meas tran rst_width_ns param='1e9*rst1'
.meas tran rst_width_slow_ns param='1e9*rst8'
.meas tran tx_width_ns param='1e9*tx1'
.meas tran tx_width_slow_ns param='1e9*tx8'

* predicted output from the sampled FD difference, with gain and offset from the slow dark and full rows
.meas tran gain8 param='(full8-dark8)/((fdr_full8-fds_full8)-(fdr_dark8-fds_dark8))'
.meas tran offset8 param='dark8-gain8*(fdr_dark8-fds_dark8)'
.meas tran dark_error_mv param='1e3*abs(dark1-gain8*(fdr_dark1-fds_dark1)-offset8)'
.meas tran full_error_mv param='1e3*abs(full1-gain8*(fdr_full1-fds_full1)-offset8)'
.meas tran settling_error_mv param='max(full_error_mv, dark_error_mv)'

* the same rows compared directly, leakage and reset level included
.meas tran settling_raw_mv param='1e3*max(abs(full1-full8), abs(dark1-dark8))'

.control
set num_threads=1
.endc
.end
