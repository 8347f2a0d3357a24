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

* pbias reference: 30 uA through a scaled copy of the stage pfet leg
* w=2 against 14 um per segment and 30 um per gain stage, 15 uA/um
xmnp dp nbias vss vss sky130_fd_pr__nfet_01v8 w=6 l=1
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
xmpr dp dp spr vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xrpr swr spr vss sky130_fd_pr__res_high_po w=5.73 l=34.2
xspr swr vss vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* isolates pbias from the reference so the decoupling sets the pole
xrpb dp pbias vss sky130_fd_pr__res_high_po w=0.35 l=20
* 24 pF holds pbias against the stage bias resistors
xcpb pbias vss sky130_fd_pr__cap_mim_m3_1 w=60 l=100

* varactor gate bias: about 33 uA in 22 kohm sets vr near 0.72 V, then a
* weakly inverted copy of one bank finger drops it by the bank threshold,
* so the C-V midpoint sits near vtune = 0.9 V and tracks process and
* temperature without following vdd
* The sink is self-cascoded because its drain follows vdd. A single device
* let vgate move 61 mV from 1.62 V to 1.98 V, most of the pushing.
xmnv1 sc nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnv1c pm nbias sc vss sky130_fd_pr__nfet_01v8 w=16 l=1
+ ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpv1 pm pm vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4
+ ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpv2 vr pm vdd vdd sky130_fd_pr__pfet_01v8 w=114 l=4
+ ad=33.06 as=33.06 pd=228.58 ps=228.58
xrv vr vss vss sky130_fd_pr__res_high_po w=0.69 l=45.6
xmpv3 vgate vgate vr vr sky130_fd_pr__pfet_01v8_lvt w=45 l=0.35
+ ad=13.05 as=13.05 pd=90.58 ps=90.58
* The pins' rise at power-up lifts the varactor gates through their 91 pF
* blocking capacitors. 19 uA here brought vgate back within 20 us at ss_cold
* while the replica sink was one device; 4 uA left it 223 mV high. The
* self-cascoded replica sink now pulls vgate back as well.
xmnv2 vgate nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xcvg vgate vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends bias
