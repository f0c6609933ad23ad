* sequencer RTL in Icarus, whose outputs drive the filter's kit buffers
* Included by the whole-filter decks; signoff puts the project's root in place of $ROOT.
.subckt sequencer clk rst_n range_pin range range_b ready vdd vss
.model sequencer_in adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model sequencer_out dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]
abridge_in [clk rst_n range_pin] [clk_logic reset_logic pin_logic] sequencer_in
alogic [clk_logic reset_logic pin_logic] [range_logic range_b_logic ready_logic] sequencer_rtl
abridge_out [range_logic range_b_logic ready_logic] [range range_b ready] sequencer_out
.ends
