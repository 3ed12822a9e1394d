locds readout: wake from power-down, then a dark row and rows at half and all of qfull

.include column.inc

* half and all of qfull, loaded before each transfer
Iq 0 Q PWL(0 0 {trow1+trow+qon*tclk} 0 {trow1+trow+qon*tclk+1n} {0.5*qfull*1e-15/(4*tclk)} {trow1+trow+qoff*tclk} {0.5*qfull*1e-15/(4*tclk)}
+ {trow1+trow+qoff*tclk+1n} 0 {trow1+2*trow+qon*tclk} 0 {trow1+2*trow+qon*tclk+1n} {qfull*1e-15/(4*tclk)} {trow1+2*trow+qoff*tclk} {qfull*1e-15/(4*tclk)}
+ {trow1+2*trow+qoff*tclk+1n} 0)

.tran 0.5n {trow1+3*trow+4*tclk} 0 5n

* idle supply before the frame request
.meas tran idle_current_na avg par('1e9*(i(vib)-i(vdd))') from=500n to={twake-100n}

* each row: FD at the end of SHR and SHS, CDS output late in the valid window
.meas tran fdr1 find v(xdut.xpix.fd) at={trow1+shr_end*tclk}
.meas tran fds1 find v(xdut.xpix.fd) at={trow1+shs_end*tclk}
.meas tran cds1 avg v(cds) from={trow1+70*tclk} to={trow1+79*tclk}
.meas tran fdr2 find v(xdut.xpix.fd) at={trow1+trow+shr_end*tclk}
.meas tran fds2 find v(xdut.xpix.fd) at={trow1+trow+shs_end*tclk}
.meas tran cds2 avg v(cds) from={trow1+trow+70*tclk} to={trow1+trow+79*tclk}
.meas tran fdr3 find v(xdut.xpix.fd) at={trow1+2*trow+shr_end*tclk}
.meas tran fds3 find v(xdut.xpix.fd) at={trow1+2*trow+shs_end*tclk}
.meas tran cds3 avg v(cds) from={trow1+2*trow+70*tclk} to={trow1+2*trow+79*tclk}

* headroom at ss: follower source to VDD at the reset level, and the column at reset and in the full row
.meas tran outr_reset avg v(outr) from={trow1+70*tclk} to={trow1+79*tclk}
.meas tran headroom_v param='vdd-outr_reset'
.meas tran col_reset find v(col) at={trow1+shr_end*tclk}
.meas tran col_full find v(col) at={trow1+2*trow+shs_end*tclk}

* worst excursion of the control lines beyond either rail, never below zero
Bline_high line_high 0 V = max(max(max(v(xdut.rst), v(xdut.rd)), max(v(xdut.tx), v(xdut.sel))), max(max(v(xdut.shr), v(xdut.shs)), max(v(xdut.pd), v(xdut.pdb))))
Bline_low line_low 0 V = min(min(min(v(xdut.rst), v(xdut.rd)), min(v(xdut.tx), v(xdut.sel))), min(min(v(xdut.shr), v(xdut.shs)), min(v(xdut.pd), v(xdut.pdb))))
.meas tran line_max max v(line_high)
.meas tran line_min min v(line_low)
.meas tran line_overshoot_mv param='1e3*max(0, max(line_max-vdd, -line_min))'

.meas tran swing_mv param='1e3*((fdr3-fds3)-(fdr1-fds1))'
.meas tran dark_mv param='1e3*cds1'
.meas tran mid_mv param='1e3*cds2'
.meas tran full_mv param='1e3*cds3'
.meas tran cds_gain param='(cds3-cds1)/((fdr3-fds3)-(fdr1-fds1))'

.control
set num_threads=1
.endc
.end
