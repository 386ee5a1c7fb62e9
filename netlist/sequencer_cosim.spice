* sequencer as its synthesised gate netlist in Icarus, for clocked transients
*
* The inputs are sampled by single-threshold bridges at half the nominal
* core supply, so an edge never reads as unknown. READY leaves through a
* transistor buffer on VDD_CORE, so the pin has a real driver and a real
* high level at every corner. @VVP@ is filled in by the Makefile.

.subckt sequencer_cosim CLK PD WIN READY VDD_CORE VSS
ASAMPLE [CLK PD WIN] [clk_digital pd_digital win_digital] sequencer_sample
.model sequencer_sample adc_bridge in_low=0.6 in_high=0.6
ALOGIC [clk_digital pd_digital win_digital] [ready_digital] null sequencer_logic
.model sequencer_logic d_cosim simulation="ivlng" sim_args=["@VVP@"]
ADRIVE [ready_digital] [ready_internal] sequencer_drive
.model sequencer_drive dac_bridge out_low=0 out_high=1.2 t_rise=0.2n t_fall=0.2n
XREADY READY ready_internal VDD_CORE VSS sg13g2_buf_2
.ends sequencer_cosim
