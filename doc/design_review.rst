Design review
=============

The plan of the column was reviewed before any circuit was drawn, by reading and hand calculation only.
Each finding below came with a failing case, and the plan was changed before design work started.
No limit of the specification was eased. A second reading of the plan later added the cases S1 and S2.
The review of the first landing added D1 to D5, and a review of the plan's additions added P1 to P5
(P3 is D5). The review of the second landing added D6 to D8 (D9 and D10 belong to the comparator's
redesign), and a review of the plan's section on work beyond the specification added Q1 and Q2 (Q3
and Q4 belong to the fast row). The review of the third landing added D11 to D15, and a review of
the plan's revised sign-off cost added three cases of its own, marked R1 (cost) to R3 (cost) to
tell them from the plan review's R1 to R3. D16 came with the full-scale rows.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The reset conversion started from near balance after auto-zero and the signal conversion from
       OPA1's clip, so the trip delays differed by 6 to 47 ns at tt and CDS left 12 to 94 LSB. A dark
       row was still flipped at 1696 ns.
     - breaks the function rows
     - The ramp dips below its auto-zero level for 16 ns before each conversion, so both conversions
       cross from OPA1's low clip. Stage swings are clamped.
     - column testbench at levels 0, 16, 48, 1024 and 1840, printing each conversion's trip delay;
       code error 0 LSB at every level and corner (schematic)
   * - R2
     - The stop path (flip-flop, OR gate, latch-clock buffer) was about 0.5 ns slower than the chain
       input, so every flip within about 1 ns of an edge collapsed onto the edge code.
     - breaks edge_codes
     - The chain input passes through a replica of the stop path.
     - edge testbench, flips 50 ps before a CNT_CLK and a CNT_CLKb edge
   * - R3
     - A row near full scale is stopped by the last CNT_CLK edge (k = 64), which the logic never read,
       and closing auto-zero could clear the stop flip-flops.
     - breaks the function row at 1840 LSB
     - The counter holds 0 to 64, each conversion is read one clock after its end, and qa, qb and q
       are held until tdc_rst.
     - column testbench at 1840 LSB printing D_rst, D_sig and the stopping edges
   * - R4
     - An output inverter coupled through a capacitor rests at its threshold and draws 10 to 30 uA.
     - breaks analog_power
     - DC-coupled output stage with a bounded static current, power averaged over the whole row.
     - column testbench at tt, analog_power_uw
   * - R5
     - The spread budget left out the rounding of two randomly placed flips (0.41 LSB), so 1 pF
       capacitors gave 0.70 LSB sigma.
     - erodes mismatch_spread
     - C1 = C2 = 2 pF.
     - spread testbench, 24 mismatch samples, flip time printed beside the code
   * - R6
     - An OPA1 cross-coupled load ratio above one makes OPA1 bistable once az1 opens, and such
       columns read D_rst = 0.
     - breaks function under mismatch
     - OPA1's ratio stays below one and the dip drives OPA1 low.
     - autozero testbench (out low at 640 ns), stability testbench, spread samples
   * - R7
     - A 16-row staircase as one transient runs 16 minutes a corner on one thread.
     - erodes the CI time aim
     - One level per run through the parameter level, each row budgeted at 60 s of CPU.
     - CPU time of one column row recorded in the design notes (270 to 333 s, over the budget and
       listed in signoff/pending)
   * - R8
     - Recovery, down-shifter and chain clearing needed 34 ns of the 32 ns between conversions.
     - erodes margin
     - The dip un-flips the comparator within a few ns, start low and the chain clear by 1690 ns.
     - column testbench, start_low_1690 and tap16_low_1690
   * - S1
     - The routed counter's clock arrives 0.5 ns late, so at the stopping CNT_CLK edge it already sees
       qa high and counts k - 1, which is 32 LSB low. The d_cosim logic has no clock tree and passes.
     - breaks the built column
     - The flow must constrain qa, qb and q as inputs launched by their own clocks, with minimum and
       maximum delays from tap_latches simulations at the slow and fast corners.
     - flow testbench (benches/flow.py): qa, qb and q enter the stock flow with delays from tap_latches
       runs at ss_cold and ff_hot. The fast corner's clock tree (0.14 to 0.16 ns) exceeds qa's minimum
       clock-to-q (0.095 ns), and the input buffer and gates ahead of the registers leave
       0.178 ns of hold slack (CI on 4bee025; tree and clock-to-q from a hand run of the flow testbench)
   * - S2
     - With a 16 LSB hold after the dip, OPA1 leaves its clip before one conversion and not the other,
       so the dark row flips 0.8 ns early against reset.
     - breaks the 50 ps delay budget
     - Both dips end 16 ns before their conversion, and the conversion slope starts 48 LSB below the
       auto-zero level with no hold. OPA1's clip range lies within those 48 LSB.
     - column testbench, trip_delay_rst_ns and trip_delay_sig_ns at each level; the two conversions
       agree within 46 ps at every corner and level (schematic)
   * - D1
     - vctrl and the edge testbench's down-shifter delays were constants keyed on vddl. At ss models
       with 2.97 and 1.08 V and 85 C they took the -40 C values, and the edge testbench read 1.59 and
       1.61 LSB.
     - breaks edge_codes at a crossing
     - The column, spread, chain and edge testbenches are commands that search vctrl in three runs
       from the stage-delay table on the nominal chain with its latch load at the corner being run.
       The edge testbench reads the down-shifter delay in a short run at the corner and places its flips 50 ps before the edges.
     - the row edge_codes_slow_hot of the CI configuration, and the edge testbench at the three
       corners and every crossing, printing vctrl, span and lead; 0.40 to 0.60 LSB on the extracted
       chain with the flips 50.3 to 52.3 ps ahead (CI, make crossings)
   * - D2
     - At ff models with 3.63 and 1.32 V and -40 C the column row stopped on 'timestep too small' at
       the comparator flips.
     - the column is not shown working at a crossing
     - A 0.5 ns step limit, and vctrl fed through 1 kOhm and a 0.6 pF MIM capacitor. The
       simulator-level cause was not found (design notes, Whole column).
     - the rows function_fast_cold and function_slow_hot of the CI configuration, and the column
       testbench at levels 48 and 1840 at every crossing (make crossings)
   * - D3
     - A second draw of 24 samples gave 0.72 LSB sigma against CI's 0.58 LSB.
     - erodes mismatch_spread
     - 100 samples decide. They read 0.502 LSB sigma, 37 % under the limit, so C1 and C2 stay 2 pF.
     - make mismatch (doc/records/mismatch_spread.md)
   * - D4
     - A column row kept 11,845 time points, 62 % of them in the first nanosecond after a clock edge,
       and took 100 to 333 s of CPU.
     - erodes the CI time aim
     - Not reached. chgtol 3e-14 saved 14 % at tt, and reltol 1e-3 was the first cut's own saving,
       but each stopped mismatch samples on 'timestep too small' at a flip. The row now runs at
       reltol 1e-4 with a 0.5 ns step limit and takes 250 to 319 s at tt and ss_cold (CI), about
       twice the first cut on this machine. Ten attempts are recorded.
     - design notes, Whole column; listed in signoff/pending as row_cpu_budget
   * - D5
     - The logic read the signal conversion only with row_sync low on the edge after phase 170, so
       rows of 170 clocks never updated dout.
     - breaks the 2.72 us row
     - The signal conversion is read on that edge whatever row_sync does.
     - edge testbench, two rows 2720 ns apart with valid high on the second; the logic testbench's
       32 tone rows and three short rows of 170 clocks, with stops on edges 128 and 129 in both
       conversions
   * - P1
     - 87 column rows at up to 333 s of CPU, with a vctrl search of about a minute before each, ran
       49 to 71 minutes on 8 cores.
     - erodes the CI time aim
     - The search is five short transients of the chain and its latch load, about 20 s. It stays over
       the plan's tenth of a row and is listed in signoff/pending.
     - CI's wall time in the README: 77 minutes on 8 cores for 4bee025, with 96 column rows, over the
       30-minute aim and listed in signoff/pending
   * - P2
     - The drawn chain failed LVS on its estimated capacitors, and without them the replica lost the
       stop route's load, so delta grew.
     - breaks the chain's sign-off and erodes edge_codes
     - The estimates left the schematic, the dummies are shorted, and the replica's stop route is
       drawn as long as the stop route along the 16 latches. The stop generator's estimates took the
       replica's extracted wiring.
     - signoff/delay_chain.toml (DRC, LVS, chain_inl_drawn), edge testbench on the extracted chain
       printing delta (110 to 162 ps)
   * - P4
     - The 2.064 kHz tone spans 22.995 cycles in 4096 rows, so a plain FFT leaks enough to cap SNDR
       near 53 dB even for an ideal quantiser.
     - breaks sndr for a perfect converter
     - SNDR comes from a four-parameter sine fit (IEEE 1241) at the 2.72 us row period. The spectrum
       plot and SFDR use a 4-term Blackman-Harris window.
     - tests/test_column_model.py: an ideal 11-bit quantiser on this tone reads 66.87 dB
   * - P5
     - At a code boundary the reset conversion's noise is a coin toss that the SNDR budget left out.
     - erodes sndr
     - The budget counts the reset position, and the model testbench prints SNDR at the block
       runs' reset position and the lowest over eight positions.
     - model testbench at every corner, printing sndr_db and sndr_worst_reset_db: 62.4 and 62.1 dB at tt, 62.2 and 62.2 dB at ss_cold, 61.2 and 61.1 dB at ff_hot (CI on 4bee025, model)
   * - D6
     - A column row kept 30,715 time points at tt and took 250 to 320 s of CPU, and CI held about 100
       such rows (77 minutes on 8 cores), about five hours on two cores.
     - CI cannot land on a two-core machine
     - The co-simulated logic takes CNT_CLK as d_source events 40 ps after the analog source's
       mid-supply crossings, written from the deck's own clock line, with a 500 ps output delay that
       keeps Icarus from a time reversal. Reltol 1e-3 stopped rows at ss_cold and moved tap 16 by up
       to 58 ps, so every deck that holds the chain stays at reltol 1e-4. The arm window search
       starts at 516 ps and stops under 8 ps.
     - tests/test_clock.py (digital edges within 1 ps of the analog source over a row); the README's
       CPU table (CI on a046e62: 22,100 to 23,900 points and 146 to 289 s of
       analysis a row, 4,435 s on 8 cores); design notes, Sign-off cost; row_cpu_budget and ci_time in signoff/pending
   * - D7
     - No document stated the input range, and a level above 2047 - D_rst (1990 and 2040 at tt)
       stopped the column testbench, because the ramp returned before the comparator flipped.
     - a user cannot know where the code space ends
     - The README and datasheet give the range at each corner from the rows' D_rst, and what dout and
       over_range read beyond it. The column testbench reads such a row as the logic reports it.
     - project row function_top, column testbench at levels 2000 and 2047 at every corner (D16);
       tests/test_measure.py over-range case
   * - D8
     - The trim search and the chain testbench read spans up to 151 ps apart at the same vctrl
       (ff_hot), from different loads, initial conditions and tolerances.
     - erodes the edge and staircase margins
     - Every trim step runs the chain testbench itself, halted once tap 16 has risen, so both read
       one simulation.
     - chain testbench printing trim_span_ns beside span_ns at every corner (7.996, 7.972 and 8.001 ns at
       tt, ss_cold and ff_hot, equal in both, CI on a046e62)
   * - Q1
     - Two cores for 120 minutes give 240 CPU-minutes, against about 616 core-minutes of the last CI.
     - CI cannot land on a two-core machine
     - The sign-off's CPU is summed from each bench run's own getrusage figure (bench_cpu_s) by
       tools/ci_cpu.py, which CI prints, with a two-core figure from measurements (see D11).
       What stays over keeps ci_time in signoff/pending with its figure, and no row left CI.
     - the README's CPU table from the final CI's log: 30,535 s of CPU, a two-core estimate
       of 15,274 s, over the 120 minutes, so ci_time stays in signoff/pending
   * - Q2
     - At reltol 1e-3 CI once stopped spread samples 5 and 20, and a convergence study on one nominal
       row cannot show a stop in 2 of 24 samples.
     - a stopped sample fails mismatch_spread and the crossing rows
     - A setting is accepted only where the whole spread draw, the edge testbench's 24 samples and
       every crossing run, and each event lies within 10 ps of a tighter reference.
     - spread testbench with 24 samples at reltol 1e-4 and the digital clock (every sample ran,
       5, 16, 20 and 23 included, 0.417 LSB sigma); make edge-mismatch (24 of 24 ran, sample 19
       included, worst 0.598 LSB); make crossings (every row met, doc/crossings.md); convergence
       table in the design notes (tap 16 11.5 ps from the reference at tt, listed in signoff/pending)
   * - D11
     - The two-core estimate halved a CPU sum taken with all eight cores busy, on a machine up to 2.5
       times faster than the next. The review's clean-clone CI took 87 minutes on 8 cores with
       35,548 s of bench CPU, so two cores need about 4.4 hours.
     - nothing lands on a two-core machine, and the eight-core margin is thin
     - The CPU is cut (D12 to D14). tools/ci_cpu.py takes each run's CPU from getrusage only, shows
       the model's block runs apart, and scales the sum to two cores by a column row's CPU beside
       one other run on two cores over its CPU inside the CI.
     - the README's Sign-off cost table: CI on 57c2aed, 6,774 s on 8 cores and 43,053 s of bench CPU, about 52 % of the
       review's 35,548 s at this machine's speed; two rows pinned to two cores took 312 s against 360 s
       in the CI, so two cores need about 18,656 s (5.2 hours), and ci_time stays in signoff/pending
   * - D12
     - Each of the staircase's 48 runs trimmed vctrl, built its own model from a front-end run at its
       own level, and converted one row, so 45 trims and most block runs repeated (18,531 s, 52 % of
       the sign-off), and the SNDR's interpolated model went unchecked in CI.
     - half of the sign-off's CPU, and the SNDR's model unchecked
     - One staircase run per corner (the locked string parameter levels) trims once, builds the
       noiseless model with the model testbench's own block runs (48, 944 and 1840 LSB, proven arm
       window search) and converts the 16 levels, two rows at a time.
     - model_agreement at every level and corner in CI, at most 1 LSB at all 48 points (CI on 57c2aed), the three runs 18,750 s of CPU; tests/test_model_bench.py (levels,
       level lines, row order and a failed row)
   * - D13
     - Every logic input was loaded by a kit buffer of four transistors (20 in the wrapper, 18 in the
       chain testbench), a quarter of the row's CPU spent on a bench load.
     - over a quarter of every row's CPU
     - Each logic input is loaded by 2.6 fF, pin A of the sg13g2_buf_1 that the flow places at every
       input port. The buffers that drive arm and tdc_rst stay.
     - design notes, Logic inputs as pin loads: at one vctrl 20,924 against 22,786 points and 29 %
       less CPU at tt, 20,865 against 23,120 points and 21 % less at ss_cold, every event within
       6.1 ps and the same code (hand runs, level 1024)
   * - D14
     - The trim searched from two fixed guesses in five chain runs, each half power-up, before each
       of about 100 rows and block sets, about 15 % of the sign-off.
     - a sixth of the sign-off spent on one number a corner
     - The trim starts from the stage-delay table at the corner's process, temperature and vddl,
       takes three runs (table, table slope, secant with the table's curvature) and fails beyond
       20 ps of 8 ns. The chain testbench's start edge moved from 20 to 17 ns.
     - design notes, Trim from the stage-delay table: 37 to 45 % less trim CPU, spans within 7.2 ps
       of 8 ns at the corners and both crossings (hand runs); trim_cpu_s 44 to 65 s a row and trim and chain spans equal at every corner (7.988, 8.003 and
       8.002 ns, CI on 57c2aed)
   * - D15
     - The README and datasheet gave the range as 0 to 2047 - D_rst, but the logic takes a stop up to
       the read edge after the window's last count edge, so the range ends at 2064 - D_rst, and a
       saturated pixel reads 2047 - D_rst, darker than one just inside the range.
     - the stated range is short by 17 LSB, and the transfer curve falls at its top
     - The README and datasheet give the range from the largest signal code that the logic reads,
       2064 - D_rst at each corner, and say what a saturated pixel reads today. The logic change
       that makes it 2047 belongs to the fast row.
     - README and datasheet, Input range, from the column rows' D_rst (CI on 57c2aed: D_rst 105 to 106, 119 to 120 and
       100 to 101 LSB, so the range ends at 1958, 1944 and 1963 LSB); superseded by D16
   * - R1 (cost)
     - A staircase run of 16 rows takes 34 to 50 minutes on a loaded machine, past signoff's 30-minute
       time-out, and the row stood after 54 other runs.
     - breaks model_agreement at all three corners
     - The staircase testbench allows 150 minutes, and the locked row stands first. On the
       development machine, a machine about twice as slow as the review's, rows one after another
       would still have taken about 125 minutes at ss_cold, so the rows run two at a time.
     - the README's CPU table with each staircase run's CPU: the ss_cold run ended after 83 minutes of the
       CI on 57c2aed with 6,809 s of CPU; an ss_cold staircase run alone was not made
   * - R2 (cost)
     - The plan's own figures give about 60 % of the CPU, not half, and about 2.7 hours on two cores.
     - the two-core outcome understated by a fifth
     - The plan gives about 60 % and 2.7 hours. ci_time stays in signoff/pending while the measured
       two-core figure is over 120 minutes.
     - tools/ci_cpu.py on the CI's runs beside the two-core measurement: 43,053 s (CI on 57c2aed), about 52 % of the CPU before at this
       machine's speed, and 5.2 hours on two cores, so ci_time stays in signoff/pending
   * - R3 (cost)
     - tools/datasheet_plots.py found staircase runs by a folder name with _level_ and kept one value
       per printed name, so the once-per-corner folders gave no staircase points.
     - the datasheet's staircase curve can no longer be made from CI
     - Each level prints one line with the level and both codes, and the tool reads every such line,
       failing when their count differs from the levels in the folder's name.
     - tests/test_datasheet_plots.py (a two-level folder gives two points a corner, a garbled line
       and a short run fail); make datasheet-plots on the CI's runs; make datasheet-plots on the runs of the CI on 57c2aed drew doc/staircase.png with 16 points a corner
   * - D16
     - Levels past 2064 - D_rst read over-range; full-scale tone 29.5 dB (model, hand run).
     - breaks full-scale rows
     - The signal ramp leads its window by 133 LSB, which CDS adds back; no stop reads 2047.
     - function_top, sndr_full_scale pass (CI on 865af29)
