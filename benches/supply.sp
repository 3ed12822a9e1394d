locds supply: mean supply current over steady rows, bias input included

.include column.inc

Iq 0 Q PWL(0 0 {trow1+trow+qon*tclk} 0 {trow1+trow+qon*tclk+1n} {0.5*qfull*1e-15/(4*tclk)}
+ {trow1+trow+qoff*tclk} {0.5*qfull*1e-15/(4*tclk)} {trow1+trow+qoff*tclk+1n} 0)

.tran 0.5n {trow1+3*trow} 0 5n

* rows 2 and 3, the first row after wake left out
.meas tran supply_current_ua avg par('1e6*(i(vib)-i(vdd))') from={trow1+trow} to={trow1+3*trow}
.meas tran bias_current_ua avg par('1e6*i(vib)') from={trow1+trow} to={trow1+3*trow}

.control
set num_threads=1
.endc
.end
