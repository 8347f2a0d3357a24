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

* pfet mirror, 10 units each side
xpd0 pmirror pmirror vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 2 uA a unit, wide for headroom at ss_cold
xpd1 pmirror pmirror vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpd2 pmirror pmirror vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpd3 pmirror pmirror vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpd4 pmirror pmirror vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpd5 pmirror pmirror vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpd6 pmirror pmirror vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpd7 pmirror pmirror vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpd8 pmirror pmirror vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpd9 pmirror pmirror vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpo0 bias_replica pmirror vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 20 uA through the threshold resistor, 1:1 with the diode
xpo1 bias_replica pmirror vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpo2 bias_replica pmirror vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpo3 bias_replica pmirror vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpo4 bias_replica pmirror vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpo5 bias_replica pmirror vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpo6 bias_replica pmirror vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpo7 bias_replica pmirror vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpo8 bias_replica pmirror vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpo9 bias_replica pmirror vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ----------------------------------------------------------------------------
* Follower gate bias and threshold
* ----------------------------------------------------------------------------

* The threshold is set by the length of rthreshold alone. The replica gate
* sits 20 uA times rthreshold above the signal gate, and amp_hi is asserted
* once the detected step at hold_signal exceeds that voltage.
xrthreshold bias_replica bias_signal vss sky130_fd_pr__res_high_po w=2 l=12.4 $ 2.5 kohm, midway between the tt trips of 8 and 7 segments (l=14.3 and 10.5)

* follower replica and hold level
xmgen0 bias_signal bias_signal level level sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ four follower devices, 2.5 times their density
xmgen1 bias_signal bias_signal level level sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmgen2 bias_signal bias_signal level level sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmgen3 bias_signal bias_signal level level sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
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

* discharge currents, 20 devices in series for 2 uA each
xms_signal0  hold_signal  nbias ns_signal1  vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 160 um2 stack for matching
xms_signal1  ns_signal1  nbias ns_signal2  vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms_signal2  ns_signal2  nbias ns_signal3  vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms_signal3  ns_signal3  nbias ns_signal4  vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms_signal4  ns_signal4  nbias ns_signal5  vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms_signal5  ns_signal5  nbias ns_signal6  vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms_signal6  ns_signal6  nbias ns_signal7  vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms_signal7  ns_signal7  nbias ns_signal8  vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms_signal8  ns_signal8  nbias ns_signal9  vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms_signal9  ns_signal9  nbias ns_signal10 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms_signal10 ns_signal10 nbias ns_signal11 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms_signal11 ns_signal11 nbias ns_signal12 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms_signal12 ns_signal12 nbias ns_signal13 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms_signal13 ns_signal13 nbias ns_signal14 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms_signal14 ns_signal14 nbias ns_signal15 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms_signal15 ns_signal15 nbias ns_signal16 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms_signal16 ns_signal16 nbias ns_signal17 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms_signal17 ns_signal17 nbias ns_signal18 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms_signal18 ns_signal18 nbias ns_signal19 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms_signal19 ns_signal19 nbias vss         vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

xms_replica0  hold_replica  nbias ns_replica1  vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches the signal stack
xms_replica1  ns_replica1  nbias ns_replica2  vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms_replica2  ns_replica2  nbias ns_replica3  vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms_replica3  ns_replica3  nbias ns_replica4  vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms_replica4  ns_replica4  nbias ns_replica5  vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms_replica5  ns_replica5  nbias ns_replica6  vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms_replica6  ns_replica6  nbias ns_replica7  vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms_replica7  ns_replica7  nbias ns_replica8  vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms_replica8  ns_replica8  nbias ns_replica9  vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms_replica9  ns_replica9  nbias ns_replica10 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms_replica10 ns_replica10 nbias ns_replica11 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms_replica11 ns_replica11 nbias ns_replica12 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms_replica12 ns_replica12 nbias ns_replica13 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms_replica13 ns_replica13 nbias ns_replica14 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms_replica14 ns_replica14 nbias ns_replica15 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms_replica15 ns_replica15 nbias ns_replica16 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms_replica16 ns_replica16 nbias ns_replica17 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms_replica17 ns_replica17 nbias ns_replica18 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms_replica18 ns_replica18 nbias ns_replica19 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms_replica19 ns_replica19 nbias vss          vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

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
