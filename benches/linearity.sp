locds linearity: photocharge sweep in eighths of the 0.2 V sense-node swing, and a 0.25 V over-range point

* an eleven-row frame; ngspice keeps the first .model of a name, so this one stands over column.inc's
.model sequencer_logic d_cosim(simulation="ivlng" delay=100p sim_args=["$ROOT/build/sequencer_rows11.vvp"])
.include column.inc

* row 1 is dark and left out; rows 2 to 10 take 0 to 8 eighths of full scale, row 11 ten eighths
.param qunit={qfull*1e-15/8/(4*tclk)}
Iq 0 Q PWL(0 0
+ {trow1+2*trow+4*tclk} 0 {trow1+2*trow+4*tclk+1n} {1*qunit} {trow1+2*trow+8*tclk} {1*qunit} {trow1+2*trow+8*tclk+1n} 0
+ {trow1+3*trow+4*tclk} 0 {trow1+3*trow+4*tclk+1n} {2*qunit} {trow1+3*trow+8*tclk} {2*qunit} {trow1+3*trow+8*tclk+1n} 0
+ {trow1+4*trow+4*tclk} 0 {trow1+4*trow+4*tclk+1n} {3*qunit} {trow1+4*trow+8*tclk} {3*qunit} {trow1+4*trow+8*tclk+1n} 0
+ {trow1+5*trow+4*tclk} 0 {trow1+5*trow+4*tclk+1n} {4*qunit} {trow1+5*trow+8*tclk} {4*qunit} {trow1+5*trow+8*tclk+1n} 0
+ {trow1+6*trow+4*tclk} 0 {trow1+6*trow+4*tclk+1n} {5*qunit} {trow1+6*trow+8*tclk} {5*qunit} {trow1+6*trow+8*tclk+1n} 0
+ {trow1+7*trow+4*tclk} 0 {trow1+7*trow+4*tclk+1n} {6*qunit} {trow1+7*trow+8*tclk} {6*qunit} {trow1+7*trow+8*tclk+1n} 0
+ {trow1+8*trow+4*tclk} 0 {trow1+8*trow+4*tclk+1n} {7*qunit} {trow1+8*trow+8*tclk} {7*qunit} {trow1+8*trow+8*tclk+1n} 0
+ {trow1+9*trow+4*tclk} 0 {trow1+9*trow+4*tclk+1n} {8*qunit} {trow1+9*trow+8*tclk} {8*qunit} {trow1+9*trow+8*tclk+1n} 0
+ {trow1+10*trow+4*tclk} 0 {trow1+10*trow+4*tclk+1n} {10*qunit} {trow1+10*trow+8*tclk} {10*qunit} {trow1+10*trow+8*tclk+1n} 0)

.tran 0.5n {trow1+11*trow} 0 5n

* CDS output late in each row
.meas tran y0 avg v(cds) from={trow1+1*trow+70*tclk} to={trow1+1*trow+79*tclk}
.meas tran y1 avg v(cds) from={trow1+2*trow+70*tclk} to={trow1+2*trow+79*tclk}
.meas tran y2 avg v(cds) from={trow1+3*trow+70*tclk} to={trow1+3*trow+79*tclk}
.meas tran y3 avg v(cds) from={trow1+4*trow+70*tclk} to={trow1+4*trow+79*tclk}
.meas tran y4 avg v(cds) from={trow1+5*trow+70*tclk} to={trow1+5*trow+79*tclk}
.meas tran y5 avg v(cds) from={trow1+6*trow+70*tclk} to={trow1+6*trow+79*tclk}
.meas tran y6 avg v(cds) from={trow1+7*trow+70*tclk} to={trow1+7*trow+79*tclk}
.meas tran y7 avg v(cds) from={trow1+8*trow+70*tclk} to={trow1+8*trow+79*tclk}
.meas tran y8 avg v(cds) from={trow1+9*trow+70*tclk} to={trow1+9*trow+79*tclk}
.meas tran y10 avg v(cds) from={trow1+10*trow+70*tclk} to={trow1+10*trow+79*tclk}

* sense-node swing of the full-scale row, FD between the ends of SHR and SHS
.meas tran fdr8 find v(xdut.xpix.fd) at={trow1+9*trow+shr_end*tclk}
.meas tran fds8 find v(xdut.xpix.fd) at={trow1+9*trow+shs_end*tclk}
.meas tran swing_mv param='1e3*(fdr8-fds8)'

* least-squares line over x = 0 to 8 eighths: slope = sum((i-4)*yi)/60 per eighth
.meas tran slope param='(-4*y0-3*y1-2*y2-y3+y5+2*y6+3*y7+4*y8)/60'
.meas tran mean param='(y0+y1+y2+y3+y4+y5+y6+y7+y8)/9'
.meas tran fullscale param='8*slope'
.meas tran d0 param='abs(y0-mean+4*slope)'
.meas tran d1 param='abs(y1-mean+3*slope)'
.meas tran d2 param='abs(y2-mean+2*slope)'
.meas tran d3 param='abs(y3-mean+slope)'
.meas tran d4 param='abs(y4-mean)'
.meas tran d5 param='abs(y5-mean-slope)'
.meas tran d6 param='abs(y6-mean-2*slope)'
.meas tran d7 param='abs(y7-mean-3*slope)'
.meas tran d8 param='abs(y8-mean-4*slope)'
.meas tran nonlinearity_pct param='100*max(max(max(d0,d1),max(d2,d3)),max(max(d4,d5),max(d6,max(d7,d8))))/fullscale'
* over-range point against the same line, for the onset of compression
.meas tran overrange_pct param='100*(y10-mean-6*slope)/fullscale'

.control
set num_threads=1
.endc
.end
