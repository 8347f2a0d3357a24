<!-- README.md   morrow-pierce SAW reference oscillator -->

# morrow-pierce

morrow-pierce is a 622.31 MHz SAW reference oscillator for the link PLL of an
accelerator chip, designed at transistor level on the SKY130 PDK for a
1.62 V to 1.98 V supply and -30 C to 85 C. The resonator is off chip (BVD
model: Rs 12.89 ohm, Ls 35.308 uH, Cs 1.853 fF, Co 2.79 pF). A single-stage
Pierce loaded by Co tops out near 30 ohm of negative resistance at this
frequency, so the sustaining amplifier is a chain of three inverting stages.
A trimmed resistor in the second stage sets the phase lag that lifts
-Re(Zc) above that ceiling. After power-up the back-off logic removes
stage-3 segments while the peak detector still sees amplitude, which sets the
current and the resonator drive level.

The core (the gain chain, its trim and both varactor banks) is drawn in
Magic, and every row of the specification is judged with the core taken
from its extracted layout and the other blocks from their schematics. A
Verilog-A envelope model, fitted at each corner from describing-function
runs of the same netlists, carries the start-up and back-off record. The
datasheet is doc/datasheet.md.

## 1 Block diagram

The five analog blocks, the logic and the off-chip parts are connected as
shown below.

```
            vtune            trim[2:0]                   seg[7:0]
              |                  |                          |
       +------v------------------v--------------------------v------+
       |  varactor    stage 1 -> stage 2 -> phase -> stage 3       |
 xin o-+--+ load_caps  (gain_chain)          resistor  8 segments -+-+--o xout
       |  |                                                        | |
       |  +--> buffer --> ck_out                       detector <--+ |
       |                                       clk --> (follower,  | |
       |  bias: iref -> pbias, vgate, nbias            StrongARM)  | |
       +-------------------------------------------------|---------+ |
                                                       amp_hi        |
   resonator and package between xin and xout            |           |
                                          backoff logic <+ (clk, rst_n)
                                          drives seg[7:0]
```

The gain chain, the trim and both varactor banks form the drawn core. The
top cell saw_oscillator adds the load capacitors, the bias, the detector
and the buffer.

## 2 Pins

The top cell has the pins below.

| Pin       | Direction      | Function                                          |
|-----------|----------------|---------------------------------------------------|
| vdd, vss  | supply         | 1.62 V to 1.98 V                                  |
| vddck     | supply         | clock buffer supply, joined to vdd in the package |
| xin, xout | analog         | resonator pins, each double-bonded                |
| vtune     | analog input   | varactor control, 0 V to vdd, 0.9 V at mid-range  |
| trim[2:0] | digital input  | phase resistor code, 4 in the datasheet           |
| iref      | analog input   | 20 uA reference current                           |
| seg[7:0]  | digital input  | stage-3 segment enables from the back-off logic   |
| clk       | digital input  | 20 MHz comparator and logic clock                 |
| amp_hi    | digital output | latched comparator decision                       |
| ck_out    | digital output | 622.31 MHz clock to the PLL                       |


## 3 Results

The table below gives every row of the specification and the project's own
rows at each corner, with the limit and whether it is met, in the order of
the datasheet. Every figure comes from the CI run of section 7 on commit
ee9ddc3, with the core taken from its merged extraction and the other
blocks from their schematics, the model rows from the envelope model fitted
at each corner, and the logic rows from the RTL and its routed layout. The
corners are tt (1.8 V, 27 C), ss_hot (1.62 V, 85 C),
ss_cold (1.62 V, -30 C), ff_hot (1.98 V, 85 C) and ff_cold (1.98 V,
-30 C), with high resistor and capacitor values at the slow corners and
low ones at the fast corners. A dash marks a corner that the row does not
judge.

| Row                        | Limit                 | tt             | ss_hot | ss_cold | ff_hot  | ff_cold | Met |
|----------------------------|-----------------------|----------------|--------|---------|---------|---------|-----|
| neg_re (ohm)               | 65 to 390             | 109.0          | 101.9  | 147.6   | 72.7    | 72.6    | yes |
| neg_re_mismatch (ohm)      | 65 to 390             | 105.5 to 110.2 | -      | -       | -       | -       | yes |
| no_parasitic_osc           | at most 0.1           | 0.0012         | 0.0084 | 0.0090  | 0.00004 | 0.00015 | yes |
| pushing (ppm/V)            | at most 25            | 4.4            | 24.2   | 20.5    | 9.6     | 3.0     | yes |
| tuning (ppm each side)     | at least 10           | 11.3           | 13.2   | 13.4    | 11.9    | 11.1    | yes |
| startup_model (us), model  | at most 100           | 16.6           | 20.3   | 13.4    | 22.1    | 24.1    | yes |
| model_agreement (%), model | at most 15            | 0.4            | 2.5    | 3.3     | 0.2     | 0.5     | yes |
| supply_current (mA)        | at most 12            | 5.85           | -      | -       | -       | -       | yes |
| function_tt (steps)        | exactly 1             | 1              | -      | -       | -       | -       | yes |
| function (amplitude hold)  | at least 0.7          | 0.839          | 0.942  | 0.915   | 0.853   | 0.864   | yes |
| stability (dB)             | at least 6            | 6.90           | 7.23   | 6.09    | 8.71    | 7.50    | yes |
| startup (mV)               | at most 50            | 0.94           | 0.80   | 0.68    | 1.35    | 1.21    | yes |
| hot_hold (ohm), own row    | at least 65           | -              | -      | 101.9   | -       | 72.7    | yes |
| stop_spread (steps), own   | 0 to 2                | 1              | 0      | 0       | 1       | 1       | yes |
| logic_bench (failures)     | 0                     | 0              | -      | -       | -       | -       | yes |
| logic_reset (unknown bits) | 0                     | 0              | -      | -       | -       | -       | yes |
| flow_violations            | 0                     | 0              | -      | -       | -       | -       | yes |
| flow_slack (ns)            | at least 0            | 0.124          | -      | -       | -       | -       | yes |
| core_current_backoff (mA)  | at most 4, stretch    | 5.24           | -      | -       | -       | -       | no  |
| phase_noise (dBc/Hz)       | at most -140, stretch | -133.0         | -130.0 | -127.2  | -139.7  | -138.9  | no  |

neg_re_mismatch gives the range over 12 mismatch samples at tt. tt, ss_cold
and both ff corners stop at 7 of 8 segments after one step, and ss_hot holds
all 8. At ss_cold the step is narrow. The envelope model takes it
(doc/records.md), while the backoff walk reads the comparator high on
exactly half of the clock edges of one level and judges the rows of its
bench at 8 segments, so the table gives ss_cold at 8. hot_hold is -Re(Zc) at
85 C with the count that the part reached at -30 C, since the count is held
until reset. The phase noise is a Leeson estimate from a small-signal noise
analysis, not a periodic noise analysis.

The drawn core is judged alone by signoff/core.toml, on its own rows. Both
figures come from `signoff run signoff/core.toml` in the CI run of
2026-12-27 on commit ee9ddc3 (extracted layout).

| Row                    | Limit          | Figure (CI run) | Met |
|------------------------|----------------|-----------------|-----|
| area (um2)             | at most 100000 | 94,040          | yes |
| core_current_rest (mA) | at most 5, tt  | 4.83            | yes |

DRC (Magic and the KLayout deck), LVS and the capacitance-only extraction
pass, as signoff runs them. The picture below shows the core as
layout/core.tcl draws it (doc/core_layout.png, written by `make picture`),
232.1 um wide and 405.0 um tall (the bounding box that `make layout`
printed in the same CI run), with the transistor rows and their routing
channels above the MIM capacitors and the varactor banks.

![Drawn core](doc/core_layout.png)

## 4 Open items

signoff/pending holds every row that is not met yet, with its figure and
reason, and every part of the specification that is not built yet. CI
prints it after the signoff run. In short, the items below are open. The
figures of the stretch rows, backoff_rules and x_spread come from the CI run
on commit ee9ddc3 named in section 3 (backoff_rules and x_spread from the
backoff bench's printed figures), that of corner_crossings from `make
crossings` on commit c077b76 (doc/crossings.md, committed in 83dceb5), that
of tuning_slope from `make records` on commit ee9ddc3 (doc/records.md), and
that of ci_time from the runs named at the end of section 7.

| Item                 | State                                                                           |
|----------------------|---------------------------------------------------------------------------------|
| core_current_backoff | stretch row, 5.24 mA at tt against 4 mA                                         |
| phase_noise          | stretch row, -127.2 dBc/Hz at ss_cold against -140                              |
| backoff_rules        | 7 segments give 71.3 ohm to 72.7 ohm at three corners against the 80 planned    |
| detector_monotonic   | comparator high below the settled amplitude, low at it, at three crossings      |
| x_spread             | the settled all-on amplitude spreads 2.8 times over the corners                 |
| ci_time              | the signoff run takes 54 minutes and 366 CPU minutes against 30 and 120         |
| corner_crossings     | gain margin 5.00 dB at ss, 1.98 V, -30 C against 6                              |
| supply_package       | the supply impedance that the core stands at 622 MHz is not simulated           |
| vgate_sink fault     | the planted weak vgate sink is not caught                                       |
| tuning_slope         | the small-signal pull turns back below about 0.5 V at every corner              |

Five faults are planted as patches in tests/faults and applied by signoff
to a copy of the project. The first file lines of each patch say that it is
a deliberate test bug.

| Patch               | Fault                                             | Caught by             |
|---------------------|---------------------------------------------------|-----------------------|
| pbias_reference     | pbias reference sink 10 times too wide            | supply_current at tt  |
| vgate_sink          | varactor gate sink a quarter of its width         | not caught (listed)   |
| segment_switch_node | segment n-leg resistors drawn to the p-leg switch | lvs of the drawn core |
| backoff_floor       | step decision tests the segment below the floor   | logic_bench           |
| load_cap_length     | xin load MIM typed ten times too long             | startup_model (model) |

Each design failure met on the way has a note in doc/failures with its
cause and fix. doc/design_review.rst gives every finding of the design
review with the run that covers it. `make crossings` runs the shortest
bench of each block at the crossings of the ranges that no signoff corner
holds, and the backoff, tuning and pushing benches at every crossing of the
supply and temperature ends at tt, ss and ff with either passive corner,
and writes doc/crossings.md.

## 5 Tools

The project needs the tools below. Each is used where it is installed and
none is copied into the repository.

| Tool                  | Use                                                      |
|-----------------------|----------------------------------------------------------|
| signoff               | sign-off of every row, the lock and the planted faults   |
| ngspice 45            | every bench, with d_cosim for the logic                  |
| Icarus Verilog 13     | the back-off logic and its testbenches, compiled to vvp  |
| OpenVAF               | the envelope model, compiled to OSDI for ngspice         |
| Magic 8.3             | the drawn core (layout/core.tcl) and its extraction      |
| Netgen and KLayout    | LVS and the KLayout DRC deck, as signoff runs them       |
| tclsh 8.6 and tcltest | bench commands, measurements, scripts and their tests    |
| OpenROAD flow scripts | the stock flow of the back-off logic, with Yosys and STA |
| SKY130 PDK            | sky130A under $PDK_ROOT (sky130_fd_pr, sky130_fd_sc_hd)  |
| make                  | the build and test targets                               |
| GNU time              | the wall and CPU time of each signoff run in CI          |
| gnuplot               | the datasheet plots (make plots, Debian's gnuplot-nox)   |

signoff is the project's sign-off. Only a last line of SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the
pending list, so the IP is not signed off yet. CI fails on SIGNOFF FAIL and
SIGNOFF ERROR.

## 6 Supply

Every bench feeds vdd, vddck and vss from ideal sources, with no package
and no on-chip decoupling. The oscillator is a macro inside the host chip,
so its supply arrives through the host's grid and decoupling, and the
package belongs to the host's chip-level run. The pushing row covers a slow
change of the supply. The supply impedance that the core can stand at
622 MHz, which the stage-3 current draws from vdd, has not been simulated,
and supply_package in signoff/pending keeps it open.

## 7 Set-up and test

Two commands set up and test the project from a clean clone.

```
apt-get install -y make tcl time
make test
```

`make test` runs .ci/run. It installs the Debian packages that it uses,
checks that ngspice, Icarus, Magic, Netgen, KLayout, tclsh, signoff and the
PDK are installed, builds the logic, draws the core and extracts it, runs
the tests of the Tcl measurements and prints their count, then runs
`signoff run` on every configuration in signoff/, prints the wall and CPU
time of each, and prints signoff/pending. The last line of each signoff run
is its verdict, and only SIGNOFF PASS is signed off. The other targets are
listed below.

| Target         | Does                                                            |
|----------------|-----------------------------------------------------------------|
| make sim       | whole circuit at tt, printing back-off steps and amplitude hold |
| make layout    | draws the core in Magic into build/layout                       |
| make extracted | extracts the core and merges its parallel fingers               |
| make picture   | writes doc/core_layout.png from the drawn core                  |
| make crossings | the crossings of the ranges, outside CI, into doc/crossings.md  |
| make model     | compiles the envelope model with OpenVAF                        |
| make records   | the model at every corner and vtune, into doc/records.md        |
| make plots     | the datasheet plots in doc/, from the records                   |
| make flow      | the OpenROAD flow of the back-off logic, outside signoff        |

The run time of each bench is given in the table below, read from the file
times of the CI run of 2026-12-27 on commit ee9ddc3, with every core busy
and, for its first 18 minutes, `make records` running on two more. The time
is that of one corner, and the total counts every corner and sample. The
machines of the pool differ in speed by a factor of two, so every time-out
in signoff/morrow_pierce.toml is at least six times the bench's slowest run
in this run and in the CI runs on 2f02e06 and 85f459a.

| Bench     | Rows                                                                 | Time at tt | Runs | Total     |
|-----------|----------------------------------------------------------------------|------------|------|-----------|
| system    | function_tt, function                                                | 22.4 min   | 5    | 116.6 min |
| backoff   | neg_re, neg_re_mismatch, hot_hold, stop_spread, core_current_backoff | 6.1 min    | 17   | 90.7 min  |
| pushing   | pushing                                                              | 11.6 min   | 5    | 50.3 min  |
| kick      | no_parasitic_osc                                                     | 7.0 min    | 5    | 34.4 min  |
| tuning    | tuning                                                               | 6.4 min    | 5    | 32.0 min  |
| noise     | phase_noise                                                          | 4.7 min    | 5    | 22.3 min  |
| stability | stability                                                            | 2.9 min    | 5    | 15.5 min  |
| startup   | startup                                                              | 1.5 min    | 5    | 8.2 min   |
| model     | startup_model, model_agreement                                       | 1.7 min    | 5    | 7.9 min   |
| flow      | flow_violations, flow_slack                                          | 2.3 min    | 1    | 2.3 min   |
| current   | supply_current                                                       | 1.2 min    | 1    | 1.2 min   |
| logic     | logic_bench, logic_reset                                             | 0.1 min    | 1    | 0.1 min   |

The four planted faults of signoff/morrow_pierce.toml took 319 s of wall
time together. The signoff run of signoff/morrow_pierce.toml took 54.1
minutes of wall time and 366 minutes of CPU time (user and system, as GNU
time counts them for signoff and every run that it starts), the planted
faults included, and that of signoff/core.toml took 25 s. The whole .ci/run
took 54.8 minutes on the 8 cores of this machine. That misses the budget of
30 minutes and 120 CPU minutes for the whole signoff run. The back-off walk,
which the backoff, tuning, pushing and noise benches each take at every
corner, reads the comparator on five held levels a count, and the longest
single run is the whole circuit at ff_cold (25.1 minutes). Alone on an
otherwise idle machine (`signoff sim signoff/morrow_pierce.toml system
--corner tt --samples 0 -j 1` on commit 2f02e06, before the last change
to the bias block, extracted core, 2026-12-26) the system bench at tt took
24.9 minutes (1493 s), of which the whole-circuit transient took 1343 s
for 569,598 time points (2.4 ms a point, against 1.1 ms on the circuit
before the bias was first mended), against the aim of under 10 minutes.
Both misses stay open as ci_time in signoff/pending.

## 8 Repository layout

The repository is laid out as follows.

| Path           | Contents                                                        |
|----------------|-----------------------------------------------------------------|
| netlist/       | one SPICE subcircuit a block, and the parents core and top cell |
| layout/        | Magic script of the drawn core, finger merge and PNG writer     |
| model/         | Verilog-A envelope model                                        |
| rtl/           | back-off logic in SystemVerilog and its testbenches             |
| flow/          | OpenROAD flow script, its configuration and constraints         |
| benches/       | ngspice decks and Tcl bench commands, one a row                 |
| benches/lib/   | resonator fixture, deck writers and measurements                |
| benches/tests/ | tcltest tests of the measurements                               |
| signoff/       | configurations, the locked limits and the pending list          |
| tests/faults/  | planted circuit, layout and logic faults as patches             |
| tests/cases/   | the envelope model card fitted at tt, for the logic testbench   |
| doc/           | datasheet, records, design review, failure notes and plots      |
