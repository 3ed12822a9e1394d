locds noise rows: dark rows at trim code 16 after a wake from power-down, the CDS output read once a row

* a twenty-one-row frame; ngspice keeps the first .model of a name, so this one stands over column.inc's
.model sequencer_logic d_cosim(simulation="ivlng" delay=100p sim_args=["$ROOT/build/sequencer_rows21.vvp"])
.include column.inc

* dark rows, no photocharge
.param code=16 qfull=0

* row timing for the control block
.csparam trow1={trow1} trow={trow} tclk={tclk} shr_end={shr_end} shs_end={shs_end} flush_first={flush_first}

.control
set num_threads=1
.endc
.end
