current: whole circuit oscillating, all segments on, core and buffer supply current
*------------------------------------------------------------------------------
* current.sp   supply current of the running oscillator
*------------------------------------------------------------------------------
.include netlist/core.spice
.include netlist/saw_oscillator.spice
.include benches/lib/fixture.spice

.param istart=4.5m code=4

* supplies and pins
vdd vdd 0 {vdd}
vddck vddck 0 {vdd}
xdut vdd vddck 0 xin xout vtune trim2 trim1 trim0 iref seg7 seg6 seg5 seg4
+ seg3 seg2 seg1 seg0 clk amp_hi ck_out saw_oscillator
xiref vdd iref iref_source
vtune vtune_src 0 0.9
rtune vtune_src vtune 1k
xseg0 seg0 0 logic_level level={vdd}
xseg1 seg1 0 logic_level level={vdd}
xseg2 seg2 0 logic_level level={vdd}
xseg3 seg3 0 logic_level level={vdd}
xseg4 seg4 0 logic_level level={vdd}
xseg5 seg5 0 logic_level level={vdd}
xseg6 seg6 0 logic_level level={vdd}
xseg7 seg7 0 logic_level level={vdd}
xtrim0 trim0 0 logic_level level={floor(code/1) % 2 ? vdd : 0}
xtrim1 trim1 0 logic_level level={floor(code/2) % 2 ? vdd : 0}
xtrim2 trim2 0 logic_level level={floor(code/4) % 2 ? vdd : 0}

* detector clock, 20 MHz
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
rclk clk_src clk 100

* PLL input on the clock
* The load inverter has its own supply, so that its crowbar current is not
* counted as buffer current.
vpll vpll 0 {vdd}
xckload ck_out 0 0 vpll vpll ckl sky130_fd_sc_hd__inv_4
cckwire ck_out 0 50f

* package and resonator, started near the settled amplitude of 8 segments
xpin_a xin bxin 0 pin_package
xpin_b xout bxout 0 pin_package
xres bxin bxout saw_resonator istart={istart}

.control
save i(vdd) i(vddck) i(v.xres.vstart) v(ck_out)
tran 40p 1u 0 40p

* Raw meas lines go to /dev/null, so that only figures with units are printed.

* averages over 311 cycles of 622.31 MHz and 10 of the clock
meas tran core_avg avg i(vdd) from=0.5u to=0.999751u > /dev/null
meas tran buffer_avg avg i(vddck) from=0.5u to=0.999751u > /dev/null

* The resonator rings for microseconds without a loop, so the motional
* current at the end is compared with that at the start.
meas tran early_pp pp i(v.xres.vstart) from=20n to=100n > /dev/null
meas tran late_pp pp i(v.xres.vstart) from=0.92u to=1u > /dev/null

* the clock reaches the PLL input
meas tran clock_pp pp v(ck_out) from=0.92u to=1u > /dev/null

let core_ma = -core_avg * 1e3
let buffer_ma = -buffer_avg * 1e3
let total_ma = core_ma + buffer_ma
let amp_start_ma = early_pp / 2 * 1e3
let amp_end_ma = late_pp / 2 * 1e3
let amp_ratio = late_pp / early_pp
let ck_swing_v = clock_pp
echo "core_ma = $&core_ma"
echo "buffer_ma = $&buffer_ma"
echo "total_ma = $&total_ma"
echo "amp_start_ma = $&amp_start_ma"
echo "amp_end_ma = $&amp_end_ma"
echo "amp_ratio = $&amp_ratio"
echo "ck_swing_v = $&ck_swing_v"
.endc
.end
