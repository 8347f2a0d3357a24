* ============================================================================
* buffer.spice    clock buffer from xin to the PLL
* ============================================================================

.subckt buffer vdd vss in ck_out

* Input coupling
xcouple   in     gate   sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85        $ 0.2 pF, 5x the gate load, so xin sees about 30 fF
cwire_in  in     vss    20f                                             $ wire, xin pin to buffer

* Self-biased first stage
xn1       stage1 gate   vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                                       $ lvt keeps the gain at ss_cold and 1.62 V
xp1       stage1 gate   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35
+ ad=1.74 as=1.74 pd=12.58 ps=12.58                                     $ 3x the nfet puts the trip point near mid-rail
xfeedback stage1 gate   vss sky130_fd_pr__res_high_po w=0.35 l=99       $ 100 kohm, under 25 ns bias time constant

* Gain stages
* Stages 2 and 3 copy the first stage, so their trip points sit at its
* self-biased output and the duty cycle holds over the corners.
xn2       stage2 stage1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                                       $ copy of stage 1
xp2       stage2 stage1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35
+ ad=1.74 as=1.74 pd=12.58 ps=12.58                                     $ copy of stage 1
xn3       stage3 stage2 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                                       $ copy of stage 1
xp3       stage3 stage2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35
+ ad=1.74 as=1.74 pd=12.58 ps=12.58                                     $ copy of stage 1

* Output driver
xn4       ck_out stage3 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58                                       $ 2x, edges of about 50 ps into inv_4 and 50 fF
xp4       ck_out stage3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35
+ ad=3.48 as=3.48 pd=24.58 ps=24.58                                     $ 2x, same ratio as the gain stages

.ends buffer
