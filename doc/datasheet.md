<!-- datasheet.md   morrow-pierce SAW reference oscillator -->

# morrow-pierce datasheet

morrow-pierce is a 622.31 MHz SAW reference oscillator for the link PLL of
an accelerator chip, on the SKY130 PDK, for a 1.62 V to 1.98 V supply and
-30 C to 85 C. The sustaining amplifier is a Pierce chain of three
inverting stages. A trimmed resistor loads the second stage and sets the
phase lag into the third, which lifts the negative resistance well above the
30 ohm that one stage reaches against the 2.79 pF of the resonator's shunt
capacitance. The third stage is split into eight equal segments. After
power-up the back-off logic switches segments off while a peak detector
still sees amplitude, which lowers the current and the drive level of the
resonator. Pierce load capacitors of MIM and inversion-mode pfet
varactors take a control voltage for tuning, and a self-biased inverter
buffer drives the PLL.

## 1 Pins

The top cell saw_oscillator has the pins below.

| Pin       | Direction      | Function                                          |
|-----------|----------------|---------------------------------------------------|
| vdd, vss  | supply         | 1.62 V to 1.98 V                                  |
| vddck     | supply         | clock buffer supply, joined to vdd in the package |
| xin, xout | analog         | resonator pins, each double-bonded                |
| vtune     | analog input   | varactor control, 0 V to vdd                      |
| trim[2:0] | digital input  | phase resistor code                               |
| iref      | analog input   | 20 uA reference current into the pin              |
| seg[7:0]  | digital input  | stage-3 segment enables, from the back-off logic  |
| clk       | digital input  | 20 MHz comparator and logic clock                 |
| amp_hi    | digital output | latched comparator decision                       |
| ck_out    | digital output | 622.31 MHz clock to the PLL                       |

The back-off logic (module backoff) sits in the host's digital area and has
the ports below.

| Port     | Direction | Function                                        |
|----------|-----------|-------------------------------------------------|
| clk      | input     | 20 MHz, the comparator clock                    |
| rst_n    | input     | asynchronous reset, active low, released on clk |
| amp_hi   | input     | comparator decision, taken on the falling edge  |
| seg[7:0] | output    | segment enables, a thermometer code             |

## 2 Operating conditions

Every figure of this datasheet holds under the conditions below.

| Condition          | Value                                               |
|--------------------|-----------------------------------------------------|
| supply             | 1.62 V to 1.98 V                                    |
| temperature        | -30 C to 85 C                                       |
| reference current  | 20 uA                                               |
| clock              | 20 MHz, 1 ns edges                                  |
| trim code          | 4                                                   |
| vtune              | 0.9 V, except where a row names the ends            |
| resonator          | Rs 12.89 ohm, Ls 35.308 uH, Cs 1.853 fF, Co 2.79 pF |
| package, each pin  | 0.5 pF pad, 0.75 nH bond, 0.5 pF board              |
| PLL load on ck_out | one sky130_fd_sc_hd__inv_4 and 50 fF                |

The corners are tt (1.8 V, 27 C), ss_hot (1.62 V, 85 C), ss_cold (1.62 V,
-30 C), ff_hot (1.98 V, 85 C) and ff_cold (1.98 V, -30 C). The slow corners
carry high resistor and capacitor values and the fast corners low ones.

## 3 Characteristics

Each row is given at every corner it judges, with its limit, its smallest
margin over the corners and its source. Extracted means that the drawn core
is simulated from its extraction (capacitance only, parallel fingers
merged) and the other blocks from their schematics. Every figure comes from
the CI run of 2026-12-27 on commit ee9ddc3, each row from its own signoff
bench at each corner. The plots of sections 6 to 9 are drawn by `make plots`
(benches/plots.tcl) from the runs of `make records` on commit ee9ddc3, and
each names that run in its title. A dash marks a corner that the row does
not judge.

| Row                                       | Limit        | tt             | ss_hot | ss_cold | ff_hot  | ff_cold | Margin | Source    |
|-------------------------------------------|--------------|----------------|--------|---------|---------|---------|--------|-----------|
| -Re(Zc) after back-off (ohm)              | 65 to 390    | 109.0          | 101.9  | 147.6   | 72.7    | 72.6    | 7.6    | extracted |
| same, 12 mismatch samples (ohm)           | 65 to 390    | 105.5 to 110.2 | -      | -       | -       | -       | 40.5   | extracted |
| kicked ratio, late to early               | at most 0.1  | 0.0012         | 0.0084 | 0.0090  | 0.00004 | 0.00015 | 0.091  | extracted |
| pushing (ppm/V)                           | at most 25   | 4.4            | 24.2   | 20.5    | 9.6     | 3.0     | 0.8    | extracted |
| tuning (ppm each side)                    | at least 10  | 11.3           | 13.2   | 13.4    | 11.9    | 11.1    | 1.1    | extracted |
| t90 from enable (us)                      | at most 100  | 16.6           | 20.3   | 13.4    | 22.1    | 24.1    | 75.9   | model     |
| model against AC (%)                      | at most 15   | 0.4            | 2.5    | 3.3     | 0.2     | 0.5     | 11.7   | model     |
| supply current (mA)                       | at most 12   | 5.85           | -      | -       | -       | -       | 6.15   | extracted |
| back-off steps, whole circuit             | exactly 1    | 1              | -      | -       | -       | -       | met    | extracted |
| amplitude hold, whole circuit             | at least 0.7 | 0.839          | 0.942  | 0.915   | 0.853   | 0.864   | 0.139  | extracted |
| gain margin (dB)                          | at least 6   | 6.90           | 7.23   | 6.09    | 8.71    | 7.50    | 0.09   | extracted |
| bias error at start-up (mV)               | at most 50   | 0.94           | 0.80   | 0.68    | 1.35    | 1.21    | 48.6   | extracted |
| -Re(Zc) held to 85 C (ohm)                | at least 65  | -              | -      | 101.9   | -       | 72.7    | 7.7    | extracted |
| back-off steps, walk                      | 0 to 2       | 1              | 0      | 0       | 1       | 1       | met    | extracted |
| logic testbench failures                  | 0            | 0              | -      | -       | -       | -       | met    | RTL       |
| unknown bits after reset                  | 0            | 0              | -      | -       | -       | -       | met    | RTL       |
| routing violations                        | 0            | 0              | -      | -       | -       | -       | met    | routed    |
| worst derated slack (ns)                  | at least 0   | 0.124          | -      | -       | -       | -       | 0.124  | routed    |
| core current after back-off (mA), stretch | at most 4    | 5.24           | -      | -       | -       | -       | -1.24  | extracted |
| phase noise at 100 kHz (dBc/Hz), stretch  | at most -140 | -133.0         | -130.0 | -127.2  | -139.7  | -138.9  | -12.8  | extracted |

The kicked ratio is the swing 250 ns to 300 ns after a 1 ns kick at xout
over the swing 10 ns to 60 ns after it, with the motional arm removed, at
every trim code, at 8 segments and at the floor, and with vtune at 0 V,
0.9 V and vdd. The gain margin covers the same cases. Pushing is computed
from the reactance at 1.62 V and 1.98 V, and tuning from the reactance at
vtune 0 V, 0.9 V and vdd, both at the corner's own stop count. The phase
noise is a Leeson estimate from a small-signal noise analysis, since
ngspice has no periodic noise analysis. The two stretch rows are not met.

## 4 Trim code

The part is specified at trim code 4. The phase resistor is 25 kohm with
three switched branches in parallel, and code 4 gives 12.8 kohm. Over the
codes it spans 9.4 kohm to 25 kohm. The stability and kick rows hold at
every code, so a host may trim without losing stability. The other rows are
judged at code 4 alone.

## 5 Back-off

The logic sets every segment on at reset and ignores amp_hi for 2 us while
the detector's hold node settles. It takes the first step after 8 high
decisions in a row, then one decision every 13.5 us, and stops at the first
low decision or at the floor of 7 segments. The count is then held until
reset. The logic's parameters are given below.

| Parameter   | Value | Meaning                                       |
|-------------|-------|-----------------------------------------------|
| IGNORE      | 40    | clocks after reset with amp_hi ignored (2 us) |
| START_COUNT | 8     | high decisions in a row before the first step |
| STEP_WAIT   | 270   | clocks between decisions (13.5 us)            |
| FLOOR       | 7     | fewest segments                               |

STEP_WAIT spans 2.9 envelope time constants at tt with 8 segments, so each
decision sees the amplitude after the step before it has settled. amp_hi
and the reset release pass two-flop synchronisers on the falling clock
edge, because the comparator fires on the rising edge and its latch holds
through precharge.

The detector's step over its replica is largest while the chain still
amplifies linearly and falls once the chain limits, so the comparator can
fire while the amplitude is still growing. At tt, ss_cold and both ff
corners the logic takes its one step during start-up and the part settles
at 7 segments. At ss_hot the part stays at 8 segments, but the detector
stays just below the comparator's trip there, so the comparator's offset
can make a slow part step. The step at ss_cold is narrow. The envelope
model with the logic co-simulated takes it (doc/records.md), while the
backoff bench, which holds the motional current on levels on the way up,
reads the comparator high on exactly half of the clock edges of one level
and judges its rows at 8 segments. Both counts meet every row there
(section 3 and the failure note on the count held from 85 C). Since the
count is held, a part that backed off cold must still start warm, and the
row for -Re(Zc) held to 85 C covers the nominal corners. A part that steps
at ss_cold gives 71.3 ohm when held to 85 C (backoff bench at ss_hot, CI
run on ee9ddc3).

## 6 Power-up

The supply ramps first, with iref and clk running and rst_n low. The bias
points of the gain chain, the buffer and the detector settle within 20 us
of a 1 us supply ramp, with the motional arm removed and amp_hi low (row
for the bias error at start-up). rst_n is then released and the amplitude
grows from the thermal level. The figure below gives the envelope of the
motional current from the envelope model at every corner, each fitted from
the describing-function runs of its corner, with the logic co-simulated.

![Start-up envelope](startup.png)

The records of `make records` (doc/records.md) give the start-up at every
corner with vtune at 0 V, 0.9 V and the supply. The slowest is ss_hot with
vtune at the supply, 34.4 us to 90% of the settled amplitude, where the
bank is largest (model, `make records` on commit ee9ddc3).

## 7 Negative resistance

-Re(Zc) falls with the motional current as the chain limits, and the part
settles where it meets Rs. The figure below gives -Re(Zc) at 8 and 7
segments at every corner, from the describing-function runs of the model
fit.

![-Re(Zc) against amplitude](neg_re.png)

## 8 Tuning

The figure below gives the small-signal pull from mid-range against vtune at
every corner, with every segment on. Most of the range lies between 0.7 V
and 1.0 V, where the varactor channel inverts. Below about 0.5 V the
small-signal pull turns back and the tuning slope changes sign, at every
corner. The settled pull at the stop count (tuning row) is at least
11.1 ppm each side, at ff_cold (CI run on ee9ddc3).

![Tuning curve](tuning.png)

## 9 Stability

The sustaining loop is opened between Co and the board side of the xin
package and its gain taken by double injection. The figure below gives the
case with the smallest margin at the five corners, at ss_cold with every
segment on, vtune at 0 V and trim code 2, 6.09 dB with the phase crossing
at 949 MHz (extracted core, `make records` on commit ee9ddc3). The pbias
loop keeps a margin of 36.4 dB to 37.2 dB over the corners (CI run on
ee9ddc3).

![Loop gain](loop_gain.png)

## 10 Layout

The drawn core holds the gain chain, its trim and both varactor banks. It
measures 232.1 um by 405.0 um (94,040 um2) and passes DRC (Magic and the
KLayout deck) and LVS against its schematic. The picture below is drawn by
`make picture` from the layout that layout/core.tcl writes. The back-off logic, routed by
the PDK's stock OpenROAD flow for sky130hd, has 124 cells in 3,744 um2 of
core.

![Drawn core](core_layout.png)

## 11 Limitations

The items below are open and stand in signoff/pending with their figures.

| Item             | State                                                                        |
|------------------|------------------------------------------------------------------------------|
| stretch rows     | core current after back-off 5.24 mA, phase noise -127.2 dBc/Hz at ss_cold    |
| supply impedance | the supply impedance that the core stands at 622 MHz is not simulated        |
| crossings        | gain margin 5.00 dB at ss devices, 1.98 V, -30 C, against 6 dB               |
| back-off rules   | 7 segments give 71.3 ohm to 72.7 ohm at three corners against the 80 planned |
| detector         | not monotonic in the motional current at three crossings (section 5)         |
| tuning slope     | the small-signal pull turns back below about 0.5 V                           |
