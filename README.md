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

Every figure below comes from the schematic. The core is not drawn yet, so
no figure comes from an extracted layout, and the envelope model, the logic
testbench and the logic flow are not built yet.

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

The gain chain, the trim and both varactor banks form the core that will be
drawn. The top cell saw_oscillator adds the load capacitors, the bias, the
detector and the buffer.

## 2 Pins

The top cell has the pins below.

| Pin          | Direction      | Function                                          |
|--------------|----------------|---------------------------------------------------|
| vdd, vss     | supply         | 1.62 V to 1.98 V                                  |
| vddck        | supply         | clock buffer supply, joined to vdd in the package |
| xin, xout    | analog         | resonator pins, each double-bonded                |
| vtune        | analog input   | varactor control, 0 V to vdd, 0.9 V at mid-range  |
| trim[2:0]    | digital input  | phase resistor code, 4 in the datasheet           |
| iref         | analog input   | 20 uA reference current                           |
| seg[7:0]     | digital input  | stage-3 segment enables from the back-off logic   |
| clk          | digital input  | 20 MHz comparator and logic clock                 |
| amp_hi       | digital output | latched comparator decision                       |
| ck_out       | digital output | 622.31 MHz clock to the PLL                       |

