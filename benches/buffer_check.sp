buffer_check: clock buffer at 622.31 MHz into the PLL input
* ============================================================================
* buffer_check.sp    clock buffer swing, duty cycle and current
* ============================================================================

* Supplies
vbuf supply 0 dc {vdd}
vpll pll    0 dc {vdd}

* Resonator pin
* The pin sits at the gain chain's 0.7 V bias, held here through 10 kohm.
vsig src  0     dc 0 sin(0 0.04 622.31e6)
rsig src  drive 50
cdc  drive in   10p
vpin bias 0     dc 0.7
rpin bias in    10k

* Device under test
xdut supply 0 in ck_out buffer

* PLL input
xload ck_out 0 0 pll pll pll_in sky130_fd_sc_hd__inv_4
cwire ck_out 0 50f
cpll  pll_in 0 5f

.control
set noaskquit
let half = @vbuf[dc]/2
let amplitudes = vector(2)
let amplitudes[0] = 0.04
let amplitudes[1] = 0.12
let edges = vector(2)
let results = vector(14)
save v(in) v(ck_out) i(vbuf)

* ----------------------------------------------------------------------------
* Transient at 40 mV and 120 mV peak
* ----------------------------------------------------------------------------
let k = 0
while k < 2
  let a = amplitudes[k]
  alter @vsig[sin] = [ 0 $&a 622.31e6 ]
  tran 2p 53.0284n 0 2p

  * 16 whole cycles
  meas tran edge_first when v(ck_out)=$&half rise=14
  meas tran edge_last  when v(ck_out)=$&half rise=30
  let edges[0] = edge_first
  let edges[1] = edge_last
  linearize v(in) v(ck_out) i(vbuf)
  let window = (time ge edges[0])*(time lt edges[1])
  let span = mean(window)

  let high = mean((v(ck_out) gt half)*window)/span
  let current = -mean(i(vbuf)*window)/span
  let top = vecmax(v(ck_out)*window)
  let bottom = -vecmax(-v(ck_out)*window - 10*(1 - window))
  let pin = vecmax((v(in) - 0.7)*window)
  let frequency = 16/(edges[1] - edges[0])

  let results[7*k]     = high*100
  let results[7*k + 1] = current*1e3
  let results[7*k + 2] = top - bottom
  let results[7*k + 3] = top
  let results[7*k + 4] = bottom
  let results[7*k + 5] = frequency/1e6
  let results[7*k + 6] = pin*1e3
  destroy
  let k = k + 1
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
let duty_40       = results[0]
let current_40    = results[1]
let swing_40      = results[2]
let high_40       = results[3]
let low_40        = results[4]
let frequency_40  = results[5]
let pin_40        = results[6]
let duty_120      = results[7]
let current_120   = results[8]
let swing_120     = results[9]
let frequency_120 = results[12]
let pin_120       = results[13]
echo "duty_40_pct = $&duty_40"
echo "duty_120_pct = $&duty_120"
echo "current_40_ma = $&current_40"
echo "current_120_ma = $&current_120"
echo "swing_40_v = $&swing_40"
echo "swing_120_v = $&swing_120"
echo "high_40_v = $&high_40"
echo "low_40_v = $&low_40"
echo "frequency_40_mhz = $&frequency_40"
echo "frequency_120_mhz = $&frequency_120"
echo "pin_40_mv = $&pin_40"
echo "pin_120_mv = $&pin_120"
.endc
.end
