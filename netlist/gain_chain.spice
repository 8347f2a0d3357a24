*------------------------------------------------------------------------------
* gain_chain.spice   three-stage Pierce sustaining amplifier
*------------------------------------------------------------------------------
.subckt gain_chain vdd vss xin xout pbias seg7 seg6 seg5 seg4 seg3 seg2 seg1 seg0
+ trim2 trim1 trim0

* stage 1, 450 uA
* gm Rs near 1 on each leg, so the gain follows Rf1 over Rs
xm1n n1 xin s1n vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6
+ ad=4.35 as=5.8 pd=37.2 ps=44.6
xr1n s1n vss vss sky130_fd_pr__res_high_po w=5.73 l=1.71
* pfet mirrors pbias at 3x the unit current; long enough for supply rejection
xm1p n1 g1p s1p vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=6
+ ad=4.35 as=5.8 pd=37.2 ps=44.6
xr1p vdd s1p vss sky130_fd_pr__res_high_po w=5.73 l=1.06
* gate coupling 5x the pfet gate capacitance, 34 ns with xr1b
xc1p xin g1p sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xr1b pbias g1p vss sky130_fd_pr__res_high_po w=0.35 l=79.79
* 7.5 kohm sets gain and self-bias; stage 2 input loads it
xr1f n1 xin vss sky130_fd_pr__res_high_po w=1.41 l=31.3

* stage 2, 450 uA, matched to stage 1 so the DC levels agree
xm2n n2 n1 s2n vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6
+ ad=4.35 as=5.8 pd=37.2 ps=44.6
xr2n s2n vss vss sky130_fd_pr__res_high_po w=5.73 l=1.71
xm2p n2 g2p s2p vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=6
+ ad=4.35 as=5.8 pd=37.2 ps=44.6
xr2p vdd s2p vss sky130_fd_pr__res_high_po w=5.73 l=1.06
xc2p n1 g2p sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xr2b pbias g2p vss sky130_fd_pr__res_high_po w=0.35 l=79.79

* phase resistor: 4.4 kohm fixed, bits add 88k, 44k and 22k in parallel
* code 4 gives 3.67 kohm; 3.26 to 4.4 kohm over the codes
* switches are lvt for gate drive at 1.62 V; under 5% of their branch at ss_cold
xr2f n2 n1 vss sky130_fd_pr__res_high_po w=1.41 l=17.89
xr2t0 n2 t0 vss sky130_fd_pr__res_high_po w=0.35 l=93.8
xs2t0 t0 trim0 n1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xr2t1 n2 t1 vss sky130_fd_pr__res_high_po w=0.35 l=46.4
xs2t1 t1 trim1 n1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xr2t2 n2 t2 vss sky130_fd_pr__res_high_po w=0.35 l=22.7
xs2t2 t2 trim2 n1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* stage 3 gate networks, shared by all segments and never switched
* 1.25 pF couplings keep 90% of the stage-2 swing across the segment gates
xc3n n2 g3n sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc3p n2 g3p sky130_fd_pr__cap_mim_m3_1 w=25 l=25
* 20 kohm from xout self-biases the nfet gates; 25 ns
xr3f xout g3n vss sky130_fd_pr__res_high_po w=0.69 l=41.35
xr3b pbias g3p vss sky130_fd_pr__res_high_po w=0.35 l=79.79

* stage 3, eight equal segments of 300 uA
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
* 300 uA at 15 uA/um; gm Rs near 0.6 flattens gm over temperature
xmn out gn sn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4
+ ad=2.9 as=4.35 pd=24.32 ps=36.48
xrn sn swn vss sky130_fd_pr__res_high_po w=5.73 l=1.36
* switch at the rail for full gate drive; 28 ohm of the 178 ohm leg
xsn swn en vss vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 nf=2
+ ad=2.03 as=4.06 pd=16.58 ps=33.16
xmp out gp sp vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4
+ ad=2.9 as=4.35 pd=24.32 ps=36.48
xrp swp sp vss sky130_fd_pr__res_high_po w=5.73 l=2.24
xsp swp enb vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=0.15 nf=4
+ ad=4.06 as=6.09 pd=32.16 ps=48.24

* enable inverter for the pfet switch
xin_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
+ ad=0.19 as=0.19 pd=1.88 ps=1.88
xin_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15
+ ad=0.38 as=0.38 pd=3.18 ps=3.18
.ends gain_segment
