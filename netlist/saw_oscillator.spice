*------------------------------------------------------------------------------
* saw_oscillator.spice   top cell of the SAW reference oscillator
*------------------------------------------------------------------------------
* vddck feeds the clock buffer alone, so its switching current stays off
* the core supply; the two are joined at the package
.subckt saw_oscillator vdd vddck vss xin xout vtune trim2 trim1 trim0 iref
+ seg7 seg6 seg5 seg4 seg3 seg2 seg1 seg0 clk amp_hi ck_out
xcore vdd vss xin xout pbias vgate vtune seg7 seg6 seg5 seg4 seg3 seg2
+ seg1 seg0 trim2 trim1 trim0 core
xload xin xout vss load_caps
xbias vdd vss iref pbias vgate nbias bias
xdet vdd vss xout clk nbias amp_hi detector
xbuf vddck vss xin ck_out buffer

* wire estimates
cw_pbias pbias vss 30f
cw_vgate vgate vss 30f
cw_nbias nbias vss 30f
.ends saw_oscillator
