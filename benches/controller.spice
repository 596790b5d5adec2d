* Gain-step controller in ngspice

.subckt controller CLK EN OVER UNDER MODE1 MODE0 DWELL1 DWELL0 GAIN_LOW

* bridge the inputs
* d_cosim takes the module's inputs in their declared order, each vector MSB
* first.
Ainputs [CLK EN OVER UNDER MODE1 MODE0 DWELL1 DWELL0]
+ [clk_d en_d over_d under_d mode1_d mode0_d dwell1_d dwell0_d] controller_inputs
.model controller_inputs adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p

* run the RTL in Icarus
* make rtl must have compiled the .vvp file before a run. Its path starts
* with $ROOT, because a run works in a folder of its own. ngspice folds the
* path to lower case, so it must reach ngspice without capitals: signoff
* copies the image into the run folder of a deck that it runs, and
* benches/variant.py does the same for the command benches. The output delay
* stands for the clock to Q of the kit's sg13g2_dfrbpq_1, 0.16 to 0.26 ns at
* typ with a light load.
Alogic [clk_d en_d over_d under_d mode1_d mode0_d dwell1_d dwell0_d] [gain_low_d] controller_logic
.model controller_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/gain_control.vvp"] delay=200p

* bridge the output
* An unknown output sits at mid supply, so a driver downstream shows it.
Aoutput [gain_low_d] [GAIN_LOW] controller_output
.model controller_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=200p t_fall=200p

.ends
