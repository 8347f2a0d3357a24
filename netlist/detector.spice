* ============================================================================
* detector.spice
* Amplitude detector and latched comparator
* ============================================================================

.subckt detector vdd vss sense clk nbias amp_hi

* ----------------------------------------------------------------------------
* Bias currents
* ----------------------------------------------------------------------------

* reference into the pfet mirror
xmref  pmirror nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 copy of the 20 uA reference

* pfet mirror
xpd0 pmirror      pmirror vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ 20 uA, 0.4 uA/um, wide for headroom at ss_cold
xpo0 bias_replica pmirror vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ 1:1 with the diode, 20 uA through the threshold resistor

* ----------------------------------------------------------------------------
* Follower gate bias and threshold
* ----------------------------------------------------------------------------

* The threshold is set by the length of rthreshold alone. The replica gate
* sits 20 uA times rthreshold above the signal gate, and amp_hi is asserted
* once the detected step at hold_signal exceeds that voltage.
xrthreshold bias_replica bias_signal vss sky130_fd_pr__res_high_po w=2 l=9.5 $ 1.7 kohm, midway between the tt trips of 7 and 8 segments (l=8.5 and 10.5)

* follower replica and hold level
xmgen  bias_signal bias_signal level level sky130_fd_pr__nfet_01v8 w=160 l=1 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ four follower widths at 2.5 times their current density
xmlevel level level vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ hold level near 0.65 V for the comparator

* decoupling of both gate bias nodes
xcbias_signal  bias_signal  vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, takes the rf current of rgate_signal
xcbias_replica bias_replica vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, matches bias_signal

* ----------------------------------------------------------------------------
* Peak detector and replica
* ----------------------------------------------------------------------------

* Both followers sit in an isolated p-well over deep n-well with the body tied
* to the source, so the detected step is not divided by the slope factor.

* signal follower
xcc_signal gate_signal sense sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF, gate sees 0.9 of the swing, bottom plate on sense
xrgate_signal bias_signal gate_signal vss sky130_fd_pr__res_high_po w=1 l=30 $ 10 kohm, 22 ns gate time constant
xmf_signal vdd gate_signal hold_signal hold_signal sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ weak inversion at 2 uA, 0.15 pF gate load on sense
xch_signal hold_signal vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4 pF, small ripple and kickback

* The replica couples to a filtered copy of the pin. It sees no signal, but
* the pin's DC settling at power-up moves both gates together.
xrquiet sense sense_quiet vss sky130_fd_pr__res_high_po w=1 l=60 $ 20 kohm, 0.03 ohm of loss at the pin
xcquiet sense_quiet vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF, 4 MHz corner, pin swing down 44 dB

* replica follower
xcc_replica gate_replica sense_quiet sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ matches xcc_signal
xrgate_replica bias_replica gate_replica vss sky130_fd_pr__res_high_po w=1 l=30 $ matches xrgate_signal
xmf_replica vdd gate_replica hold_replica hold_replica sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matches xmf_signal
xch_replica hold_replica vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ matches xch_signal

* discharge currents, 2 uA each
* One long device a side has the 160 um2 of the former 20-device stack, for
* the same matching, and a tenth of the simulation cost.
xms_signal  hold_signal  nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ w/l a tenth of the reference
xms_replica hold_replica nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches the signal sink

* ----------------------------------------------------------------------------
* Clock buffer
* ----------------------------------------------------------------------------

xmck1n clk_bar clk vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ minimum logic size
xmck1p clk_bar clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmck2n clk_int clk_bar vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ drives the tail and precharge gates
xmck2p clk_int clk_bar vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* StrongARM comparator
* ----------------------------------------------------------------------------

xmtail tail clk_int vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fast switch, input pair sets the current

* input pair
xmin_signal  drain_signal  hold_signal  tail vss sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 80 um2 for offset
xmin_replica drain_replica hold_replica tail vss sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58

* cross-coupled latch
xmln_signal  out_signal  out_replica drain_signal  vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for matching
xmln_replica out_replica out_signal  drain_replica vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmlp_signal  out_signal  out_replica vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for matching
xmlp_replica out_replica out_signal  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* precharge
xmpo_signal  out_signal    clk_int vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resets within the low phase
xmpo_replica out_replica   clk_int vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpd_signal  drain_signal  clk_int vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpd_replica drain_replica clk_int vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Set-reset latch
* ----------------------------------------------------------------------------

* out_signal falls when hold_signal wins, which sets amp_hi. Both outputs are
* high during precharge, so the latch holds the last decision.

* amp_hi = nand(out_signal, amp_lo)
xmsa_p1 amp_hi out_signal vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand2_1 sizes
xmsa_p2 amp_hi amp_lo     vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsa_n1 amp_hi out_signal nsa  vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xmsa_n2 nsa    amp_lo     vss  vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88

* amp_lo = nand(out_replica, amp_hi)
xmsb_p1 amp_lo out_replica vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand2_1 sizes
xmsb_p2 amp_lo amp_hi      vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsb_n1 amp_lo out_replica nsb  vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xmsb_n2 nsb    amp_hi      vss  vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88

* Skew the latch so that it powers up with amp_hi low. The supply ramp lifts
* amp_lo through xcup_lo while xcup_hi holds amp_hi at vss.
xcup_hi amp_hi vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, several times the latch node
xcup_lo amp_lo vdd sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, bottom plate on vdd

* ----------------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------------

cw_sense        sense        vss 20f $ wire, pin to coupling capacitor, and its bottom plate
cw_hold_signal  hold_signal  vss 20f $ wire, hold capacitor to comparator
cw_hold_replica hold_replica vss 20f $ wire, hold capacitor to comparator
cw_amp_hi       amp_hi       vss 10f $ wire, latch to pin

.ends detector
