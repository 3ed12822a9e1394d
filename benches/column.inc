* column testbench: supplies, bench bias mirror, clock and sequencer, photodiode and loads around locds

.include ../spice/locds.sp
.include photodiode.sp
.include sequencer.inc
.model sequencer_logic d_cosim(simulation="ivlng" delay=100p sim_args=["$ROOT/build/sequencer.vvp"])

.include ../build/row_timing.inc
.param trow={row_cycles*tclk}
.param twake={21*tclk} trow1={twake+lead*tclk}
.param code=16 vpin=0.4 ibias=5u tibias=0
* a bench can stop the current again from tbias_stop to tbias_back, here past any run
.param tbias_stop=1 tbias_back=2
* photocharge of a full row in fC, short of the 0.2 V swing; the linearity bench scales its own
.param qfull=0.315
* the clock slows eight times at tslow, and a second frame is requested just after
.param tslow=1
* a further frame request at tnext, on the 20 MHz clock
.param tnext=1

* supplies; the bias mirror has its own rail, so only the current into IBIAS counts
Vdd VDD 0 {vdd}
Vddb VDDB 0 {vdd}

* bench bias mirror with compliance to VDD; a positive tibias holds its current off until then
Iref nref 0 PWL(0 {ibias*(tibias<=0)} {max(tibias,1n)} {ibias*(tibias<=0)} {max(tibias,1n)+10n} {ibias}
+ {tbias_stop} {ibias} {tbias_stop+10n} 0 {tbias_back} 0 {tbias_back+10n} {ibias})
XMb1 nref nref VDDB VDDB sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMb2 ibm nref VDDB VDDB sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
Vib ibm IBIAS 0

* 20 MHz clock, reset, and a frame request one clock before the wake edge
Vclkf clkf 0 PULSE(0 {vdd} 0 1n 1n {tclk/2-1n} {tclk} {ceil(tslow/tclk)})
Vclks clks 0 PULSE(0 {vdd} {tslow} 1n 1n {4*tclk-1n} {8*tclk})
Bclk clkb 0 V = time < tslow ? V(clkf) : V(clks)
Rclk clkb clk 100
Vrstn rstn 0 PWL(0 0 120n 0 121n {vdd})
Vstart start next PWL(0 0 {twake-tclk+10n} 0 {twake-tclk+11n} {vdd} {twake+tclk} {vdd} {twake+tclk+1n} 0
+ {tslow+2*tclk} 0 {tslow+2*tclk+1n} {vdd})
Vnext next 0 PWL(0 0 {tnext-tclk+10n} 0 {tnext-tclk+11n} {vdd} {tnext+tclk} {vdd} {tnext+tclk+1n} 0)
xseq clk rstn start RSTI RDI TXI SELI SHRI SHSI PDI BHI sequencer vdd={vdd}

* static trim pins through a source resistance
Vt0 t0s 0 {vdd*(code-2*floor(code/2))}
Vt1 t1s 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vt2 t2s 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vt3 t3s 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vt4 t4s 0 {vdd*floor(code/16)}
Rt0 t0s T0 1k
Rt1 t1s T1 1k
Rt2 t2s T2 1k
Rt3 t3s T3 1k
Rt4 t4s T4 1k

xdut VDD 0 IBIAS PDI RSTI RDI TXI SELI SHRI SHSI BHI T0 T1 T2 T3 T4 PHOTO COL OUTR OUTS locds
xwire xdut.rst xdut.rd xdut.tx xdut.sel xdut.shr xdut.shs xdut.pd xdut.pdb xdut.bh xdut.bhb xdut.vbn xdut.vbp
+ xdut.vr xdut.vs OUTR OUTS COL 0 locds_wiring
xpd PHOTO xdut.tx xdut.xpix.fd Q 0 photodiode vpin={vpin}

* CDS output probe
Bcds CDS 0 V = V(OUTR)-V(OUTS)

* column line and buffer loads
Ccol COL 0 2p
Coutr OUTR 0 1p
Couts OUTS 0 1p
