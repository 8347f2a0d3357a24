core_check: drawn core at rest, all segments on, bias inputs held at their tt levels
*------------------------------------------------------------------------------
* core_check.sp   supply current of the core at rest
*------------------------------------------------------------------------------
.include netlist/core.spice
.include benches/lib/fixture.spice

.param code=4

* pbias and vgate at the outputs of the bias block at tt (1.083 V and
* 0.376 V in its own run), each through 10 kohm
.param pbias_tt=1.083 vgate_tt=0.376

* supplies and pins
vdd    vdd       0        {vdd}
vcore  vdd       vdd_core 0
xcore vdd_core 0 xin xout pbias vgate vtune seg7 seg6 seg5 seg4 seg3 seg2
+ seg1 seg0 trim2 trim1 trim0 core
vpbias pbias_src 0        {pbias_tt}
rpbias pbias_src pbias    10k
vvgate vgate_src 0        {vgate_tt}
rvgate vgate_src vgate    10k
vtune  vtune_src 0        0.9
rtune  vtune_src vtune    1k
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

.control
save i(vcore) v(xout)
tran 2n 1u

* The self-bias time constants are under 0.2 us, so the last 0.2 us is settled.
meas tran core_avg avg i(vcore) from=0.8u to=1u > /dev/null
meas tran xout_v avg v(xout) from=0.8u to=1u
let core_ma = 1000 * core_avg
print core_ma
.endc
.end
