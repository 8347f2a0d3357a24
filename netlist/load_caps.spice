*------------------------------------------------------------------------------
* load_caps.spice   fixed MIM load of both Pierce nodes
*------------------------------------------------------------------------------

* Each node totals 9.3 pF at vtune = 0.9 V and the typical corner:
*   MIM load below           4.85 pF
*   varactor at mid-range    3.03 pF  (bank and its block plate)
*   pad and ESD              0.50 pF  (package model)
*   board                    0.50 pF  (package model)
*   devices and wiring       0.50 pF  (gain chain, buffer, detector)
* The met3 bottom plates sit on vss, so they add nothing to the nodes.

.subckt load_caps xin xout vss

xin_load  xin  vss sky130_fd_pr__cap_mim_m3_1 w=30 l=26.6 mult=3 m=3 $ 4.85 pF, three generator units
xout_load xout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=26.6 mult=3 m=3 $ same as xin

.ends load_caps
