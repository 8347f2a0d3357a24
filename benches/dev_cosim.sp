dev_cosim: back-off logic through d_cosim
* ============================================================================
* dev_cosim.sp    Smoke run of the co-simulated back-off logic
* ============================================================================

.include logic_cosim.inc

* ----------------------------------------------------------------------------
* Supply and stimulus
* ----------------------------------------------------------------------------

vsupply vdd 0 {vdd}

* 20 MHz clock, falling edges at 25 ns + k * 50 ns
vclock clock_source 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
rclock clock_source clk 100

* reset released at 100 ns
vreset reset_source 0 pwl(0 0 100n 0 101n {vdd})
rreset reset_source rst_n 100

* The first step lands at 2.48 us and the second decision at 22.48 us, so
* amp_hi falls between them and the count must stop at 7.
vamplitude amplitude_source 0 pwl(0 {vdd} 10u {vdd} 10.001u 0)
ramplitude amplitude_source amp_hi 100

* input wires
cclock     clk    0 20f
creset     rst_n  0 20f
camplitude amp_hi 0 20f

xlogic clk rst_n amp_hi seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 vdd 0 logic_cosim

* segment enable wires
cseg0 seg0 0 20f
cseg1 seg1 0 20f
cseg2 seg2 0 20f
cseg3 seg3 0 20f
cseg4 seg4 0 20f
cseg5 seg5 0 20f
cseg6 seg6 0 20f
cseg7 seg7 0 20f

* ----------------------------------------------------------------------------
* Run and measure
* ----------------------------------------------------------------------------

.control
* Any XSPICE device makes ngspice cut trtol from 7 to 1 for the whole circuit,
* which takes 2.5 times the time points on a 622 MHz tank. xtrtol keeps 7.
set xtrtol=7
save clk rst_n amp_hi seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 vdd
tran 1n 23u

* count of enabled segments at each time point
let half = v(vdd) / 2
let count = (v(seg0) gt half) + (v(seg1) gt half) + (v(seg2) gt half) + (v(seg3) gt half)
+         + (v(seg4) gt half) + (v(seg5) gt half) + (v(seg6) gt half) + (v(seg7) gt half)
let last = length(count) - 1

* seg as a binary code, 127 only if seg7 was removed first
let code = (v(seg0) gt half) + 2 * (v(seg1) gt half) + 4 * (v(seg2) gt half)
+        + 8 * (v(seg3) gt half) + 16 * (v(seg4) gt half) + 32 * (v(seg5) gt half)
+        + 64 * (v(seg6) gt half) + 128 * (v(seg7) gt half)

* steps: time points where the count falls
let fell = count[0,last - 1] - count[1,last]
let steps = mean(fell gt 0) * length(fell)

meas tran count_start find count at=1u
meas tran step_time when count=7.5 fall=1
let seg_count = count[last]
let seg_code = code[last]
print seg_count seg_code steps count_start step_time
rusage time tranpoints
.endc

.end
