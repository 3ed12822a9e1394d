locds linearity: photocharge sweep in eighths of a 0.2 V sense-node swing, and a 0.25 V over-range point

* an eleven-row frame; ngspice keeps the first .model of a name, so this one stands over column.inc's
.model sequencer_logic d_cosim(simulation="ivlng" delay=100p sim_args=["$ROOT/build/sequencer_rows11.vvp"])
.include column.inc

* photocharge in eighths of full scale
* Row 1 is read at qfull to calibrate the charge. The control block stops the run after it, sets VSCALE so that
* full scale gives 0.2 V on FD at this corner, and resumes. Rows 2 to 10 then take 0 to 8 eighths, row 11 ten.
.param qunit={qfull*1e-15/8/(4*tclk)}
Veighths eighths 0 PWL(0 0
+ {trow1+qon*tclk} 0 {trow1+qon*tclk+1n} 8 {trow1+qoff*tclk} 8 {trow1+qoff*tclk+1n} 0
+ {trow1+2*trow+qon*tclk} 0 {trow1+2*trow+qon*tclk+1n} 1 {trow1+2*trow+qoff*tclk} 1 {trow1+2*trow+qoff*tclk+1n} 0
+ {trow1+3*trow+qon*tclk} 0 {trow1+3*trow+qon*tclk+1n} 2 {trow1+3*trow+qoff*tclk} 2 {trow1+3*trow+qoff*tclk+1n} 0
+ {trow1+4*trow+qon*tclk} 0 {trow1+4*trow+qon*tclk+1n} 3 {trow1+4*trow+qoff*tclk} 3 {trow1+4*trow+qoff*tclk+1n} 0
+ {trow1+5*trow+qon*tclk} 0 {trow1+5*trow+qon*tclk+1n} 4 {trow1+5*trow+qoff*tclk} 4 {trow1+5*trow+qoff*tclk+1n} 0
+ {trow1+6*trow+qon*tclk} 0 {trow1+6*trow+qon*tclk+1n} 5 {trow1+6*trow+qoff*tclk} 5 {trow1+6*trow+qoff*tclk+1n} 0
+ {trow1+7*trow+qon*tclk} 0 {trow1+7*trow+qon*tclk+1n} 6 {trow1+7*trow+qoff*tclk} 6 {trow1+7*trow+qoff*tclk+1n} 0
+ {trow1+8*trow+qon*tclk} 0 {trow1+8*trow+qon*tclk+1n} 7 {trow1+8*trow+qoff*tclk} 7 {trow1+8*trow+qoff*tclk+1n} 0
+ {trow1+9*trow+qon*tclk} 0 {trow1+9*trow+qon*tclk+1n} 8 {trow1+9*trow+qoff*tclk} 8 {trow1+9*trow+qoff*tclk+1n} 0
+ {trow1+10*trow+qon*tclk} 0 {trow1+10*trow+qon*tclk+1n} 10 {trow1+10*trow+qoff*tclk} 10 {trow1+10*trow+qoff*tclk+1n} 0)
Vscale scale 0 1
Bq 0 Q I = {qunit}*V(eighths)*V(scale)

* a copy of the column sink at the sink's own gate and drain voltages, for its saturation voltage, because
* the extracted column load's devices carry no schematic names
Ecol colcopy 0 COL 0 1
XMsinkcopy colcopy xdut.xload.gate 0 0 sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

.tran 0.5n {trow1+11*trow} 0 5n

* row timing for the control block
* The measures are made there, because ngspice would also evaluate .meas lines at the stop, before most of
* their windows.
.csparam trow1={trow1} trow={trow} tclk={tclk} shr_end={shr_end} shs_end={shs_end}
.csparam tcalibrate={trow1+40*tclk}

.control
set num_threads=1

* calibration row
save all @m.xmsinkcopy.msky130_fd_pr__nfet_01v8[vdsat]
stop when time > $&tcalibrate
run
delete all
let tshr = trow1+shr_end*tclk
let tshs = trow1+shs_end*tclk
meas tran fdr_calibration find v(xdut.xpix.fd) at=$&tshr
meas tran fds_calibration find v(xdut.xpix.fd) at=$&tshs
let charge_scale = 0.2/(fdr_calibration-fds_calibration)
print charge_scale
alter vscale dc = $&charge_scale
resume

* CDS output late in each row
let y = vector(9)
let eighth = 0
while eighth le 8
  let from = trow1+(eighth+1)*trow+70*tclk
  let to = from+9*tclk
  meas tran y$&eighth avg v(cds) from=$&from to=$&to
  let y[eighth] = y$&eighth
  let eighth = eighth+1
end
let from = trow1+10*trow+70*tclk
let to = from+9*tclk
meas tran y10 avg v(cds) from=$&from to=$&to

* sense-node swing of the full-scale row, FD between the ends of SHR and SHS
let tshr = trow1+9*trow+shr_end*tclk
let tshs = trow1+9*trow+shs_end*tclk
meas tran fdr8 find v(xdut.xpix.fd) at=$&tshr
meas tran fds8 find v(xdut.xpix.fd) at=$&tshs
let swing_mv = 1e3*(fdr8-fds8)
print swing_mv

* the sink's drain against its saturation voltage at the full-scale signal sample
meas tran col8 find v(col) at=$&tshs
meas tran vdsat8 find @m.xmsinkcopy.msky130_fd_pr__nfet_01v8[vdsat] at=$&tshs
let sink_margin_mv = 1e3*(col8-vdsat8)
print sink_margin_mv
* a swing more than 2 % from 0.2 V divides the figures below by zero, which fails the run
let calibrated = abs(swing_mv-200) le 4
print calibrated

* least-squares line over 0 to 8 eighths, and the over-range point against it
let eighths = vector(9)
let slope = 9*mean((eighths-4)*y)/60
let line = mean(y)+(eighths-4)*slope
let fullscale = 8*slope/calibrated
let nonlinearity_pct = 100*vecmax(abs(y-line))/fullscale
let overrange_pct = 100*(y10-mean(y)-6*slope)/fullscale
print fullscale
print nonlinearity_pct
print overrange_pct
quit
.endc
.end
