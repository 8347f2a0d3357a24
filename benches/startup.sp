startup: motional arm removed, 1 us supply ramp, bias points 20 us later
*------------------------------------------------------------------------------
* startup.sp   bias points after power-up against the operating point
*------------------------------------------------------------------------------
.include netlist/core.spice
.include netlist/saw_oscillator.spice
.include benches/lib/fixture.spice

*---- supplies and pins -------------------------------------------------------
* The operating point takes the DC value, the transient the ramp from 0 V.
vdd   vdd   0 dc {vdd} pwl(0 0 1u {vdd})
vddck vddck 0 dc {vdd} pwl(0 0 1u {vdd})
xdut vdd vddck 0 xin xout vtune trim2 trim1 trim0 iref seg7 seg6 seg5 seg4
+ seg3 seg2 seg1 seg0 clk amp_hi ck_out saw_oscillator
vtune vtune_src 0     0.9
rtune vtune_src vtune 1k

* The reference current is a fixed source, so it flows from t = 0.
xiref vdd iref iref_source

* High levels are referred to vdd, so they follow the ramp.
xseg0  seg0  vdd logic_level
xseg1  seg1  vdd logic_level
xseg2  seg2  vdd logic_level
xseg3  seg3  vdd logic_level
xseg4  seg4  vdd logic_level
xseg5  seg5  vdd logic_level
xseg6  seg6  vdd logic_level
xseg7  seg7  vdd logic_level
xtrim0 trim0 0   logic_level
xtrim1 trim1 0   logic_level
xtrim2 trim2 vdd logic_level

* 20 MHz clock at full level from t = 0
vclk clk_src 0   pulse(0 {vdd} 0 1n 1n 24n 50n)
rclk clk_src clk 100

*---- PLL input on the clock --------------------------------------------------
xckload ck_out 0 0 vddck vddck ckl sky130_fd_sc_hd__inv_4
cckwire ck_out 0 50f

*---- package and the resonator without its motional arm ----------------------
xpin_a xin  bxin  0 pin_package
xpin_b xout bxout 0 pin_package
xres   bxin bxout saw_static

*---- probes of the core's inner nets ----------------------------------------
* The core's inner nets are xdut.xcore.xgain.n1 in the schematic and
* xdut.xcore.xgain_n1 once the core is extracted flat. Each probe adds the
* two names. The name that the netlist lacks becomes a node of its own, held
* at 0 V by its 1 Tohm, which loads the real net by nothing measurable.
rn1_h   xdut.xcore.xgain.n1    0 1T
rn1_f   xdut.xcore.xgain_n1    0 1T
bn1     probe_n1   0 v=v(xdut.xcore.xgain.n1)+v(xdut.xcore.xgain_n1)
rn2_h   xdut.xcore.xgain.n2    0 1T
rn2_f   xdut.xcore.xgain_n2    0 1T
bn2     probe_n2   0 v=v(xdut.xcore.xgain.n2)+v(xdut.xcore.xgain_n2)
rg1p_h  xdut.xcore.xgain.g1p   0 1T
rg1p_f  xdut.xcore.xgain_g1p   0 1T
bg1p    probe_g1p  0 v=v(xdut.xcore.xgain.g1p)+v(xdut.xcore.xgain_g1p)
rg2p_h  xdut.xcore.xgain.g2p   0 1T
rg2p_f  xdut.xcore.xgain_g2p   0 1T
bg2p    probe_g2p  0 v=v(xdut.xcore.xgain.g2p)+v(xdut.xcore.xgain_g2p)
rg3p_h  xdut.xcore.xgain.g3p   0 1T
rg3p_f  xdut.xcore.xgain_g3p   0 1T
bg3p    probe_g3p  0 v=v(xdut.xcore.xgain.g3p)+v(xdut.xcore.xgain_g3p)
rg3n_h  xdut.xcore.xgain.g3n   0 1T
rg3n_f  xdut.xcore.xgain_g3n   0 1T
bg3n    probe_g3n  0 v=v(xdut.xcore.xgain.g3n)+v(xdut.xcore.xgain_g3n)
rgate_h xdut.xcore.xvar_in.gate 0 1T
rgate_f xdut.xcore.xvar_in_gate 0 1T
bgate   probe_gate 0 v=v(xdut.xcore.xvar_in.gate)+v(xdut.xcore.xvar_in_gate)

.control
set wr_singlescale
set wr_vecnames
set nodes = ( v(xin) v(probe_n1) v(probe_n2) v(xout)
+ v(probe_g1p) v(probe_g2p) v(probe_g3p)
+ v(probe_g3n) v(xdut.xbuf.gate) v(xdut.xbuf.stage1)
+ v(xdut.xdet.hold_signal) v(xdut.xdet.hold_replica) v(xdut.xdet.gate_signal)
+ v(xdut.xdet.gate_replica) v(xdut.xdet.bias_signal) v(xdut.xdet.bias_replica)
+ v(xdut.xdet.level) v(xdut.xdet.pmirror) v(xdut.pbias) v(xdut.vgate)
+ v(xdut.nbias) v(amp_hi) v(ck_out) v(probe_gate) )
save $nodes

* operating point with the supply settled and clk low
op
wrdata startup_op.txt $nodes

* only the last 200 ns are kept
tran 1n 21u 20.8u 1n
wrdata startup_end.txt $nodes
.endc
.end
