* ============================================================================
* logic_cosim.inc    Back-off logic co-simulated in Icarus for the benches
* ============================================================================

* signoff drops this copy of the kit cells and supplies its own, so the include
* serves only a deck run by hand.
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.subckt logic_cosim clk rst_n amp_hi seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 vdd vss

* ----------------------------------------------------------------------------
* Input thresholds
* ----------------------------------------------------------------------------

* XSPICE bridges default to 1 ns of delay, so every delay is set here.
a_sample [%vd(clk vss) %vd(rst_n vss) %vd(amp_hi vss) %vd(start vss)]
+ [clk_bit rst_n_bit amp_hi_bit start_bit] logic_threshold
.model logic_threshold adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=10p fall_delay=10p

* Icarus sets its inputs before its processes run, so a reset held low from
* time zero is never seen as an edge and seg would stay low until the first
* falling clock. A reset input forced high for the first 0.5 ns gives it a
* falling edge at once.
vstart start vss pwl(0 {vdd} 0.5n {vdd} 0.6n 0)
a_start [rst_n_bit start_bit] reset_bit logic_start
.model logic_start d_or rise_delay=1p fall_delay=1p

* ----------------------------------------------------------------------------
* RTL in Icarus
* ----------------------------------------------------------------------------

* One input and one output vector, in the port order of module backoff. The
* shim maps a bus MSB first, so seg[7] is the first output bit.
* build/rtl/backoff.vvp must be compiled beforehand. signoff replaces $ROOT and
* links the file into the run folder, because ngspice lowers the case of a
* sim_args path inside a subcircuit and then hangs if Icarus finds no file.
a_logic [clk_bit reset_bit amp_hi_bit]
+ [seg7_bit seg6_bit seg5_bit seg4_bit seg3_bit seg2_bit seg1_bit seg0_bit] logic_rtl
.model logic_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/backoff.vvp"] delay=300p

* ----------------------------------------------------------------------------
* Output levels
* ----------------------------------------------------------------------------

a_level [seg0_bit seg1_bit seg2_bit seg3_bit seg4_bit seg5_bit seg6_bit seg7_bit]
+ [%vd(drive0 vss) %vd(drive1 vss) %vd(drive2 vss) %vd(drive3 vss)
+  %vd(drive4 vss) %vd(drive5 vss) %vd(drive6 vss) %vd(drive7 vss)] logic_level
.model logic_level dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=100p t_fall=100p

* ----------------------------------------------------------------------------
* Drive of the segment pins
* ----------------------------------------------------------------------------

* 100 ohm with 100 ps edges, as every other bench drives seg. Eight kit
* buffers here held 48 of the 163 transistors of the whole-circuit run and
* cost a quarter of its time, though they switch once in the run.
rdrive0 drive0 seg0 100
rdrive1 drive1 seg1 100
rdrive2 drive2 seg2 100
rdrive3 drive3 seg3 100
rdrive4 drive4 seg4 100
rdrive5 drive5 seg5 100
rdrive6 drive6 seg6 100
rdrive7 drive7 seg7 100

.ends logic_cosim
