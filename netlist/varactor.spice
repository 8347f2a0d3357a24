*------------------------------------------------------------------------------
* varactor.spice   pfet varactor bank of one Pierce node
*------------------------------------------------------------------------------
.subckt varactor node vtune vgate vss

*---- DC block ----------------------------------------------------------------
* Stacked MIM: met3 and met5 plates on node, met4 on gate, so the met3 bottom
* plate loads the low-impedance pin and not the gate. 7 units of 30 x 30 um
* on each layer give 25.4 pF, 3.9 times the bank Cox.
xblock_m3 gate node sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=7 m=7
xblock_m4 node gate sky130_fd_pr__cap_mim_m3_2 w=30 l=30 mult=7 m=7

*---- gate bias ---------------------------------------------------------------
* The gate network settles in 0.14 us through xgate and xfeed. xfilt shunts
* the RF that passes xgate, so vgate sees under 1% of the gate swing.
xgate   gate  filt  vss sky130_fd_pr__res_high_po w=1.41 l=9.2   $ 2.4 kohm, RF loss near 0.3 ohm at the pin
xfilt   filt  vss       sky130_fd_pr__cap_mim_m3_1 w=30 l=30     $ 1.8 pF, 87 ohm at 622 MHz
xfeed   vgate filt  vss sky130_fd_pr__res_high_po w=5.73 l=4     $ 300 ohm, splits the two banks

*---- bank --------------------------------------------------------------------
* The kit's own multiplier builds the bank: m copies the device and mult
* gives its mismatch the area of all copies. The kit bins reject one 3.57 mm
* device with nf.
* 6.4 pF of Cox keeps the tuning row just over its limit at ff, -30 C with
* high passives. The 10.2 pF bank raised the loop gain 2.4 dB from mid-range
* to vtune = 0 V, which took the gain margin at ss_cold once the chain had
* the gain for 85 C at 1.62 V.
xbank   return gate return return sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 mult=225 m=225
+ ad=2.9 as=2.9 pd=20.58 ps=20.58                                        $ 6.4 pF Cox, shortest L for channel Q

*---- return node -------------------------------------------------------------
* Stacked as the block, met4 on return and the outer plates on vss, so no
* bottom plate loads the return node.
xreturn_m3 return vss  sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=7 m=7
xreturn_m4 vss return  sky130_fd_pr__cap_mim_m3_2 w=30 l=30 mult=7 m=7
xtune   vtune return vss sky130_fd_pr__res_high_po w=1 l=9.1         $ 3.3 kohm, 0.2 us with the 1 kohm loop filter

.ends varactor
