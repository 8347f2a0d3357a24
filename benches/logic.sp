logic: back-off logic testbench in Icarus around the envelope model fitted at tt
*------------------------------------------------------------------------------
* logic.sp   back-off logic testbench around the envelope model
*------------------------------------------------------------------------------

* The deck runs in its run folder, where the bench command places the model
* card and the compiled testbench and loads the model from .spiceinit.
.param vdd=1.8
.include envelope_tt.spice

*---- clock, 20 MHz -----------------------------------------------------------

vclk clk 0 pulse(0 {vdd} 0 1n 1n 24n 50n)

*---- envelope model ----------------------------------------------------------

nenvelope enable count amp phase amp_hi envelope
bcount count 0 v=(v(seg0)+v(seg1)+v(seg2)+v(seg3)+v(seg4)+v(seg5)+v(seg6)+v(seg7))/{vdd}

*---- testbench in Icarus -----------------------------------------------------

* XSPICE bridges default to 1 ns of delay, so every delay is set here.
a_sample [%vd(clk 0) %vd(amp_hi 0)] [clk_bit amp_hi_bit] logic_threshold
.model logic_threshold adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=10p fall_delay=10p

* One input and one output vector, in the port order of module
* backoff_check, seg[7] first.
a_check [clk_bit amp_hi_bit]
+ [enable_bit done_bit seg7_bit seg6_bit seg5_bit seg4_bit seg3_bit seg2_bit seg1_bit seg0_bit]
+ logic_check
.model logic_check d_cosim simulation="ivlng" sim_args=["backoff_check.vvp"] delay=300p

* The model takes enable as 0 V or 1 V, and an unknown enable keeps it off.
a_enable [enable_bit done_bit] [%vd(enable 0) %vd(done 0)] logic_enable
.model logic_enable dac_bridge out_low=0 out_high=1 out_undef=0
+ t_rise=100p t_fall=100p

a_level [seg0_bit seg1_bit seg2_bit seg3_bit seg4_bit seg5_bit seg6_bit seg7_bit]
+ [%vd(seg0 0) %vd(seg1 0) %vd(seg2 0) %vd(seg3 0)
+  %vd(seg4 0) %vd(seg5 0) %vd(seg6 0) %vd(seg7 0)] logic_level
.model logic_level dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=100p t_fall=100p

*---- run ---------------------------------------------------------------------

* The testbench raises done after its summary line. 400 us leaves more than
* twice the clocks that the script needs.
.control
set xtrtol=7
stop when v(done) > 0.5
tran 10n 400u 0 10n
let last = length(time) - 1
print time[last] v(amp)[last] v(count)[last]
.endc

.end
