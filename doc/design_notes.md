# Design notes

Each entry is a failure met while building the column, with its cause and the fix. Every figure is
schematic (junction areas and estimated wire loads, no extraction). Figures marked CI come from the
whole signoff run of the clean-clone CI; the others come from hand-run rows and scratch decks outside
CI, at the corner named.

## Comparator

- **OPA1 could not recover in the dip.** A cross-coupled load at a ratio of 0.75 with a free output
  let the off side rise to vdda, and the cross device held it there for more than 16 ns. Diode loads
  with a bounded swing recovered in about 6 ns. The later high-gain OPA1 kept a cross-coupled pair
  (ratio 0.9) but clamps its output with two anti-parallel sg13_lv_pmos diodes.
- **Hysteresis in OPA2 broke the delay matching.** Cross-coupled ratios of 0.875 to 1.25 recovered
  too late after the flip, and the two conversions' trip delays differed by 1 to 3 ns. The hysteresis
  moved to a small sink on o2p that out switches on, with its own gate node so that it never kicks
  ibias.
- **Noise 247 to 292 uV against 150 uV.** With an OPA1 gain of about 5 the whole chain's band of tens
  of MHz integrated the noise. The dominant pole moved to OPA1's output, with a gain near 50 and a
  3 dB bandwidth of 4 to 5.3 MHz. Noise is now 81.5 to 114.2 uV over the corners (CI,
  noise testbench).
- **Auto-zero slew-limited at ss_cold (416 uV).** OPA1's tail rose from 10 to 14 uA, which gives
  49.3 to 65.7 uV over the corners (CI, autozero testbench).
- **Wide input pair cost ramp gain.** A 56/2 pair at a gain of 64 showed its gate-drain capacitance
  about 65 times larger at inn, and the ramp-to-inn gain fell from 0.49 to 0.36. A 42/1 pair brings
  it to 0.41 to 0.43 at the trip point (hand-run rows).
- **The 100 mV dip did not reset the comparator at ss_cold.** The OPA1 clamp sits near +/-0.5 V
  there, and a 100 mV dip (49 mV at inn) does not switch the pair fully, so the signal conversion
  started from +0.18 V instead of the clip and flipped 4.4 ns early. The dip is now 400 mV, which
  switches the pair fully at every corner. OPA2's swing was bounded by bleed currents so it also
  swings back within the dip.
- **Bias nodes kicked by large steps.** A 0.4 V fall of OPA1's tail node moved vcn by 34 mV, and
  the hysteresis switch moved ibias by 5 mV, each with about 100 ns of recovery. The cascode bias
  diode was lengthened, vcn got a 0.5 pF capacitor, and the hysteresis sink got its own gate node.

## Delay chain and stop generator

- **Stop flip-flop missed a reset.** A reset arriving while the clock was high lost to the set stack,
  because the master still held a 1. An NMOS on tdc_rst now clears the master too.
- **Arm window spread over corners.** A start delay made of gates gave 125 ps at ff_hot and 310 ps
  at ss_cold. An rppd and gate-capacitance RC replaced it, which narrows the spread to 147 to 312 ps
  (scratch timing decks), still just outside the 150 to 300 ps budget.
- **Operating point failed at ss_cold** with the kit buffers in the testbench. The chain and edge
  testbenches ramp both supplies from zero in 1 ns.
- **vpb settled slowly.** Sixteen large PMOS starving gates hung on a mirror leg of about 4 uA. They
  shrank to 0.3/0.5, since the PMOS side only times the clearing edge.

## Drawn delay chain

Figures in this section come from hand runs of the chain testbench on the extracted chain
(capacitance only) at the corner named, and from `signoff run signoff/delay_chain.toml`.

- **Act.c on the switch PMOS.** Its 0.6 um Activ stepped down to the starving PMOS's 0.3 um only
  0.11 um past the gate. The wide part now runs 0.23 um past the gate.
- **Gat.d on the 0.15 um devices.** The Activ widened for the contact 0.04 um from the gate. Narrow
  devices now keep 0.14 um between contact and gate.
- **The stop route kicked vctrl.** rstop first ran over the starving gates and coupled 1.0 fF into
  vctrl. Each start lifted vctrl by 12 mV, stage delays rose from 487 to 508 ps along the chain, and
  the integral error at ff_hot was 44 ps. rstop now runs over the vssa rail, which leaves 0.34 fF
  and 38 to 40 ps.
- **rstop and rstopb side by side** coupled 13 fF. They now run over opposite rails on different
  layers, which leaves 2.5 fF, all inside the replica.
- **Replica wiring too heavy.** One long track per net put 6.5 fF on rq and 3.8 fF on rqb, and the
  replica took 532 ps at ss_cold. With the drains facing each other across the well edge and
  narrower tracks, rq carries 4.4 fF and rqb 1.8 fF, and the replica takes 421 ps.
- **The drawn replica is later than the estimated one.** Against the schematic's estimates the
  chain input moved 15 ps later at tt, 36 ps at ss_cold and 6 ps at ff_hot (replica 254.6, 420.6
  and 175.0 ps). The stop generator in the tap latches is a schematic with estimated loads, so its
  estimates were set to the replica's extracted wiring (stop 8 fF, stopb 9.2 fF, qa and qb 4.4 fF,
  1.8 fF on each flip-flop's slave node and 1.7 fF on the OR node), which keeps delta.
- **Solver noise in the integral error.** The same extracted netlist read 36.7 ps in one
  configuration and 23.9 ps in the other at tt, because tap times move by up to 15 ps with the
  order of the subcircuits in the deck. The figure carries about 7 ps of such noise.
- **The chain testbench searched vctrl itself** in ten bisection steps of 31 ns and took 113 to
  137 s of CPU a corner. It now runs at the vctrl that the trim search finds on the nominal chain,
  37 s at tt, and a mismatch sample keeps the nominal chain's vctrl, as the later DLL will.

## Logic and co-simulation

- **A 170-clock row was never read.** The logic read the signal conversion only with row_sync low on
  the edge after phase 170, and on a 2720 ns row that edge carries the next row's row_sync. It now
  reads there whatever row_sync does. A three-row Icarus run with a stop on the last edge (k = 64)
  gave the same codes for rows of 170 and 171 clocks, and the edge testbench reads its second row
  2720 ns after the first with valid high.

- **Unknown outputs in the first Icarus run.** An initialiser on rst_n gives no falling edge, so
  the asynchronous reset never ran. The testbench drives rst_n from x to 0.
- **Icarus 13 returns 1 from $isunknown on a fully known concatenation.** Unknown checks use the
  reduction form `(^{...}) === 1'bx` instead.
- **ngspice reads > and < inside let as redirection.** Comparisons in control blocks use gt, lt and
  ge.
- **d_cosim reported 0 inputs and 0 outputs** when a hand-run copy of a testbench lost the link to
  the compiled logic. The logic then never armed the stop generator. signoff links the file itself.
- **The logic ran rows of its own when row_sync stopped.** After a read with row_sync low it started
  phase 1 on the next edge by itself, so a gap of more than about 40 clocks gave spurious arm and
  tdc_rst pulses, and one of more than 171 clocks a phantom row read as valid and over-range. The read
  edge now clears running unless row_sync is high on it. The logic testbench's cases idle_after_row
  (400 clocks) and row_after_idle fail on the old RTL (one failure) and pass on the new.
- **A conversion with no stop showed no flag in the first model.** The model cleared the taps of a
  conversion that no edge stopped, while the latches are still open at the read and show every tap
  that has risen by then, so the logic flags it. The model now counts the taps that rose before the
  read edge, and the logic testbench's case signal_last_window (a flip inside the arm window of the
  last CNT_CLKb edge) expects flag and over-range together.
- **The flow's worst hold path is the S1 case.** At the fast Liberty corner the clock tree takes
  0.14 to 0.16 ns, longer than qa's minimum clock-to-q of 0.095 ns at ff_hot, so a counter with no
  delay ahead of its registers would see a stop on the edge that caused it. The input buffer on qa
  (68 ps) and the gates behind it leave 0.165 ns of hold slack, and the flow added no hold buffer
  (hand run of the flow testbench, extracted chain). q is timed from CNT_CLKb alone, the later of the
  two launching clocks, so its hold at a CNT_CLK stop is not checked. The logic reads q only on the
  read edges, long after any stop.
- **The port-delay runs first missed the arm window at ff_hot.** The ladder of flips was placed with
  a guessed down-shifter delay of 0.8 ns, so every lead came out long and every flip was caught. The
  ladder is now placed from the measured delay of early flips in the same run.

## Measurements

- **ngspice keeps a control-block meas result to 7 significant digits.** The auto-zero testbench
  took inn and inp near 1 V at 1 uV resolution, and its residue moved by about 1.3 uV when the
  arithmetic moved to Python on the wrdata vectors (benches/measure.py): 65.7 to 66.8 uV at tt on
  the schematic (hand run of the autozero testbench). Every testbench now leaves its arithmetic to
  benches/measure.py, which tests/test_measure.py checks against synthetic runs with known answers.
- **The chain's tap times move with the solver's step history.** Moving the trim's span
  measurement from meas to Python moved the trimmed vctrl by 1 uV at tt (0.626192 to 0.626191 V), and
  the chain testbench's tap 16 then crossed 15 ps earlier (28.9825 against 28.9672 ns), while meas
  and Python agree to the femtosecond on one run. The span therefore carries about 15 ps of
  numerical scatter at a 100 ps step limit, which is part of the gap between the trim and chain
  testbenches' spans (hand runs of the chain testbench, extracted chain).

## Error model

Figures in this section come from hand runs of the model and staircase testbenches on the extracted
chain, with every other block a schematic, at the corner named.

- **The reset conversion's delay follows the previous row's level.** The front-end runs of the model
  testbench show the reset conversion's trip delay rising by 0.35 ns at tt (0.25 ns at ff_hot, 0.48 ns
  at ss_cold) from level 48 to level 1840, the pixel level before the row. The signal conversion moves
  with it within 15 ps, so CDS cancels it, but the reset code steps by one LSB somewhere along a slow
  ramp and the noiseless transfer repeats one code there (DNL +1). The model takes both delays from
  front-end runs at levels 48, 944 and 1840 and interpolates.
- **The first INL and DNL search assumed a rising code.** At ff_hot the reset code's step made the
  output fall by one code on the slow ramp, and the transition search stopped. INL and DNL now come
  from the code density of the noiseless ramp.
- **A model fault that the model did not see.** The stop generator's start-delay resistor drawn ten
  times too long moved the arm window from 210 to 957 ps at tt, but SNDR fell only from 62.4 to
  61.5 dB, since a flip inside the window still lands within two LSB of the truth. A tenth-width
  OPA1 diode load broke the comparator, so the front-end runs never saw a flip, and a crash is no
  catch. The planted fault is now a tenth-width OPA1 input pair, which raises the .noise figure to
  168, 150 and 200 uV at tt, ss_cold and ff_hot.

## Whole column

- **The column read 4 to 5 LSB high at levels 48 and up.** The first column testbench drove the
  ramp through 500 Ohm and the pixel through 2 kOhm. The ramp climbs back about 376 mV in 2 ns at the
  end of each dip, and that edge drives a current pulse through C1 and C2 in series (about 1 pF) from
  the ramp source into the pixel source. With unequal impedances inn moves by about
  I(Rpix - Rramp)/2, here from 12 mV below the trip to 56 mV above it for 3 ns. OPA1 leaves its clip
  and has not returned when the reset conversion starts. A signal conversion at level 48 or more
  starts far enough below the trip to be pulled back into the clip, so only the reset conversion
  carried the error (2.4 ns at tt, 3.6 ns at ss_cold). A resistor network in the sampler or a
  rounded dip could not fix it at every corner, and a deliberate input offset cost 24 ns of delay.
  The ramp and pixel drivers now match (1 kOhm each), and the two conversions' trip delays agree
  within 26 ps at tt, 46 ps at ss_cold and 21 ps at ff_hot on the column testbench (CI). A mismatch of 500 Ohm between them already gives
  about 130 ps, so the later ramp generator and column line must keep their impedances matched.
- **Operating point failed at ss_cold.** With every latch and kit buffer powered at t = 0, gmin and
  source stepping failed. The column testbench now ramps its supplies in the first nanosecond, as the
  chain and edge testbenches do, and the 160 ns prefix settles the column before the row.
- **d_cosim cannot restart after a reset.** The edge testbench first placed its flips with
  alterparam and reset, and every run after the first reported 0 co-simulator ports, so the logic
  never armed. Both edge cases now run as two rows of one transient, with the down-shifter delay per
  corner taken from the testbench's own start crossings.
- **A column row takes 270 to 333 s of CPU against the plan's 60 s** (tt to ss_cold, CI's run). The
  row needs about 14,000 time points, because the 62.5 MHz clocks toggle the stop generator and the logic buffers
  every 8 ns for 2.9 us, and each point evaluates about 600 PSP transistors (the 23 kit buffers alone
  cost about 60 s). At level 1024 and tt, gear integration at reltol 1e-4 took 508 s and at 1e-3
  311 s, with the same code and flip times within 6 ps. Trapezoidal integration at 1e-3 took about
  230 s but stopped on 'timestep too small' at the comparator flip in 2 of 24 mismatch samples, so
  the column and edge testbenches use gear at reltol 1e-3. Dropping the 16 buffers on q saved only
  16 %, and they stay.
  The whole `signoff run` took about 32 minutes on 8 cores in CI (1909 s for the rows, 33 s for the
  fault), against the 30 minutes that CI aims at.
- **Row CPU, second round (schematic, hand runs at tt and level 1024 on one machine in one session).**
  The first-cut row took 151.5 s and 14,478 points there. Each 8 ns clock half-period holds about 27
  points. The 1 ns maximum step forces seven, and the rest fall in the first nanosecond after each
  edge, where the pulse corners cut the step to about 2 ps and it doubles back over nine steps. The
  co-simulated logic dominates: 400 ns of auto-zero took 3008 points with it and 1178 without it, and
  XSPICE backed the time step up 707 times there. Bridge and d_cosim delays of 100 ps, 200 ps clock
  and bridge edges, and trtol from 1 to 50 changed the count by under 6 %. The attempts:

  | Setting | Points | CPU | Outcome |
  |---|---|---|---|
  | chgtol 3e-14 | 10,254 | 103 s | same codes, but the row stopped at 851 ns with the trimmed vctrl |
  | 4 ns maximum step | 13,138 | 135 s | both trip delays 56 ps late |
  | chgtol 3e-14 and 4 ns maximum step | | | stopped at 2419 ns |
  | chgtol 5e-14 | | | stopped at 1834 ns |
  | chgtol 1e-13 | 8,105 | 81 s | code 1025 |
  | chgtol 3e-14 and abstol 1e-11 | | | stopped at 851 ns |
  | chgtol 3e-14 and vntol 1e-5 | 10,248 | 107 s | no gain |
  | chgtol 3e-14 and 0.5 ns maximum step | 12,692 | 114 to 124 s | ran at every corner, but stopped 2 of 24 mismatch samples in CI |
  | 0.5 ns maximum step | 16,900 | 142 to 147 s | ran those two samples, then stopped two others (5 and 20) in CI |
  | reltol 1e-4 and 0.5 ns maximum step (kept) | | 257 to 275 s | runs all four samples that stopped |

  With chgtol the five rows at tt took 114 to 124 s against 128 to 150 s (14 %), with the same codes
  and flips within 10 ps. The trip delays moved 22 to 32 ps, because the first cut's 1 ns step
  itself carried about 25 ps of step error (a 0.25 ns step agrees with the 0.5 ns one within 6 ps).
  CI's spread run then stopped two samples on 'timestep too small' (sample 23 at 0.78 ns, sample 16
  at the signal flip), and both ran with chgtol at its default. The next CI run stopped samples 5 and
  20 at the signal flip (2427 ns) at reltol 1e-3, and all four ran at reltol 1e-4. The kept setting
  is gear at reltol 1e-4 with a 0.5 ns maximum step, which costs about 1.8 times the first cut's
  reltol 1e-3 (hand runs of those samples on a loaded machine). The row's CPU went up, not down, so
  it stays over the plan's budget and is listed in signoff/pending.
- **Rows stopped on 'timestep too small' at the comparator output edges** (ff models, 3.63 and
  1.32 V, -40 C, levels 48, 1024 and 1840, and at tt with some chgtol settings). The last accepted
  step, 0.4 to 1 ns long, reached across the whole output edge, the down-shifter and the chain start,
  and every retry failed down to 1e-21 s. The stop needs the chain on start and the co-simulated
  logic together, and it did not move with itl4, trtol, the sparse solver or the bridge delays. A
  0.5 ns maximum step keeps each output edge within reach of several steps. The simulator-level
  cause was not found.
- **The row stopped again at the slow-hot crossing** (ss models, 2.97 and 1.08 V, 85 C, level 1840,
  'timestep too small' at 859.9 ns, the reset conversion's flip), with the 0.5 ns step limit in
  place. vctrl then came through 10 kOhm with no capacitor, a high-impedance node on sixteen
  starving gates that the stop route kicks at every start. With a 0.6 pF MIM capacitor on vctrl the
  same deck ran (106 s, 12,529 points), as did a 0.25 ns step limit (127 s) and the default chgtol
  (135 s, one code off). Every testbench that holds the chain now feeds vctrl through 1 kOhm and that
  capacitor, the DLL's output filter, which also settles within the chain testbench's 17 ns power-up.
- **The trim search and the chain testbench disagreed at the fast corners.** At ff_hot the chain
  testbench read a span of 7.856 ns at the vctrl for which the trim search read 8.007 ns (CI on
  4bee025), and 29 and 33 ps apart at tt and ss_cold. The trim ran its own deck without the logic
  buffers on q and without the falling start, at reltol 1e-3 with uic, against reltol 1e-4 without
  uic in the chain testbench. Every trim step now runs the chain testbench itself and halts it once
  tap 16 has risen, so at the same vctrl both read the span from one simulation, step for step (hand
  runs of the chain testbench: 7.9796, 7.9256 and 8.0115 ns at tt, ss_cold and ff_hot, both equal).
- **The logic was dead in the first trimmed row.** d_cosim reported 21 inputs against 0 ports,
  because $ROOT inside the included co-simulation wrapper was never substituted, and level 1024 read
  0. The trim command now writes the project's includes out in place before substituting, and a
  port-count warning fails the run.
- **The chain control was a constant keyed on vddl.** At ff models with 1.32 V and -40 C, 0.628 V
  gave a 6.3 ns span. The column, spread, chain and edge testbenches now trim vctrl at the corner,
  which finds 0.581 V there (schematic chain, span 7.96 ns).
- **The trim search costs more than a tenth of a row.** Five steps of about 4 s each (20.4 s at tt,
  19.6 s at ss_cold) against rows of 114 to 152 s at reltol 1e-3 with chgtol. The rows now run at
  reltol 1e-4 and take about twice as long, but the edge testbench's trim and placement runs still
  take 15 to 20 % of its row. Half of each step is the 20 ns power-up, which
  the chain needs to clear stage by stage, and the operating point that could replace it takes
  about 4 s of gmin stepping at ss_cold. The search stays at five steps, because four leave the
  span up to 1 % off, and the excess is listed in signoff/pending.
- **The output stage draws 2.4 uA during auto-zero** (tt, level 1024, schematic), against the plan's
  1.5 uA: 1.5 uA in the pull-up copy and 0.85 uA in its reference. With out high it draws 1.15 uA.
  Averaged over a row it is 1.9 to 2.2 uA at tt, 1.8 to 1.9 uA at ss_cold and 2.4 to 2.7 uA at
  ff_hot. Halving both copies would meet the budget but needs every testbench run again, so it is
  listed in signoff/pending.
- **Flips were placed from constants keyed on vddl**, 41 ps off at the slow-hot crossing. The edge
  testbench now trims vctrl at the corner and reads the down-shifter delay in a short run with the
  same comparator edge, loads and logic buffers, and its flips land 50.1 to 52.7 ps ahead of the
  edges (schematic chain, edge testbench at the three corners and both temperature crossings).
- **Start timing depended on the time-step history.** Under gear at reltol 1e-3 with 1 ns steps,
  start crossed up to 124 ps off, and the replica delay read 139 ps instead of 237 ps. Corners every
  50 ps along the comparator's rising edge keep the step fine over each flip, which agrees with
  reltol 1e-4 within 0.3 ps.
- **A held latch flipped with 1 ns steps.** When its tap rose behind the closed latch, the integrator
  jumped to the latch's other state (ff_hot, short timing deck). It is numerical, and a 100 ps step
  limit or reltol 1e-4 holds the latch. The timing deck runs with 100 ps steps, and the edge and
  column rows with 0.5 ns.
- **One edge mismatch sample stopped on 'timestep too small'** (sample 19 of 24 at tt, 809 ns,
  10 kOhm vctrl and 1 ns steps). With the vctrl filter, the 0.5 ns step limit, reltol 1e-4 and the
  digital logic clock, every one of the 24 samples ran, sample 19 at 0.596 and 0.598 LSB (make
  edge-mismatch, doc/records/edge_mismatch.md).
- **The arm window reads 148 to 316 ps** (ff_hot to ss_cold, schematic chain, make edge-sweep),
  just outside the plan's 150 to 300 ps. The sweep keeps every code within 0.60 LSB across each
  edge, and a + delta stays under one stage, so the circuit was not changed.
- **The edge testbench missed its 50 ps placement.** It sets the comparator edge from the
  down-shifter delay at each corner. Delays read under trapezoidal integration were about 26 ps
  shorter than under gear, and the flips landed 67 to 93 ps before the clock edges. Read again
  under gear, the same integration as the testbench, they land 42 to 65 ps before the edges. The
  first reference flip, 4 ns after an edge, sat on a code boundary, so its own rounding added 0 or
  1 LSB at random (0.93 LSB at tt). At 4.25 ns it sits mid-code and the edge rows read 0.40 to
  0.64 LSB.

## Input range

Figures in this section come from hand runs of the column and model testbenches (`signoff sim`,
schematic blocks with the extracted chain) and of a front-end deck of the sampler, comparator and
down-shifter alone (schematic), at the corner named. The five conditions are tt, ss_cold, ff_hot, ss
models at 85 C and ff models at -40 C, each at its corner's supplies.

- **The column converted only up to 2064 - D_rst.** Both conversions counted in windows of 64
  CNT_CLK periods that began 8 ns before their ramps crossed the auto-zero level, so the signal code
  was the level plus the reset code D_rst (100 to 120 LSB over the corners), and the window's last
  stop (2064 LSB) left the range at 1944 to 1963 LSB. At tt levels 2000 and 2047 read 1941 with
  over_range set, and the model read 29.5 dB for the tone from 0 to 2047 LSB. The function rows
  stopped at 1840 LSB and the model's tone at 48 to 1840 LSB, so no row saw it until the project
  rows function_top and sndr_full_scale were added.
- **The window's length, not its place, sets the range.** A window of 64 periods reads flips over
  1032 ns, and 2048 levels take 1023.5 ns of ramp, so whatever the alignment, the trip delay may
  spread by at most 8.5 ns (17 LSB) over the corners for every level to read exactly. The front-end
  deck puts the comparator's delay from the ramp crossing to out at 44.4, 51.1, 42.1, 45.5 and 48.2 ns
  at the five conditions, a spread of 9.1 ns. The signal ramp now leads its window instead of the
  reset code filling it: it crosses its auto-zero level 42.5 ns before the signal count starts,
  against 24 ns after the start for the reset ramp, and the logic adds the 133 LSB difference back in
  its CDS. Both windows start one clock earlier (phases 39 and 105), so the last stop comes at
  2712 ns and the row is read on its own last edge at 2720 ns, where the next row's auto-zero starts.
  A conversion with no stop now reads 2047 with over_range, so a saturated pixel is never darker
  than one inside the range. The column testbench reads levels 0 and 2047 within 1 LSB at all three
  corners and at tt, ss and ff models at -40 and 85 C (hand runs), with the signal code of level 0
  from -1 LSB (ff_hot, where dark levels read 1) to 18 LSB (ss_cold, where the top two levels read
  2047 with over_range set). The CI on 865af29 read every level of the function rows and levels 2000
  and 2047 within 1 LSB, and the model 64.0, 62.8 and 62.4 dB for the full-scale tone.
- **A hold below the trip cut the spread for the reset conversion alone.** With the ramp held 8 LSB
  below its auto-zero level for 200 ns after each dip, OPA1 settled into its linear range and the
  front-end deck's delay spread fell to 3.6 ns (39.7 to 43.3 ns). A signal conversion at a high level
  still approaches the trip from OPA1's clip, though, so its delay would differ from the reset
  conversion's and CDS would no longer cancel it. Not kept.
- **A clip set by matched devices broke the delay match.** Most of the spread follows OPA1's clip
  level, which follows the sg13_lv_pmos clamp's threshold (0.31 V at ff_hot to 0.53 V at ss_cold, about
  47 ns of delay per volt). A clamp whose gate sat one matched diode drop below the other output,
  biased at about 16 nA and held to that output by 150 fF, cut the front-end deck's spread to 2.6 ns
  (38.7 to 41.2 ns) with noise, auto-zero and phase margins within their limits. In the whole row,
  though, the two conversions' delays differed by +93 ps at level 0 and -150 to -290 ps at level 2047,
  against -5 to -27 ps with the diode clamp, and level 2047 read 2046 at tt. The clamp's gate nodes
  settle over a few hundred nanoseconds, so they remember how long OPA1 sat clipped before each
  conversion, which the front-end deck, with both conversions a short cut apart, did not show. The
  diode clamp stays, and the remaining margin is listed in signoff/pending.
- **The trip delay differs from column to column.** Over 20 mismatch samples of the front-end deck
  at each of the five conditions the delay's standard deviation is 2.9 to 7.7 ns with the diode
  clamp, almost all of it between OPA2's zero crossing and out. The output stage lies outside both
  auto-zero loops, its small mirrors set its trip point, and OPA2's output moves slowly through that
  point. In the whole column the spread testbench's 24 samples at tt read D_rst from 131 to 146 LSB
  (sigma 4.4 LSB, CI on 865af29). CDS cancels it within a column, but columns away from the nominal
  lose codes at one end of the range. It is listed in signoff/pending.
- **Longer output-stage mirrors cut that spread in a study.** On the comparator with the
  matched-device clip, the sink mirror went from 0.5/0.45 and 2/0.45 um to 1/2.5 um (one finger) and
  1.5/2.5 um (three fingers, a ratio of 1.5 that puts the trip near OPA2's balance), the reference
  copy of the o2n diode from 0.4/2 to 0.8/2 um, the bias reference to four stacked 2.16/2 um devices
  of four fingers each, and OPA2's bleed length from 8 to 4 um. The front-end deck's sigma fell to
  0.46 to 0.72 ns at the five conditions, with noise, auto-zero residue and phase margins inside
  their limits and at most 0.95 uA more from vdda. At L = 0.45 um the mirror ran in weak inversion
  with strong drain-induced barrier lowering, and its current error was 15 to 20 %. Longer than
  2.5 um, x no longer fell within the dip in every sample. The change was not carried to the kept
  comparator, whose diode clip shrinks when cold where the study's grew, and no whole row ran with it.
- **The testbench row now ends at the next row's auto-zero.** The column testbench closed no switch
  after the signal conversion, so a flip up to 8 ns after the row's end still counted. It now closes
  az1 and az2, returns the ramp to its auto-zero level and the pixel to its reset level at 2720 ns.

## Sign-off cost

Figures in this section come from hand runs of the column testbench's deck at level 1024 on one
machine in one session (extracted chain, other blocks schematic), from `signoff sim` runs named
beside them, and from CPU measured on that machine while other simulations shared it, which
inflates every figure by up to about a fifth.

- **The logic's clock cost a quarter of a row's time points.** The co-simulated registers took
  CNT_CLK through a kit buffer and an adc_bridge, and each of the 364 edges in a row cost points
  there. They now take it as d_source events 40 ps after the analog source's mid-supply crossings,
  written beside the deck by benches/clock.py from the deck's own Vclk line (tests/test_clock.py
  simulates both over a row, within 1 ps). At tt and reltol 1e-4 the row kept 22,858 points in
  151 s against 30,715 points in 281 s, with the same code and both flips within 0.1 ps.
- **Icarus reported time reversals with the digital clock.** With the co-simulator's 1 ps output
  delay, and still with 10 ps, an accepted step ran past a new logic output, d_cosim cut it back to
  the output, and a failed retry there left the solver behind the co-simulator's time (`Error: time
  reversal in Icarus Shim VPI` at the arm and read edges, 800.04, 1840.04 and 2896.04 ns). The
  co-simulator's output delay is now 500 ps, the 0.5 ns step limit, so every output lies ahead of
  the step that produced it. No run since has printed the message, and the trim command now fails a
  run that prints 'XSPICE time is behind vtime'. Declaring the logic reversible instead (irreversible=0)
  removed the messages but left the logic unarmed, because d_cosim runs Icarus only in the calls
  that an irreversible model gets when a step is accepted.
- **Reltol 1e-3 did not hold for the row.** With the digital clock it cut the row to 12,800 points
  and 85 to 94 s at tt, but tap 16 moved by up to 58 ps against a reltol 1e-5 reference, and at
  ss_cold the row stopped on 'timestep too small' at 2895.6 ns, where the comparator un-flips after
  the signal ramp returns, with either output delay. The front-end deck of the model testbench
  moved its tap times by 106 to 273 ps at 1e-3 and stopped at 0.64 ns on node vctrl at ss_cold.
  Every deck that holds the chain therefore stays at gear and reltol 1e-4, the trim and chain decks
  with their 100 ps step and the rows with the 0.5 ns step limit.
- **Convergence of the kept setting.** Column rows at level 1024 with the vctrl of the last CI (hand
  runs of the column deck, extracted chain), against gear at reltol 1e-5 with a 0.1 ns step limit.
  A second reference at a 0.05 ns limit moved no event by more than 0.4 ps. The events are both
  flips, the chain start, tap 16 and the stop in each conversion.

  | Corner | Setting | Points | Analysis (s) | Largest difference (ps) | Event | Same code |
  |---|---|---|---|---|---|---|
  | tt | reltol 1e-3, 0.5 ns | 12,767 | 93 | 58.1 | tap 16, reset | yes |
  | tt | reltol 3e-4, 0.5 ns | 17,255 | 119 | 33.7 | tap 16, reset | yes |
  | tt | reltol 1e-4, 0.5 ns (kept) | 22,858 | 151 | 11.5 | tap 16, signal | yes |
  | tt | reltol 5e-5, 0.5 ns | 27,924 | 204 | 4.9 | signal flip | yes |
  | ss_cold | reltol 1e-3, 0.5 ns | | | | stopped at 2895.6 ns | |
  | ss_cold | reltol 1e-4, 0.5 ns (kept) | 23,147 | 201 | 3.2 | tap 16, signal | yes |

  At tt the kept setting puts tap 16 11.4 and 11.5 ps early in both conversions, 1.5 ps over the
  10 ps that the setting was to meet. Every flip, start and stop lies within 4.4 ps, and the code is
  the same. Reltol 5e-5 meets it, at 35 % more CPU a row, and its mismatch samples and crossings were
  not run, so 1e-4 is kept and the miss is listed in signoff/pending.
- **The halted trim stopped before the start at the slow-hot crossing.** At ss models with 2.97 and
  1.08 V and 85 C the first guess of vctrl leaves tap 16 high from the power-up past 19.5 ns, so the
  halt fired before the chain input rose and the trim failed (chain and edge testbenches, make
  crossings). The halt now also waits for the chain input, and such a step reads as too slow, as the
  search expects (hand run of the chain testbench at ss_hot: vctrl 0.740 V, 7.992 ns). The crossings
  record lists the runs that failed before the mend. The same conditions ran after it as the column
  rows at ss_hot and 85 C (0 and 1 LSB) and the edge testbench at ss_hot and ss_cold_bcs.
- **The trim costs more at the one setting.** The chain testbench at reltol 1e-4 with its 18 logic
  buffers makes each of the five steps dearer than the old reltol 1e-3 deck, about 48 s a search on
  a loaded machine against about 20 s. Half of each step is still the 20 ns power-up, which the
  chain needs at ss_cold (its last stage settles at 13.75 ns), and the operating point at full
  supply fails at ss_cold under gmin and source stepping. It is listed in signoff/pending.
- **The arm window search spent three of its ten runs far above every window.** It began at
  3.78 ns, halfway along 50 ps to 7.5 ns. Its first run now aims at the fourth halving point
  (516 ps) and the search stops once both brackets are under 8 ps, at most 11 runs. At tt and
  ss_cold it finds the same brackets in 7 runs, which cut the model testbench's block runs from 330
  to 247 s and from 358 to 265 s (signoff sim model on this machine).
- **A level beyond the input range stopped the column testbench.** At levels 1990 and 2040 at tt
  the signal ramp returned before the comparator flipped, and the arithmetic stopped on 'out in the
  signal conversion never rises through 1.65'. Such a row now reads as the logic reports it
  (over_range 1, dout 2047 - D_rst) and prints signal_flip = 0 and signal_stop = 0 in place of the
  signal conversion's figures (level 2000 at tt: over_range 1, code 1941, d_rst 106).

### Logic inputs as pin loads

The logic's inputs (row_sync, rst_n, qa, qb and q<16:1>) were loaded by an sg13g2_buf_1 each in the
co-simulation wrapper, and qa, qb and q<16:1> by 18 more in the chain testbench. Each is now a
2.6 fF capacitor, pin A of the sg13g2_buf_1 that the flow places at every input port but the clock
(2.12 to 2.45 fF in the kit's Liberty, rise_capacitance_range up to 2.66 fF). The short-conversion
decks of the edge and flow testbenches load qa, qb and q<16:1> the same way. They keep the kit
buffers that drive arm and tdc_rst and the one that loads CNT_CLK, because the clock enters through
the clock tree and not through a port buffer.

The figures are hand runs of the column testbench, level 1024, schematic blocks with the extracted
chain, on the development machine. Each pair ran side by side while other simulations shared the
machine. The pairs marked "with trim" ran through `signoff sim` with their own trim, and their CPU is
the whole command's (trim and row). The pairs marked "row" reran the row decks alone at the buffered
pair's vctrl. CPU is user and system time from /usr/bin/time. Differences are taken against the
buffered row of the same pair over both flips, chain starts, tap 16 crossings and stops.

| Variant | Corner | vctrl (V) | Points | CPU (s) | Largest difference (ps) | Event | Code |
|---|---|---|---|---|---|---|---|
| buffers, with trim | tt | 0.6248 | 22,786 | 496 | | | 1024 |
| pin loads, with trim | tt | 0.6244 | 20,996 | 376 | 16.8 | tap 16, signal | 1024 |
| buffers, row | tt | 0.6248 | 22,786 | 389 | | | 1024 |
| pin loads, row | tt | 0.6248 | 20,924 | 276 | 3.2 | stop, reset | 1024 |
| buffers, with trim | ss_cold | 0.7101 | 23,120 | 544 | | | 1024 |
| pin loads, with trim | ss_cold | 0.7094 | 20,866 | 410 | 18.1 | tap 16, reset | 1024 |
| buffers, row | ss_cold | 0.7101 | 23,120 | 468 | | | 1024 |
| pin loads, row | ss_cold | 0.7101 | 20,865 | 371 | 6.1 | stop, reset | 1024 |

At one vctrl the pin loads save 8 to 10 % of the row's points and 21 to 29 % of its CPU, and the
code is the same. The stops come 3.2 ps (tt) and 6.1 ps (ss_cold) later, tap 16 moves by at most
5.9 ps, and the flips and chain starts by at most 0.3 ps. With the trim, tap 16 comes 13 to 18 ps later,
because the trim lands 0.45 mV (tt) and 0.73 mV (ss_cold) lower. At tt and reltol 1e-4 the chain
testbench reads the span 16 to 20 ps shorter with the pin loads at one vctrl. At reltol 1e-5 both
loads give 8.061 ns within 1.1 ps, so the shift comes from the solver and not from the load, and the
span at 1e-4 is 45 to 63 ps short of it (hand runs of the chain testbench at tt, vctrl 0.6244 V).

The chain testbench at tt (`signoff sim`, the pair side by side) moved from span_ns 7.9962 to 7.9970,
trim_span_ns 7.9963 to 7.9970 and inl_ps 23.7 to 24.3, and its CPU fell from 144 to 101 s.

### Trim from the stage-delay table

The vctrl search now starts from the stage-delay table instead of two fixed guesses, and takes three
runs of the halted chain testbench in place of five. The table holds the stage's rise and fall
delay against vctrl for the tt, ss and ff models at -40, 27 and 85 C and at vddl of 1.08, 1.2 and
1.32 V, so every corner and crossing starts from its own entry. The first run takes the table's
vctrl for 500 ps a stage, the second steps along the table's slope of log delay, and the third
takes a secant through the first two spans, moved to the newest point by the table's curvature. The
start edge of the chain testbench moved from 20 to 17 ns.

Figures below come from hand runs of the chain testbench (`signoff sim ... chain --corner C --at
temp=T`) on the development machine, extracted chain, the run before the change (78eb1ff) beside the
run after it at each corner, with other simulations sharing the machine. Trim CPU is that of the
trim's ngspice runs alone.

| Corner | Search | vctrl (V) | Trim span (ns) | Chain span (ns) | inl_ps | Trim CPU (s) |
|---|---|---|---|---|---|---|
| tt | five steps, 20 ns start | 0.6248 | 7.9963 | 7.9962 | 23.7 | 89.3 |
| tt | three runs, 17 ns start | 0.6247 | 8.0004 | 8.0004 | 24.0 | 56.5 |
| ss_cold | five steps, 20 ns start | 0.7101 | 7.9719 | 7.9719 | 26.9 | 104.2 |
| ss_cold | three runs, 17 ns start | 0.7090 | 8.0026 | 8.0026 | 25.5 | 63.1 |
| ff_hot | five steps, 20 ns start | 0.5883 | 8.0006 | 8.0006 | 14.7 | 116.1 |
| ff_hot | three runs, 17 ns start | 0.5883 | 7.9989 | 7.9989 | 15.4 | 63.4 |
| ss models at 85 C | three runs, 17 ns start | 0.7398 | 8.0072 | 8.0072 | 30.2 | 49.3 |
| ff models at -40 C | three runs, 17 ns start | 0.5507 | 7.9966 | 7.9966 | 16.3 | 63.5 |

- **The table reads low.** Its stage carries one latch input and none of the chain's wiring or
  buffers, so its vctrl lies 18, 26 and 9 mV under the loaded chain's at tt, ss_cold and ff_hot,
  46 mV at ss models and 85 C and 8 mV at ff models and -40 C. The slope step closes that to within
  1.2 mV at four of the five, and to 4.6 mV at ss models and 85 C.
- **The curve bends at the slow-hot crossing.** There a plain secant through the first two runs,
  41 mV apart, ended 18.8 ps off 8 ns. With the table's curvature the third run lands 7.2 ps off.
- **The search fails loudly.** A last span more than 20 ps from 8 ns fails the testbench. That is
  0.04 LSB at tap 16 and four times the span's solver noise. The five-step search ended 28 ps off
  at ss_cold and would have failed it.
- **The power-up is set by clearing, not by waiting.** At reltol 1e-5 and 20 ps steps the span and
  integral error stay within 0.5 ps of the 20 ns start for any start from 14 to 24 ns at tt and
  ss_cold. At 12 ns the span moves by 1.0 ps at tt and the replica delay moves too, and at 10 ns by
  1.9 ps. At the kept setting the span moves by up to 9 ps with the start time alone, so that
  comparison was made at the tight setting. At the table's vctrl the last stage clears to 1 % of
  vddl by 13.7 to 16.0 ns at the corners and crossings (latest at ss models and 85 C), and the
  mirror leg settles within 1 mV by 14.6 to 16.6 ns. The start edge at 17 ns comes a nanosecond
  after the latest clearing.
- **Most of the saving is the run count.** About 340 of the 400 time points before a 20 ns start
  are spent clearing the 16 stages, which happens at any start time. The shorter wait saves 31 to
  37 points of 650 to 810 in a halted run (4 to 5 %), and the trim costs 37 to 45 % less CPU in all.
- **The halt moved the trim's time steps.** The halt's time condition adds a breakpoint of its own.
  With it at 16.5 ns the trim's last run stepped differently from the chain testbench's run, and at
  ff_hot the two read 7.9977 and 7.9991 ns at one vctrl. The condition now sits on the start
  source's first corner at 17 ns, already a breakpoint, and both runs step alike at every corner.

### Staircase once per corner

The staircase now runs once per corner. It trims vctrl once, builds the noiseless model from the
model testbench's own block runs (front-end runs at 48, 944 and 1840 LSB and the proven arm window
search, benches/model.py block_runs), and converts its 16 levels one after another with the column
testbench's deck at that vctrl, two rows at a time beside the model's block runs. Each level prints
one line with the transistors' and the model's code beside its agreement_lsb.

- **The string parameter reached the corner's header.** signoff writes `.param levels=0 1800` into
  the header of a run with a string parameter, and ngspice stopped on it in the first trim run
  ('Misplaced operator', hand run of `signoff sim ... staircase --corner tt --at "levels=0 1800"`).
  The staircase drops that line from the header before it builds any deck.
- **Two levels at tt ran end to end.** The hand run above read level 0 as 0 and level 1800 as 1800
  on transistors and in the model, with the input buffers still in place: 530.8 s of CPU in the
  model's block runs (three front-end runs of 69 to 100 s, placement and seven arm window runs of 29
  to 41 s) and 337 s a row, on the development machine while other simulations shared it.
- **Back-to-back rows were measured and not kept.** We ran three rows at tt (levels 0, 960 and
  1800, vctrl 0.624797 V, the corner header and netlist of a `signoff sim ... column` run) as one
  transient, with the ramp, pixel, auto-zero and row_sync sources repeated every 2720 ns and each
  row's dout read after the next row's first edge, and again in the reverse order. CPU is from
  /usr/bin/time on ngspice, with other simulations sharing the machine.

  | Run | Time points | CPU (s) | Codes |
  |---|---|---|---|
  | levels 0, 960, 1800 alone | 22,127, 22,828, 22,885 | 313, 378, 395 | 0, 960, 1800 |
  | back to back, 0, 960, 1800 | 59,238 | 896 | 0, 960, 1800 |
  | back to back, 1800, 960, 0 | 58,419 | 925 | 1800, 960, 0 |

  Back to back, a row after the first costs about 18,700 points, because the operating point, the
  160 ns prefix and the 30 ns tail are paid once, so three rows took 13 to 14 % fewer points and 15
  to 17 % less CPU with the same codes. For 16 levels that would be about 4,600 s against 5,800 s
  (an estimate, no 16-row transient was completed). One transient runs on one core, though, and at
  the CI's row times it would take over an hour at each corner on the CI's critical path, and a
  failed transient prints no level. The staircase keeps separate rows, two at a time. Two transients
  of eight rows each, which would keep both the saving and the two cores, were not tried.
- **The row's prefix, not the row before, moves the trip delays.** Alone, both trip delays rise with
  the row's own level (44.294, 44.461 and 44.645 ns for the reset conversion at 0, 960 and 1800),
  while back to back every row after the first reads 44.28 to 44.32 ns. The column testbench finds
  its operating point with the pixel at the signal level and both loops closed, so the pixel's step
  to its reset level at the row start reaches inn through C2 as az1 closes. At level 1800 the step
  lifts inn by 410 mV, and at the end of auto-zero inn still sits 19 mV above its level-0 value
  (hand run of the first 800 ns). Both conversions trip later by the same time and CDS cancels it.
  What one row leaves to the next is at most 0.025 ns. The model testbench's front-end deck has the
  same prefix, so the reset delay's rise with the level noted under Error model (0.25 to 0.48 ns) is
  probably the same step. That deck was not rerun.
- **One row after another was too slow for the CI.** In the first clean-clone CI with the staircase
  once per corner (revision 4b9fc73, eight cores), the model's block runs took 12 to 13 minutes
  and each row about 6 minutes at tt and 7 at ss_cold, with every core busy. The ss_cold run would
  have ended after about 125 minutes, past the CI's 120, so that CI was stopped. The staircase now
  runs its rows two at a time, the first beside the model's block runs, which leaves the CPU as it
  was and shortens the corner's run to about half. Each simulation's CPU is taken from its own
  process (wait4), so the run still reports its trim, block runs and rows apart.

- **The faults closed the CI at 113 minutes.** The clean-clone CI on 57c2aed took 6,774 s on eight
  cores: 5,573 s for the rows, then 1,116 s for the faults, which signoff runs after the rows, two
  corners of a fault at a time. The model testbench's fault ran two corners for about 9 minutes and
  then the third for another 10. The model testbench now runs its three front-end runs beside its
  placement and arm window runs, each set in a folder of its own, since the two take about equal
  CPU. Hand runs of the model testbench read the same figures as that CI (sndr_db 62.511 at tt and
  61.1304 at ff_hot, the same arm window brackets and delays) in 315 and 331 s of wall time for 543
  and 590 s of CPU, with other runs sharing the machine. A two-level staircase run at tt took 555 s
  of wall time for 1,076 s of CPU. The model fault (OPA1's input pair at a tenth of its width)
  then read 60.64, 60.85 and 58.87 dB at tt, ss_cold and ff_hot, below the limit at ff_hot, with
  the first two corners done after 6 minutes and the third after 12 (`signoff run ... --only
  faults` on a clean clone, stopped once its rerun of the clean rows began). No whole CI has run
  with this change.

### CPU of the short decks

The autozero, stability and noise testbenches were plain decks, and tools/ci_cpu.py took their cost
from ngspice's 'Total analysis time', which is wall-clock time. ngspice's rusage gives no CPU figure
here, and a control block cannot read its own process's CPU either, because ngspice joins a shell
line's words with single spaces, drops their quotes and substitutes environment variables in it.
The three decks now run through benches/simulation.py as commands, which prints bench_cpu_s from
getrusage as every other testbench does, and ci_cpu.py fails a run that gives no such figure. The
figures are unchanged (hand runs at tt: settle_error_uv 66.849, phase_margin_deg 94.25 and 102.55,
input_noise_uv 93.432). The autozero testbench with its hysteresis sweeps takes 25.8 s of CPU at tt,
where the analysis time that it printed last read 3.9 s or less.
