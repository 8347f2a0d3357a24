stability: motional arm removed, loop gain by double injection, every trim code and vtune
*------------------------------------------------------------------------------
* stability.sp   loop gain of the sustaining loop and the pbias loop
*------------------------------------------------------------------------------
.include netlist/core.spice
.include netlist/saw_oscillator.spice
.include benches/lib/fixture.spice
.include build/rtl/backoff_parameters.spice

.param count=8 code=0 tune=0.9 inject_v=0 inject_i=0 pbias_v=0 pbias_i=0
.csparam supply={vdd}

*---- top cell with its pbias wire opened -------------------------------------
* pbias is internal to saw_oscillator, so this copy of its connections brings
* both sides of that wire out. It must follow saw_oscillator.
.subckt saw_oscillator_pbias vdd vddck vss xin xout vtune trim2 trim1 trim0 iref
+ seg7 seg6 seg5 seg4 seg3 seg2 seg1 seg0 clk amp_hi ck_out pbias_core pbias
xcore vdd vss xin xout pbias_core vgate vtune seg7 seg6 seg5 seg4 seg3 seg2
+ seg1 seg0 trim2 trim1 trim0 core
xload    xin xout vss load_caps
xbias    vdd vss iref pbias vgate nbias bias
xdet     vdd vss xout clk nbias amp_hi detector
xbuf     vddck vss xin ck_out buffer
cw_pbias pbias vss 30f
cw_vgate vgate vss 30f
cw_nbias nbias vss 30f
.ends saw_oscillator_pbias

*---- supplies ----------------------------------------------------------------
vdd   vdd   0 {vdd}
vddck vddck 0 {vdd}
vclk  clk   0 0

*---- oscillator, both loops opened --------------------------------------------
* One instance serves both loops. Each injection is closed through zero-volt
* sources while the other loop is measured; a second copy of the extracted
* core doubled the time of every AC run.
xdut vdd vddck 0 xin xout vtune trim2 trim1 trim0 iref seg7 seg6 seg5 seg4
+ seg3 seg2 seg1 seg0 clk amp_hi ck_out pcore pbias saw_oscillator_pbias
xiref  vdd       iref  iref_source
vtune  vtune_src 0     {tune}
rtune  vtune_src vtune 1k
xseg0  seg0  0 logic_level level={count > 0 ? vdd : 0}
xseg1  seg1  0 logic_level level={count > 1 ? vdd : 0}
xseg2  seg2  0 logic_level level={count > 2 ? vdd : 0}
xseg3  seg3  0 logic_level level={count > 3 ? vdd : 0}
xseg4  seg4  0 logic_level level={count > 4 ? vdd : 0}
xseg5  seg5  0 logic_level level={count > 5 ? vdd : 0}
xseg6  seg6  0 logic_level level={count > 6 ? vdd : 0}
xseg7  seg7  0 logic_level level={count > 7 ? vdd : 0}
xtrim0 trim0 0 logic_level level={floor(code/1) % 2 ? vdd : 0}
xtrim1 trim1 0 logic_level level={floor(code/2) % 2 ? vdd : 0}
xtrim2 trim2 0 logic_level level={floor(code/4) % 2 ? vdd : 0}

* PLL input on the clock
xckload ck_out 0 0 vddck vddck ckl sky130_fd_sc_hd__inv_4
cckwire ck_out 0 50f

*---- sustaining loop -----------------------------------------------------------
* package and the resonator without its motional arm
* The loop is opened between Co and the board side of the xin package. That
* wire carries the sustaining loop alone and no DC current, so the local
* self-bias loops of the chain stay closed and the operating point holds.
xpin_a  xin   bxin  0 pin_package
xpin_b  xout  bxout 0 pin_package
xres    bres  bxout saw_static
vreturn bres  bjoin 0
vinject bjoin bxin  dc 0 ac {inject_v}
iinject 0     bjoin dc 0 ac {inject_i}

*---- pbias loop ------------------------------------------------------------------
* The break lies between the bias block and the stage bias resistors.
vpreturn pbias pjoin 0
vpinject pjoin pcore dc 0 ac {pbias_v}
ipinject 0     pjoin dc 0 ac {pbias_i}

.control
set wr_singlescale
set wr_vecnames

* sustaining loop, every trim code at all segments on and at the floor, with
* vtune at 0 V, mid-range and the supply, since a PLL can hold either rail
* while every segment is on
* The bond wire and board capacitance resonate near 8 GHz with a Q of about
* 400, so the grid is fine enough to follow its phase.
* Each AC run keeps every node of the extracted core, about 60 MB, so the
* plots are destroyed once written.
save v(bres) v(bxin) i(vreturn) i(vinject)
let end = 0
foreach t 0 0.9 $&supply
  alterparam tune=$t
  foreach n 8 $&floor
    foreach c 0 1 2 3 4 5 6 7
      alterparam count=$n
      alterparam code=$c
      alterparam inject_v=1
      alterparam inject_i=0
      reset
      ac dec 1500 20meg 20g
      wrdata loop_v_t{$&end}_n{$n}_c{$c}.txt v(bres) v(bxin)
      destroy all
      alterparam inject_v=0
      alterparam inject_i=1
      reset
      ac dec 1500 20meg 20g
      wrdata loop_i_t{$&end}_n{$n}_c{$c}.txt i(vreturn) i(vinject)
      destroy all
    end
  end
  let end = end + 1
end
alterparam tune=0.9

* pbias loop at count 8 and code 4, from below the 12 pF pole
alterparam count=8
alterparam code=4
alterparam inject_i=0
alterparam pbias_v=1
reset
save v(pbias) v(pcore) i(vpreturn) i(vpinject)
ac dec 2000 100k 20g
wrdata pbias_v.txt v(pbias) v(pcore)
alterparam pbias_v=0
alterparam pbias_i=1
reset
ac dec 2000 100k 20g
wrdata pbias_i.txt i(vpreturn) i(vpinject)
.endc
.end
