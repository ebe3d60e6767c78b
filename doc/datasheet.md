# jascolumnslope column ADC

jascolumnslope is one column of an 11-bit single-slope ADC for high-frame-rate CMOS image sensors,
on IHP SG13G2. It converts a correlated double sampled row in 2.72 us from a 62.5 MHz counter clock.
Six coarse counter bits come from CNT_CLK, a half-period bit from the CNT_CLK/CNT_CLKb pair, and a
16-stage current-starved delay chain of 500 ps stages splits the last 8 ns half period
(differential-clocks-assisted TDC interpolation). One LSB is 500 ps in time and 488 uV at the ramp
input (1.0 V over 2048 LSB).

The analog blocks are transistor-level SPICE on the kit's sg13_hv (3.3 V) and sg13_lv (1.2 V)
devices. The delay chain is drawn by a gdstk script and signed off as its own analog block. The
counter, decode and digital CDS are SystemVerilog, co-simulated with the transistors through
d_cosim and taken through the kit's stock OpenROAD flow. A Python error-and-noise model, fed by
block simulations at each corner, gives the SNDR and the linearity.

## Block diagram

```
 ramp ──C1──┐                3.3 V                               1.2 V
 pix  ──C2──┼─ inn ─┐                              ┌──────────────────────────────────────────┐
 vcm_ref─C3─── inp ─┴─ OPA1 ═Cc═ OPA2 ─ out stage ─┼─ down-shifter ─ start ─ stop-path replica ─┼─ 16-stage chain ── tap<16:1>
       az1 switches     az2 switches               │                           vctrl ───────┘        │
                                                   │  start, arm, cnt_clk, cnt_clkb ─ stop generator ─┼─ qa, qb
                                                   │  tap<16:1>, stop ───────────── 16 C2MOS latches ─┼─ q<16:1>
                                                   └──────────────────────────────────────────┘
             column logic (SystemVerilog): counter, half-period bit, ones count, flag, CDS ─ dout<10:0>
```

The ramp and the pixel are summed on inn through two equal 2 pF MIM capacitors, and inp holds the
same capacitance to vcm_ref, so the comparator always trips at one input level and common mode.
Before each conversion the ramp dips 400 mV below its auto-zero level, so both conversions of a row
start from OPA1's low clip and CDS cancels the comparator delay. The flip starts the chain through a
replica of the stop path. The first CNT_CLK or CNT_CLKb edge more than the arm window after the flip
stops it, and the latches freeze the taps. A conversion's code is D = 32k + 16h - n, with k the
CNT_CLK edges counted up to the stopping edge, h = 1 for a CNT_CLKb stop and n the ones in q<16:1>.
The column reports dout = clamp(D_sig - D_rst, 0, 2047).

## Pins

| Pin | Direction | Supply | Function |
|---|---|---|---|
| ramp | in | 3.3 V | shared ramp, 1.0 V over 2048 LSB, driven through 1 kOhm |
| pix | in | 3.3 V | column line, driven through 1 kOhm, matched to the ramp driver |
| vcm_ref | in | 3.3 V | comparator reference, 1.5 V |
| az1, az1b, az2, az2b | in | 3.3 V | auto-zero switches of the sampler loop and of OPA2 |
| ibias | in | 3.3 V | 0.5 uA bias current into the comparator's mirror |
| vctrl | in | 1.2 V | chain control from the DLL, through its output filter |
| cnt_clk, cnt_clkb | in | 1.2 V | 62.5 MHz counter clock and its complement |
| row_sync, rst_n | in | 1.2 V | row start and active-low reset of the logic |
| dout<10:0>, valid, flag, over_range | out | 1.2 V | row result, read on the row's last edge (phase 170) |
| vdda, vddl, vssa | supply | | 3.3 V analog, 1.2 V time digitizer, ground |

Inside the column, arm and tdc_rst run from the logic to the latches, and qa, qb and q<16:1> from
the latches to the logic, each through a kit buffer.

## Row timing

| Time after row start (ns) | Event |
|---|---|
| 0 | az1 and az2 close, the pixel is at its reset level and the ramp at its auto-zero level |
| 600, 608 | az1 opens, then az2 |
| 608 to 622 | the ramp falls to 400 mV below its auto-zero level in 2 ns and is held there until 622 ns |
| 624 | the ramp is back at 48 LSB below its auto-zero level and rises at 488 uV per 500 ps; the reset conversion counts from the edge of phase 39 and the stop generator is armed |
| 648 | the ramp crosses its auto-zero level |
| 1597.5 to 1611.5 | the pixel steps to its signal level, and the ramp falls to 400 mV below its auto-zero level in 2 ns and is held there until 1611.5 ns |
| 1613.5 | the ramp is back at 48 LSB below its auto-zero level and rises at the same slope |
| 1637.5 | the ramp crosses its auto-zero level |
| 1664 | the logic reads the reset conversion (phase 104) and clears the latches |
| 1680 | signal conversion counts from the edge of phase 105 |
| 2712 | last CNT_CLKb edge that stops the signal conversion |
| 2720 | the logic reads the signal conversion on the row's last edge (phase 170), and the next row starts: the ramp returns to its auto-zero level from 2165 LSB above it |

A row is 170 CNT_CLK periods. OPA1 needs each dip held for its 12 ns to reach its low clip, so that
both conversions start alike. The ramp must keep rising until 2720 ns. The first row after reset is
not valid.

## Input range

Each conversion counts in a window of 64 CNT_CLK periods, and the logic still takes a stop on the
CNT_CLKb edge after the last count edge, so a window reads codes 0 to 2064. The reset ramp crosses
its auto-zero level 24 ns after its count start and the signal ramp 42.5 ns before its own, and the
logic adds the difference, 133 LSB, to D_sig - D_rst. The signal code of a level is then the level
plus D_0 = D_rst - 133, where D_rst holds the comparator delay, and every level from 0 to 2047 reads
within the window as long as D_0 lies between 0 and 17 LSB. A level whose signal conversion has no
stop reads 2047 with over_range set.

The comparator delay spreads by about 9 ns over the corners, slightly more than the window leaves.
The figures below are the column testbench's at levels 0 to 2047 in the CI on revision 865af29
(schematic with the extracted chain).

| Corner | D_rst (LSB) | D_0 (LSB) | Level 0 reads | Level 2047 reads |
|---|---|---|---|---|
| tt | 137 to 138 | 4 | 0 | 2047 |
| ss_cold | 151 to 152 | 18 | 0 | 2047, over_range set |
| ff_hot | 132 to 133 | -1 | 1, flag set | 2047 |

At ff_hot the signal conversion of a dark pixel flips just before its window opens, so the chain
reads full on the first CNT_CLKb edge (D_sig = 0, flag set) and dark levels read 1. At ss_cold the
top two levels reach past the window and read 2047 with over_range set. Both stay within the
function rows' 2 LSB, with no margin left. The delay also differs from column to column: over the
24 mismatch samples of the spread testbench at tt, D_rst reads 131 to 146 LSB (sigma 4.4 LSB), so
D_0 runs from -2 to 13 LSB, and further samples or the other corners would put some columns outside
0 to 17 (signoff/pending, range_margin and range_mismatch).

## Results

Each figure names its source: the transistor schematic (junction areas and estimated wire loads)
with the extracted delay chain, the drawn chain alone, or the model fed by block runs at the corner.
The column's configuration stays SIGNOFF OPEN while any item of signoff/pending fails.

All figures come from the clean-clone CI run on revision 865af29 (`signoff run` on
signoff/column_adc.toml and signoff/delay_chain.toml, both SIGNOFF PASS). The delay chain is its
extracted layout (capacitance only) and every other block a schematic.

| Row | Limit | tt | ss_cold | ff_hot | Source, testbench |
|---|---|---|---|---|---|
| Code error, levels 0, 16, 48, 1024, 1840 | at most 2 LSB | 0 | 0 | 0 to 1 | schematic, column |
| Code error, levels 2000 and 2047 | at most 2 LSB | 0 | 0 | 0 | schematic, column |
| Analog power over a row | at most 80 uW | 58.9 to 60.4 | (44.8) | (74.4) | schematic, column |
| Auto-zero residue after 600 ns | at most 122 uV | 66.8 | 52.6 | 50.7 | schematic, autozero |
| Code error, flip 50 ps before an edge | at most 1 LSB | 0.60 | 0.60 | 0.40 | extracted chain, edge |
| Chain integral error over 8 ns | at most 250 ps | 24.4 | 24.9 | 14.4 | extracted chain, chain |
| Mid-scale code spread, 24 samples | at most 0.8 LSB sigma | 0.46 | | | schematic, spread |
| Comparator noise (.noise estimate) | at most 150 uV | 93.4 | 81.5 | 114.2 | schematic, noise |
| Phase margin, az1 / az2 loop | at least 60 deg | 94.3 / 102.5 | 93.8 / 103.9 | 94.6 / 101.8 | schematic, stability |
| Model against transistors, 16 levels | at most 1 LSB | 0 to 1 | 0 to 1 | 0 to 1 | schematic and model, staircase |
| SNDR, 2.064 kHz full-scale tone (0 to 2047 LSB), 4096 rows | at least 60 dB | 64.0 | 62.8 | 62.4 | model, model |
| SNDR, lowest of eight reset positions | | 63.3 | 62.3 | 62.4 | model, model |
| ENOB / SFDR | | 10.34 / 82.9 dB | 10.14 / 78.2 dB | 10.08 / 80.7 dB | model, model |
| INL / DNL, noiseless slow ramp to 2031 LSB | | 0.61 / 0.91 LSB | 0.90 / 0.55 LSB | 0.70 / 0.73 LSB | model, model |
| Logic testbench failures, 60 cases | 0 | 0 | | | Icarus on the RTL, logic |
| Unknown outputs after reset, 524 checks | 0 | 0 | | | Icarus on the RTL, logic |
| Worst setup / hold slack, 5 % derate | at least 0 ns | 0.877 / 0.183 | | | stock flow, slow and fast Liberty, flow |
| Routing violations | 0 | 0 | | | stock flow, flow |

The power limit is stated at tt, so the other corners stand in parentheses (level 1024). The one
LSB at ff_hot is level 0, which reads 1 there (Input range). The staircase runs once per corner, and
its codes differ by one LSB from the model at two to four of its 16 levels at each corner, in both
directions. The SNDR stretch goal of 63 dB is met at tt and missed at ss_cold and ff_hot. The INL
and DNL come mostly from the reset conversion's code stepping once along the ramp, because its delay
rises with the level in the front-end runs that feed the model (design notes, Error model, and
Sign-off cost for the likely cause in the testbench's prefix).

## Power by block

From the column testbench at level 1024 and tt (CI run above), averaged over the row from t0 to the next row's start.

| Supply | Blocks | Power (uW) |
|---|---|---|
| vdda, 3.3 V | comparator with its bias (ibias 0.5 uA included), sampler switches | 54.7 |
| vddl, 1.2 V | down-shifter, delay chain with its mirror leg, tap latches and stop generator | 5.0 |
| total | | 59.7 |

The testbench has one source per supply, so the 1.2 V blocks are not split further. The logic's
supply (vddd) and the bench's ramp and clocks are not counted.

## Area

The delay chain is drawn: 8.0 um by 96.2 um (769.6 um2), with the stop-path replica, the mirror
leg, two dummy stages and the 16 stages in one strip. The other analog blocks are not drawn yet.
Their MIM capacitors alone take about 5,760 um2 of plate (C1, C2 and C3 at 2 pF each, the coupling
and bias capacitors), which sets the column's length more than any device. The logic through the
stock flow with the kit's standard cells takes 8,132 um2 of cells at the slow and fast corners.
It is not pitch-matched, and a column array needs a custom counter row.

![Delay chain layout, bottom at the left](delay_chain_layout.png)

## Curves

The curves come from `make datasheet-plots`, which reads the model and staircase testbenches of
the CI run named in the results.

![Code error against level, transistors and model](staircase.png)

![Spectrum of the 2.064 kHz tone over 4096 rows, model at tt](sndr_spectrum.png)

![INL and DNL from a slow ramp, model at tt](model_linearity.png)

![Tap times against a straight line at the three corners, extracted chain](chain_taps.png)

## What moved from the published design

The published design ("A 2.72 us row conversion time 11-bit column parallel single slope ADC with
differential-clocks-assisted TDC interpolation for CMOS image sensor", sections 3 and 4) is in a
0.11 um CMOS process. We kept its row time, clock, resolution and the differential-clocks TDC, and
changed what the process or the specification asked for.

- **Supply split.** The published column runs at 3.3 V and 1.5 V. SG13G2's thin-oxide devices are
  rated for 1.2 V, so the time digitizer and the logic run at 1.2 V (1.08 to 1.32 V) and the
  comparator and sampler at 3.3 V (2.97 to 3.63 V).
- **Threshold devices.** The comparator, sampler switches and the down-shifter's input inverter use
  sg13_hv (thick oxide), which carries the 3.3 V swing. The chain, the latches and the stop generator
  use sg13_lv, whose delay the chain's current starving sets.
- **Chain sizing.** A stage is a current-starved inverter and a restoring inverter. The rising
  edge is starved by a 0.3/2 um sg13_lv NMOS on vctrl, long for matching, and the clearing edge by a
  0.3/0.5 um PMOS on vpb from one shared mirror leg. vctrl trims the chain to 8 ns at every corner
  (0.59 to 0.71 V), as the later DLL will set it. A replica of the
  stop path (flip-flop, OR gate and latch-clock buffer with the stop route's drawn load) feeds the
  chain, so the stop path's excess delta stays under one stage and a flip near an edge still reads
  within one LSB. The published design corrects such flips with a calibration step afterwards.
- **Noise budget.** The published comparator is two equal stages with OPA1 at 5.4 uA and a 240 kHz
  bandwidth. Here OPA1 takes 14 uA in a cascoded tail, with a diode and cross-coupled load at a
  ratio of 0.9 (gain near 60) that puts the dominant pole at its output (about 4 MHz), and a 42/1
  input pair. Its .noise figure is 81 to 114 uV against the limit of 150 uV, so the budget for the
  reset conversion's position (P5 of the design review) leaves the tone's SNDR above 60 dB.
- **Down-shifter.** The comparator's 3.3 V output drives an sg13_hv inverter on the 1.2 V supply,
  whose NMOS pulls start's input down at full 3.3 V drive, followed by sg13_lv inverters. start
  rises 0.01 to 0.2 ns after out crosses mid-supply (model testbench's front-end runs).
- **Constant-common-mode input network.** The published sampler (section 2.1) stores Vcm - Vramp
  and Vcm - Vrst on two capacitors at the two comparator inputs. We sum the ramp and the pixel on one input through two
  equal capacitors and hold the other input to vcm_ref, so the trip point and common mode are the same
  for every level. The dip's return edge drives about 1 pF of C1 and C2 in series between the two
  drivers, so the ramp and pixel source impedances must match (1 kOhm each here). A 500 Ohm
  difference already moves the reset conversion's delay by about 130 ps.
- **Counting at the stop.** The published logic takes the count and half-period bit at the flip and
  corrects afterwards. We take them at the stop, so counter and stop never race.

## Caveats

- The comparator noise is a .noise estimate at the auto-zeroed trip point, integrated from 10 Hz to
  the comparator's own band. It keeps the flicker noise that CDS would partly remove. ngspice has no
  periodic noise analysis and its devices are silent in transient.
- SNDR depends on where the reset conversion's flip falls within its LSB, because that conversion
  sees the same input in every row and its noise is a coin toss at a code boundary. The model
  testbench prints SNDR at the position that the block runs give and the lowest over eight positions
  across one LSB.
- The SNDR and the linearity are the model's. The model takes a column's chain mismatch from the
  chain's mismatch record (span sigma over four, one fixed draw), not from the transistors in CI.
- Only the delay chain is drawn and extracted (capacitance only).
- The range holds at the three corners with no margin left at ff_hot's bottom and ss_cold's top,
  and a column whose comparator delay lies off the nominal under mismatch loses codes at one end.
- signoff/pending lists these two range margins, the plan's budgets that are missed (row CPU, trim
  CPU, output-stage current, arm window, delta, trip-delay match, the solver setting, the CI time)
  and the SNDR stretch goal at ss_cold and ff_hot. No limit of the specification is missed.
