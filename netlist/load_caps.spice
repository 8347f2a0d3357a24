* ============================================================================
* load_caps.spice    fixed MIM load of both Pierce nodes
* ============================================================================

* Each node totals 10.0 pF at vtune = 0.9 V and typical corner:
*   MIM bank below           4.17 pF
*   varactor at mid-range    4.34 pF
*   pad and ESD              0.50 pF  (package model)
*   board                    0.50 pF  (package model)
*   devices and wiring       0.50 pF  (gain chain, buffer, detector)

.subckt load_caps xin xout vss

xin_bank  xin  vss sky130_fd_pr__cap_mim_m3_1 w=26.2 l=26.2 mult=3 m=3 $ 4.17 pF as 3 drawn units
xout_bank xout vss sky130_fd_pr__cap_mim_m3_1 w=26.2 l=26.2 mult=3 m=3 $ same as xin

.ends load_caps
