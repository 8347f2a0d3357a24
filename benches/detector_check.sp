detector amplitude check
* ============================================================================
* detector_check.sp
* Detector threshold, peak-hold settling and supply current
* ============================================================================

* ----------------------------------------------------------------------------
* Supply and reference
* ----------------------------------------------------------------------------

.param ramp = 1u

vdd  vdd 0 pwl(0 0 {ramp} {vdd})
vref ramp_unit 0 pwl(0 0 {ramp} 1)

* bias block stand-in, 20 uA into a diode
ibias   0 nbias pwl(0 0 {ramp} 20u)
rbias   nbias 0 1meg
xmbias  nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ----------------------------------------------------------------------------
* Clock, 20 MHz with 1 ns edges
* ----------------------------------------------------------------------------

* The clock runs through the supply ramp and scales with it, as the logic
* supply would.
vclk_unit clk_unit 0 pulse(0 1 10n 1n 1n 24n 50n)
bclk      clk_source 0 v = v(vdd)*v(clk_unit)
rclk      clk_source clk 100

* ----------------------------------------------------------------------------
* Resonator pin
* ----------------------------------------------------------------------------

* Amplitude in volts peak at the source. The pin settles at 0.7 V with the
* supply, as xout does when the gain chain biases up.
venvelope envelope 0 pwl(
+ 0      0
+ 2u     0      2.001u  0.060
+ 2.8u   0.060  2.801u  0.080
+ 3.6u   0.080  3.601u  0.040
+ 4.4u   0.040  7u      0.100)
bpin   pin_source 0 v = 0.7*v(ramp_unit) + v(envelope)*sin(6.283185307*622.31e6*time)
rpin   pin_source sense 5
cpin   sense 0 10p

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------

vprobe sense sense_dut 0
xdut vdd 0 sense_dut clk nbias amp_hi detector
cload amp_hi 0 10f

.tran 20p 7u 0 50p

.control
save v(sense) v(amp_hi) v(xdut.hold_signal) v(xdut.hold_replica) i(vdd) i(vprobe)
run
let held = (v(xdut.hold_signal) - v(xdut.hold_replica))*1000

* A failed measure leaves its sentinel in place and is counted below.
let missing = 0
let amp_hi_max_quiet = -1
let decision_60 = -1
let decision_80 = -1
let decision_40 = -1
let trip = -1
let sense_pp = -1
let held_quiet = -1e3
let held_60 = -1e3
let held_80 = -1e3
let held_40 = -1e3
let held_trip = -1e3
let supply_quiet = 1
let supply_signal = 1
let track_up = 0
let track_down = 0

* no signal through and after power-up
meas tran amp_hi_max_quiet max v(amp_hi) from=0 to=2u
meas tran held_quiet avg held from=1.8u to=2u
meas tran supply_quiet avg i(vdd) from=1.5u to=2u

* power-up settling, held difference sampled just ahead of each rising
* clock edge and compared with the last quiet sample
let held_final = -1e3
meas tran held_final find held at=1.959u
let settle = 0
let held_sample = -1e3
let k = 0
while k < 40
  let sample_time = 0.009u + k*50n
  meas tran held_sample find held at=$&sample_time
  if abs(held_sample - held_final) > 1
    let settle = sample_time + 50n
  end
  let k = k + 1
end

* decisions at the end of each step
meas tran decision_60 avg v(amp_hi) from=2.7u to=2.8u
meas tran decision_80 avg v(amp_hi) from=3.5u to=3.6u
meas tran decision_40 avg v(amp_hi) from=4.3u to=4.4u
meas tran supply_signal avg i(vdd) from=2.8u to=3.6u

* tracking of the steps, 90 % of the change in the held difference
meas tran held_60 avg held from=2.6u to=2.8u
meas tran held_80 avg held from=3.4u to=3.6u
meas tran held_40 avg held from=4.2u to=4.4u
let level_up = held_60 + 0.9*(held_80 - held_60)
let level_down = held_80 + 0.9*(held_40 - held_80)
meas tran track_up when held=level_up rise=1 from=2.8u to=3.6u
meas tran track_down when held=level_down fall=1 from=3.6u to=4.4u

* pin load at 80 mV, fundamental taken as peak to peak
let pin_current_pp = -1
let pin_voltage_pp = -1
meas tran pin_current_pp pp i(vprobe) from=3.5u to=3.6u
meas tran pin_voltage_pp pp v(sense) from=3.5u to=3.6u

* threshold on the slow ramp
meas tran trip when v(amp_hi)=0.9 rise=1 from=4.4u to=7u
if trip > 0
  let window = trip - 100n
  meas tran sense_pp pp v(sense) from=$&window to=$&trip
  meas tran held_trip avg held from=$&window to=$&trip
end

* decision delay from the last clock edge, edges at 10.5 ns plus n times 50 ns
let edge = 10.5n + 50n*floor((trip - 10.5n)/50n)
let decision_delay_ns = (trip - edge)*1e9

* checks
foreach name amp_hi_max_quiet decision_60 decision_80 decision_40 trip sense_pp pin_current_pp pin_voltage_pp
  if $name < -0.5
    echo "missing measure: $name"
    let missing = missing + 1
  end
end
foreach name held_quiet held_final held_sample held_60 held_80 held_40 held_trip
  if $name < -999
    echo "missing measure: $name"
    let missing = missing + 1
  end
end
foreach name supply_quiet supply_signal track_up track_down
  if $name = 0
    echo "missing measure: $name"
    let missing = missing + 1
  end
end
foreach name supply_quiet supply_signal
  if $name > 0
    echo "missing measure: $name"
    let missing = missing + 1
  end
end

* figures
let threshold_mv = sense_pp/2*1000
let detector_ma = -supply_quiet*1000
if -supply_signal*1000 > detector_ma
  let detector_ma = -supply_signal*1000
end
let hold_settle_us = settle*1e6
let track_up_us = (track_up - 2.8u)*1e6
let track_down_us = (track_down - 3.6u)*1e6
let load_ff = pin_current_pp/pin_voltage_pp/(6.283185307*622.31e6)*1e15
echo "threshold_mv = $&threshold_mv"
echo "decision_delay_ns = $&decision_delay_ns"
echo "load_ff = $&load_ff"
echo "detector_ma = $&detector_ma"
echo "hold_settle_us = $&hold_settle_us"
echo "track_up_us = $&track_up_us"
echo "track_down_us = $&track_down_us"
echo "quiet_amp_hi_v = $&amp_hi_max_quiet"
echo "held_quiet_mv = $&held_quiet"
echo "held_trip_mv = $&held_trip"
echo "decision_60 = $&decision_60"
echo "decision_80 = $&decision_80"
echo "decision_40 = $&decision_40"
echo "missing_measures = $&missing"
.endc

.end
