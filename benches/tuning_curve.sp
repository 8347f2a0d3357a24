tuning curve: small-signal reactance against vtune, all segments on
*------------------------------------------------------------------------------
* tuning_curve.sp   small-signal reactance against vtune
*------------------------------------------------------------------------------
.include netlist/core.spice
.include netlist/saw_oscillator.spice
.include benches/lib/fixture.spice

.param tune=0.9
.csparam supply={vdd}

* supplies and pins, code 4, every segment on
vdd    vdd   0 {vdd}
vddck  vddck 0 {vdd}
vclk   clk   0 0
xdut vdd vddck 0 xin xout vtune trim2 trim1 trim0 iref seg7 seg6 seg5 seg4
+ seg3 seg2 seg1 seg0 clk amp_hi ck_out saw_oscillator
xiref  vdd       iref  iref_source
vtune  vtune_src 0     {tune}
rtune  vtune_src vtune 1k
xseg0  seg0  0 logic_level level={vdd}
xseg1  seg1  0 logic_level level={vdd}
xseg2  seg2  0 logic_level level={vdd}
xseg3  seg3  0 logic_level level={vdd}
xseg4  seg4  0 logic_level level={vdd}
xseg5  seg5  0 logic_level level={vdd}
xseg6  seg6  0 logic_level level={vdd}
xseg7  seg7  0 logic_level level={vdd}
xtrim0 trim0 0 logic_level level=0
xtrim1 trim1 0 logic_level level=0
xtrim2 trim2 0 logic_level level={vdd}

* PLL input on the clock
xckload ck_out 0 0 vddck vddck ckl sky130_fd_sc_hd__inv_4
cckwire ck_out 0 50f

* package, resonator without its motional arm, 1 A across its terminals
xpin_a xin  bxin  0 pin_package
xpin_b xout bxout 0 pin_package
xres   bxin bxout saw_static
iac    bxout bxin dc 0 ac 1

.control
* vtune from 0 V to the supply in 20 steps
let points = 21
let vtune_v = vector(points) * supply / (points - 1)
let x_ohm = vector(points)
let neg_re_ohm = vector(points)
let k = 0
while k < points
  let tune_now = vtune_v[k]
  alterparam tune = $&tune_now
  reset
  ac lin 1 622.31meg 622.31meg
  let x_ohm[k] = imag(v(bxin) - v(bxout))
  let neg_re_ohm[k] = -real(v(bxin) - v(bxout))
  destroy all
  let k = k + 1
end

* pull from mid-range, df/f = -dX / (2 w Ls)
let x_mid = x_ohm[(points - 1) / 2]
let ppm = -1e6 * (x_ohm - x_mid) / (4 * pi * 622.31e6 * 35.308u)
let k = 0
while k < points
  let tune_now = vtune_v[k]
  let x_now = x_ohm[k]
  let neg_re_now = neg_re_ohm[k]
  let ppm_now = ppm[k]
  echo "tuning_point $&tune_now $&x_now $&neg_re_now $&ppm_now"
  let k = k + 1
end
let ppm_low = ppm[0]
let ppm_high = ppm[points - 1]
echo "ppm_at_0v = $&ppm_low"
echo "ppm_at_vdd = $&ppm_high"
.endc
.end
