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

## Logic and co-simulation

- **Unknown outputs in the first Icarus run.** An initialiser on rst_n gives no falling edge, so
  the asynchronous reset never ran. The testbench drives rst_n from x to 0.
- **Icarus 13 returns 1 from $isunknown on a fully known concatenation.** Unknown checks use the
  reduction form `(^{...}) === 1'bx` instead.
- **ngspice reads > and < inside let as redirection.** Comparisons in control blocks use gt, lt and
  ge.
- **d_cosim reported 0 inputs and 0 outputs** when a hand-run copy of a testbench lost the link to
  the compiled logic. The logic then never armed the stop generator. signoff links the file itself.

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
- **The edge testbench missed its 50 ps placement.** It sets the comparator edge from the
  down-shifter delay at each corner. Delays read under trapezoidal integration were about 26 ps
  shorter than under gear, and the flips landed 67 to 93 ps before the clock edges. Read again
  under gear, the same integration as the testbench, they land 42 to 65 ps before the edges. The
  first reference flip, 4 ns after an edge, sat on a code boundary, so its own rounding added 0 or
  1 LSB at random (0.93 LSB at tt). At 4.25 ns it sits mid-code and the edge rows read 0.40 to
  0.64 LSB.
