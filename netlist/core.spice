*------------------------------------------------------------------------------
* core.spice   drawn core: gain chain and both varactor banks
*------------------------------------------------------------------------------
.subckt core vdd vss xin xout pbias vgate vtune seg7 seg6 seg5 seg4 seg3 seg2
+ seg1 seg0 trim2 trim1 trim0
xgain vdd vss xin xout pbias seg7 seg6 seg5 seg4 seg3 seg2 seg1 seg0
+ trim2 trim1 trim0 gain_chain
xvar_in xin vtune vgate vss varactor
xvar_out xout vtune vgate vss varactor
.ends core
