* ============================================================================
* varactor.spice    pfet varactor bank of one Pierce node
* ============================================================================

* The C-V step of the bank follows the lvt pfet threshold, so vgate must
* track it. The step moves by about 0.44 V between ss_cold and ff_hot.

.subckt varactor node vtune vgate vss

* DC block and gate bias
xblock  node   gate   sky130_fd_pr__cap_mim_m3_1  w=30 l=30 mult=50 m=50   $ 91 pF as 50 drawn units, 12x bank Cox keeps the tuning ratio
xgate   vgate  gate   vss sky130_fd_pr__res_high_po w=0.35 l=21            $ 22 kohm, gate bias loss under 1/300 of C

* Bank
* The kit's own multiplier builds the bank: m copies the device and mult
* gives its mismatch the area of all copies. The kit bins reject one 2.55 mm
* device with nf.
xbank   return gate return return sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 mult=255 m=255
+ ad=2.9 as=2.9 pd=20.58 ps=20.58                                           $ 7.3 pF Cox, shortest L for channel Q

* Return node
xreturn return vss    sky130_fd_pr__cap_mim_m3_1  w=30 l=30 mult=50 m=50   $ 91 pF as 50 drawn units, 12x bank Cox
xtune   vtune  return vss sky130_fd_pr__res_high_po w=1 l=14.2             $ 5 kohm from vtune

.ends varactor
