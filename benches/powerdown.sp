locds power-down: idle current after a frame, bias input included

.include column.inc

.tran 0.5n {trow1+3*trow+5u} 0 5n

* the frame ends at trow1+3*trow and the column is left to settle for 3 us
.meas tran powerdown_current_na avg par('1e9*(i(vib)-i(vdd))') from={trow1+3*trow+3u} to={trow1+3*trow+5u}
.meas tran vbp_v find v(xdut.vbp) at={trow1+3*trow+4.9u}
.meas tran vbn_v find v(xdut.vbn) at={trow1+3*trow+4.9u}
.meas tran outr_v find v(outr) at={trow1+3*trow+4.9u}
.meas tran outs_v find v(outs) at={trow1+3*trow+4.9u}
.meas tran pd_v find v(xdut.pd) at={trow1+3*trow+4.9u}
.meas tran pdb_v find v(xdut.pdb) at={trow1+3*trow+4.9u}
.meas tran ibias_na avg par('1e9*i(vib)') from={trow1+3*trow+3u} to={trow1+3*trow+5u}

.control
set num_threads=1
.endc
.end
