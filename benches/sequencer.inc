.subckt sequencer CLK RSTN START RSTI RDI TXI SELI SHRI SHSI PDI BHI params: vdd=1.8

* input bridges
abridge_in [CLK RSTN START] [clk_d rstn_d start_d] sequencer_adc
.model sequencer_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* The input and output vectors follow the port order of the module, and
* both must stay single vectors because d_cosim maps them bit by bit.
* A reset that is already low at time zero is only taken at the first rising
* clock edge, because Icarus starts its processes after the inputs are set.
alogic [clk_d rstn_d start_d] [rst_d rd_d tx_d sel_d shr_d shs_d pd_d bh_d] sequencer_logic
* the deck defines sequencer_logic, the compiled frame it runs

* output bridges
* Unknown is driven at 0 V rather than the default mid-rail, so no driver input sits half on before the reset.
abridge_out [rst_d rd_d tx_d sel_d shr_d shs_d pd_d bh_d] [rst_a rd_a tx_a sel_a shr_a shs_a pd_a bh_a] sequencer_dac
.model sequencer_dac dac_bridge(out_low=0 out_high={vdd} out_undef=0 input_load=1f t_rise=1n t_fall=1n)

* source resistance
rrst rst_a RSTI 1k
rrd rd_a RDI 1k
rtx tx_a TXI 1k
rsel sel_a SELI 1k
rshr shr_a SHRI 1k
rshs shs_a SHSI 1k
rpd pd_a PDI 1k
rbh bh_a BHI 1k

.ends sequencer
