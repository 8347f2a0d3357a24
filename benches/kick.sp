kick: motional arm removed, 1 ns kick at xout, every trim code and vtune, all-on and floor
*------------------------------------------------------------------------------
* kick.sp   search for a parasitic oscillation after a kick
*------------------------------------------------------------------------------
.include netlist/core.spice
.include netlist/saw_oscillator.spice
.include benches/lib/fixture.spice
.include build/rtl/backoff_parameters.spice

.param count=8 code=0 tune=0.9
.csparam supply={vdd}

* supplies and pins
vdd vdd 0 {vdd}
vddck vddck 0 {vdd}
xdut vdd vddck 0 xin xout vtune trim2 trim1 trim0 iref seg7 seg6 seg5 seg4
+ seg3 seg2 seg1 seg0 clk amp_hi ck_out saw_oscillator
xiref vdd iref iref_source
vtune vtune_src 0 {tune}
rtune vtune_src vtune 1k
vclk clk 0 0
xseg0 seg0 0 logic_level level={count > 0 ? vdd : 0}
xseg1 seg1 0 logic_level level={count > 1 ? vdd : 0}
xseg2 seg2 0 logic_level level={count > 2 ? vdd : 0}
xseg3 seg3 0 logic_level level={count > 3 ? vdd : 0}
xseg4 seg4 0 logic_level level={count > 4 ? vdd : 0}
xseg5 seg5 0 logic_level level={count > 5 ? vdd : 0}
xseg6 seg6 0 logic_level level={count > 6 ? vdd : 0}
xseg7 seg7 0 logic_level level={count > 7 ? vdd : 0}
xtrim0 trim0 0 logic_level level={floor(code/1) % 2 ? vdd : 0}
xtrim1 trim1 0 logic_level level={floor(code/2) % 2 ? vdd : 0}
xtrim2 trim2 0 logic_level level={floor(code/4) % 2 ? vdd : 0}

* PLL input on the clock
xckload ck_out 0 0 vddck vddck ckl sky130_fd_sc_hd__inv_4
cckwire ck_out 0 50f

* package and the resonator without its motional arm
xpin_a xin bxin 0 pin_package
xpin_b xout bxout 0 pin_package
xres bxin bxout saw_static

* 1 mA for 1 ns into xout, 100 ps edges, at 5 ns
ikick 0 xout pulse(0 1m 5n 100p 100p 1n 1)

.control
set wr_singlescale
set wr_vecnames
save v(xout)

* every trim code at all segments on and at the floor, vtune at 0 V,
* mid-range and the supply (ends 0, 1 and 2)
* 50 ps steps give 20 points a cycle up to 1 GHz, above any crossing seen. At
* tt they gave the same ratio as 40 ps to five digits with 15% fewer points.
let end = 0
foreach t 0 0.9 $&supply
  alterparam tune=$t
  foreach n 8 $&floor
    foreach c 0 1 2 3 4 5 6 7
      alterparam count=$n
      alterparam code=$c
      reset
      tran 50p 315n 0 50p
      wrdata kick_t{$&end}_n{$n}_c{$c}.txt v(xout)
      destroy all
    end
  end
  let end = end + 1
end
echo "kick_runs = 48"
.endc
.end
