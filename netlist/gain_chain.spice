*------------------------------------------------------------------------------
* gain_chain.spice   three-stage Pierce sustaining amplifier
*------------------------------------------------------------------------------
.subckt gain_chain vdd vss xin xout pbias seg7 seg6 seg5 seg4 seg3 seg2 seg1 seg0
+ trim2 trim1 trim0

* stage 1, 620 uA
xm1n n1 xin s1n vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6
+ ad=4.35 as=5.8 pd=37.2 ps=44.6
* 100 ohm source resistor, bypassed below; l of 0.51 is the shortest body that DRC allows
xr1n s1n vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51
* The 2 pF source bypass puts a zero near 0.8 GHz. Its phase advance near
* the loop crossing gives about 3 dB of gain margin, and since its RC tracks the
* stage-2 phase pole over process it also narrows the spread of theta.
xc1s0 s1n vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xc1s1 s1n vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* pfet mirrors the pbias reference 15 times
* 10 uA/um keeps Vds 0.38 V over Vdsat at ss, 85 C and 1.62 V. At twice the
* density the stage-1 and stage-3 pfets sat near the edge of saturation
* there, and their output conductance cost about 2 dB of loop gain at 1.62 V.
xm1p n1 g1p s1p vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=6
+ ad=8.7 as=11.6 pd=61.74 ps=82.32
xr1p vdd s1p vss sky130_fd_pr__res_high_po w=11.46 l=1.06
* gate coupling 5x the pfet gate capacitance, 34 ns with xr1b
xc1p xin g1p sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xr1b pbias g1p vss sky130_fd_pr__res_high_po w=0.35 l=79.79
* 1.05 kohm self-bias and load. The drawn core lost about 3 dB of loop gain
* to its wiring, which this load and the shorter source legs below return.
* At 1.3 kohm the n1 pole left 5.6 dB of gain margin at ss_cold.
xr1f n1 xin vss sky130_fd_pr__res_high_po w=1.41 l=3.3

* stage 2, 1.3 mA
* Only the nfet takes the signal. An AC-coupled pfet gate was most of the
* load on n1.
* Stage 2 is twice stage 1 in every device, so n2 sits within 0.1 V of n1,
* which the stage-1 self-bias sets. A 0.2 um nfet sat n2 up to 0.3 V above
* n1 and left the stage-2 pfet near triode at 1.62 V and 85 C. An AC-coupled,
* self-biased gate held n2 too, but its coupling corner near 4 MHz made the
* sustaining loop oscillate near 20 MHz.
xm2n n2 n1 s2n vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=6
+ ad=8.7 as=11.58 pd=74.4 ps=89.4
* about 40 ohm, the shortest body that DRC allows
xr2n s2n vss vss sky130_fd_pr__res_high_po w=11.46 l=0.51
* pfet mirrors the pbias reference 30 times, source resistor scaled with it
xm2p n2 g2p s2p vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=12
+ ad=17.4 as=20.3 pd=123.5 ps=144.1
xr2p vdd s2p vss sky130_fd_pr__res_high_po w=22.92 l=1.06
* pfet gate held to vdd at RF
xc2p vdd g2p sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xr2b pbias g2p vss sky130_fd_pr__res_high_po w=0.35 l=79.79

* phase resistor
* It loads stage 2 into the decoupled node m2 and sets the lag into the
* stage-3 gates. As a feedback resistor from n2 to n1 it drew an inductive
* current from n1, which peaked the stage-1 gain near 700 MHz and ate the
* gain margin.
* 25 kohm fixed, bits add 108k, 54k and 26k in parallel
* code 4 gives 12.8 kohm; 9.4 to 25 kohm over the codes
* The 0.15 um stage-2 nfet loads n2 more than the former 0.2 um device did,
* so the resistor is 3.4 times its first value to keep the lag. Narrow
* bodies hold its area.
xr2f n2 m2 vss sky130_fd_pr__res_high_po w=0.69 l=52.09
xr2t0 n2 t0 vss sky130_fd_pr__res_high_po w=0.35 l=107.8
xr2t1 n2 t1 vss sky130_fd_pr__res_high_po w=0.35 l=52.93
xr2t2 n2 t2 vss sky130_fd_pr__res_high_po w=0.35 l=25.51

* trim switches
* Transmission gates, because an nfet alone has almost no gate drive at
* ss_cold with m2 near 0.8 V. Each is under 5% of its branch there.
xs2t0 t0 trim0 m2 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2
+ ad=1.45 as=2.9 pd=11.45 ps=22.9
xs2p0 t0 trimb0 m2 vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 nf=2
+ ad=2.03 as=4.06 pd=15.45 ps=30.9
xs2t1 t1 trim1 m2 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4
+ ad=2.9 as=4.35 pd=22.9 ps=34.35
xs2p1 t1 trimb1 m2 vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=0.35 nf=4
+ ad=4.06 as=6.09 pd=30.9 ps=46.35
xs2t2 t2 trim2 m2 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8
+ ad=5.8 as=7.25 pd=45.8 ps=57.25
xs2p2 t2 trimb2 m2 vdd sky130_fd_pr__pfet_01v8_lvt w=56 l=0.35 nf=8
+ ad=8.12 as=10.15 pd=61.8 ps=77.25

* trim bit inverters, minimum size
xi2n0 trimb0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
+ ad=0.19 as=0.19 pd=1.88 ps=1.88
xi2p0 trimb0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15
+ ad=0.38 as=0.38 pd=3.18 ps=3.18
xi2n1 trimb1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
+ ad=0.19 as=0.19 pd=1.88 ps=1.88
xi2p1 trimb1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15
+ ad=0.38 as=0.38 pd=3.18 ps=3.18
xi2n2 trimb2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
+ ad=0.19 as=0.19 pd=1.88 ps=1.88
xi2p2 trimb2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15
+ ad=0.38 as=0.38 pd=3.18 ps=3.18

* self-bias return, 20 kohm, light on n1
xr2g m2 n1 vss sky130_fd_pr__res_high_po w=0.35 l=19.1
* m2 decoupling, 3.6 pF as two drawable units, 100 ns with the self-bias path
xc2m0 m2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2m1 m2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* stage 3 gate networks, shared by all segments and never switched
* 1.25 pF keeps 90% of the stage-2 swing on the nfet gates
xc3n n2 g3n sky130_fd_pr__cap_mim_m3_1 w=25 l=25
* The pfet gates take about half of the swing through 0.3 pF. Fully coupled,
* they were most of the load on n2 and set its lag on the drawn core. Held
* at vdd, the segments ran class A and the tt swing at xout fell below the
* detector threshold.
xc3p n2 g3p sky130_fd_pr__cap_mim_m3_1 w=12 l=12
* 5 kohm from xout self-biases the nfet gates; 6 ns
* This loop rings after a kick when it is slow. At 20 kohm it rang near 4 MHz
* at ss_cold, and at 10 kohm with the lighter pfet coupling it failed the
* kick bench at tt.
xr3f xout g3n vss sky130_fd_pr__res_high_po w=0.69 l=10.35
xr3b pbias g3p vss sky130_fd_pr__res_high_po w=0.35 l=79.79

* stage 3, eight equal segments of 330 uA
xseg7 g3n g3p xout vdd vss seg7 gain_segment
xseg6 g3n g3p xout vdd vss seg6 gain_segment
xseg5 g3n g3p xout vdd vss seg5 gain_segment
xseg4 g3n g3p xout vdd vss seg4 gain_segment
xseg3 g3n g3p xout vdd vss seg3 gain_segment
xseg2 g3n g3p xout vdd vss seg2 gain_segment
xseg1 g3n g3p xout vdd vss seg1 gain_segment
xseg0 g3n g3p xout vdd vss seg0 gain_segment
.ends gain_chain

*------------------------------------------------------------------------------
* one stage-3 segment with source-leg enable switches
*------------------------------------------------------------------------------
.subckt gain_segment gn gp out vdd vss en
* 330 uA at 28 uA/um, narrow for a light load on g3n
xmn out gn sn vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4
+ ad=1.74 as=2.61 pd=15.9 ps=23.8
* The stage bias rises with temperature, so the leg is cut to the shortest
* body that DRC allows, for gain rather than flatness.
xrn sn swn vss sky130_fd_pr__res_high_po w=5.16 l=0.51
* switch at the rail for full gate drive; 31 ohm of the 93 ohm leg
xsn swn en vss vss sky130_fd_pr__nfet_01v8_lvt w=12.6 l=0.15 nf=2
+ ad=1.83 as=3.65 pd=15 ps=29.9
* pfet mirrors the pbias reference 9 times, source leg scaled with it
xmp out gp sp vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 nf=4
+ ad=5.22 as=7.83 pd=37.16 ps=55.74
xrp swp sp vss sky130_fd_pr__res_high_po w=10.32 l=2.24
xsp swp enb vdd vdd sky130_fd_pr__pfet_01v8 w=50.4 l=0.15 nf=4
+ ad=7.31 as=10.96 pd=51.56 ps=77.34

* enable inverter for the pfet switch
xin_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
+ ad=0.19 as=0.19 pd=1.88 ps=1.88
xin_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15
+ ad=0.38 as=0.38 pd=3.18 ps=3.18
.ends gain_segment
