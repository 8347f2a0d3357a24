*------------------------------------------------------------------------------
* bias.spice   mirror bias from the reference current
*------------------------------------------------------------------------------
.subckt bias vdd vss iref pbias vgate nbias

* 20 uA reference; nbias is the unit the detector mirrors
xmnr iref nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* filter keeps bench and supply noise on iref off the mirrors
xrnb iref nbias vss sky130_fd_pr__res_high_po w=0.35 l=20
xcnb nbias vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

*---- stage bias -------------------------------------------------------------
* The pbias leg takes the sink current less what xmpc2 returns into dp.
* xmpc2 holds the weak-inversion Vsg of xmpc1 across xrc, so the return falls
* about 0.45%/K and the stage currents rise with temperature, which holds the
* stage gm as the part warms. The return is a Vsg over poly rather than a
* delta-Vgs over poly, because the latter falls with the high resistors of
* ss, where the loop gain is shortest.
* The return stays under 0.7 of the sink at every corner. At 0.8 the leg
* fell to 13 uA with slow devices and low resistors at -30 C, where the part
* did not start.

* sink
* Self-cascoded, because the leg current is the difference of two larger ones
* and a plain sink moved it about 4% over the supply.
xmnp  sp    nbias vss vss sky130_fd_pr__nfet_01v8     w=7.73 l=1      $ 34.5 uA from the 20 uA reference
+ ad=2.24 as=2.24 pd=16.04 ps=16.04
xmnpc dp    nbias sp  vss sky130_fd_pr__nfet_01v8     w=104  l=1      $ the cascode, wide to hold sp low
+ ad=30.16 as=30.16 pd=208.58 ps=208.58

* poly-tracking sink
* The return rises as the poly resistors fall. xmw is a Widlar copy of
* nbias, the delta-Vgs of xmw and xmnr over xrw, so it also rises as the
* resistors fall. From the high to the low resistors at ss, -30 C the leg
* falls 13%. Pushing at ss, -30 C falls about 4 ppm/V for each uA of leg
* and at 85 C rises about 2.5 ppm/V for each uA, so the Widlar share and the
* return are set to lift the leg with low resistors at -30 C while the leg
* at 85 C and with high resistors at -30 C stays where it was.
xmw   dp    nbias sw  vss sky130_fd_pr__nfet_01v8     w=60   l=1      $ fifteen times xmnr, 17.6 uA at tt
+ ad=17.4 as=17.4 pd=120.58 ps=120.58
xrw   sw    vss   vss sky130_fd_pr__res_high_po w=0.35 l=8            $ about 8 kohm

* temperature-falling return
xmnc  cb    nbias vss vss sky130_fd_pr__nfet_01v8     w=1    l=1      $ 5 uA into xmpc1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpc1 cb    ca    vdd vdd sky130_fd_pr__pfet_01v8_lvt w=160  l=1      $ deep weak inversion, 0.39 V at tt, falls 1.6 mV/K
+ ad=46.4 as=46.4 pd=320.58 ps=320.58
xrc   vdd   ca    vss sky130_fd_pr__res_high_po w=0.35 l=23           $ 23.9 kohm, 16 uA at tt and 27 C
xmpc2 dp    cb    ca  ca  sky130_fd_pr__pfet_01v8_lvt w=40   l=0.5    $ wide, so cb keeps xmnc saturated at ss_cold
+ ad=11.6 as=11.6 pd=80.58 ps=80.58
xccb  cb    vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10                  $ 0.2 pF, dominant pole of the xmpc loop

* supply tracking
* The stage pfets see 0.36 V more drain voltage at 1.98 V than at 1.62 V, and
* their current rises with it. At ss, -30 C the reactance then falls with the
* supply, and at 85 C it rises, so the correction must be stronger cold than
* hot. xpsm returns a current that rises with the supply into dp. It is set
* by a long nfet rather than poly, whose mobility gives it about 1.6 times
* the slope at -30 C that it has at 85 C. The leg falls 3.2% to 3.7% over
* the supply at ss, -30 C and 1.1% at 85 C.
xpsd  sd    sd    vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2    l=2      $ 4.7 uA at tt, set by the supply over xnsd
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xnsd  sd    vdd   vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=12     $ long, its gate at the supply
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xpsm  dp    sd    vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.9  l=2      $ 0.45 of xpsd, 2.1 uA at tt
+ ad=0.26 as=0.26 pd=2.38 ps=2.38

* pbias reference, a scaled copy of the stage pfet leg
* w=4 against 36 um per segment, 60 um in stage 1 and 120 um in stage 2,
* 8.5 uA/um at the 34 uA of tt
xmpr dp dp spr vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xrpr swr spr vss sky130_fd_pr__res_high_po w=11.46 l=34.2
xspr swr vss vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* isolates pbias from the reference so the decoupling sets the pole
xrpb dp pbias vss sky130_fd_pr__res_high_po w=0.35 l=20
* 12 pF holds pbias against the stage bias resistors; the stability bench
* gives the pbias loop over 40 dB of margin with it
xcpb pbias vss sky130_fd_pr__cap_mim_m3_1 w=60 l=100

*---- varactor gate bias -----------------------------------------------------
* vgate sits 1.35 replica thresholds below vr. The replica alone tracks only
* about 85% of the bank's C-V step over process and temperature, and vr, an
* nfet gate voltage, rises at the slow and cold corners, so the multiplied
* replica holds the C-V midpoint within 0.03 V over the five corners. vr
* follows neither the poly corner nor vdd.

* pfet mirror, 7.5 uA a unit
* The sink is self-cascoded because its drain follows vdd.
xmnv1  sc    nbias vss   vss sky130_fd_pr__nfet_01v8     w=2   l=1      $ 7.5 uA unit from the 20 uA reference
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnv1c pm    nbias sc    vss sky130_fd_pr__nfet_01v8     w=16  l=1      $ cascode, holds the unit against vdd
+ ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpv1  pm    pm    vdd   vdd sky130_fd_pr__pfet_01v8     w=16  l=4      $ long for output resistance in the copies
+ ad=4.64 as=4.64 pd=32.58 ps=32.58

* reference and replica
xmpv2  vr    pm    vdd   vdd sky130_fd_pr__pfet_01v8     w=64  l=4      $ 30 uA, 20 uA to xmnvr and 10 uA to the replica
+ ad=18.56 as=18.56 pd=128.58 ps=128.58
xmnvr  vr    vr    vss   vss sky130_fd_pr__nfet_01v8     w=3.5 l=2      $ 0.86 V at 20 uA, 50 mV over the corners
+ ad=1.02 as=1.02 pd=7.58 ps=7.58
xmpv3  rep   tap   vr    vr  sky130_fd_pr__pfet_01v8_lvt w=24  l=0.35   $ bank finger length, 9 uA in weak inversion
+ ad=6.96 as=6.96 pd=48.58 ps=48.58
xrtop  vr    tap   vss sky130_fd_pr__res_high_po w=0.35 l=300           $ 300 kohm, 1 uA beside the replica
xrbot  tap   rep   vss sky130_fd_pr__res_high_po w=0.35 l=105           $ 105 kohm, multiplies the replica by 1.35
xmnv2  rep   nbias vss   vss sky130_fd_pr__nfet_01v8     w=3.5 l=1      $ 17.5 uA, replica and level shift
+ ad=1.02 as=1.02 pd=7.58 ps=7.58

* vgate follower
* xmnf repeats the level shift of xmnls at four times the current and width,
* so vgate equals rep. xmns closes a flipped-follower loop that holds vgate
* near 100 ohm up to 1 MHz. The 30 uA in xmnf sources the gate current when
* the pins step at the start of a swing, and xmns sinks the charge that the
* pins push onto the gates at power-up.
xmpls  shift pm    vdd   vdd sky130_fd_pr__pfet_01v8     w=16  l=4      $ 7.5 uA, one unit
+ ad=4.64 as=4.64 pd=32.58 ps=32.58
xmnls  shift shift rep   vss sky130_fd_pr__nfet_01v8_lvt w=4   l=2      $ lvt keeps xmpls saturated at ff_hot and 1.62 V
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpf   fold  pm    vdd   vdd sky130_fd_pr__pfet_01v8     w=64  l=4      $ 30 uA, four units
+ ad=18.56 as=18.56 pd=128.58 ps=128.58
xmnf   fold  shift vgate vss sky130_fd_pr__nfet_01v8_lvt w=16  l=2      $ four times xmnls, long for output resistance
+ ad=4.64 as=4.64 pd=32.58 ps=32.58
xmns   vgate fold  vss   vss sky130_fd_pr__nfet_01v8     w=3   l=2      $ fold near 1 V keeps xmnf saturated at ff_hot
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
xcfold fold  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10                   $ 0.2 pF, dominant pole of the loop
xcvg   vgate vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20                   $ 0.8 pF, RF left on vgate

* vgate damping
* The loop output turns inductive above 1 MHz and rang near 40 MHz with the
* bank filter capacitors. That path from xout to xin gave the sustaining loop
* a zero-phase crossing at 41 MHz (stability bench, ss_cold), so the series RC
* holds vgate resistive there.
xrdamp vgate damp  vss sky130_fd_pr__res_high_po w=5.73 l=7.5           $ 500 ohm, near the loop impedance at 40 MHz
xcdamp damp  vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=10 m=10     $ 18 pF, 220 ohm at 40 MHz
.ends bias
