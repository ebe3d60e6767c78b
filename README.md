# jascolumnslope

jascolumnslope is an 11-bit column-parallel single-slope ADC for high-frame-rate CMOS image sensors
in IHP SG13G2, designed at transistor level. A row is converted with digital correlated double sampling
in 2.72 us from a 62.5 MHz counter clock. Six coarse counter bits come first, then a half-period bit
taken from the CNT_CLK/CNT_CLKb pair, and a 16-stage current-starved delay chain of 500 ps stages
splits the remaining 8 ns half period (differential-clocks-assisted TDC interpolation). One LSB is
500 ps in time and 488 uV at the ramp input (1.0 V over 2048 LSB).

```
 ramp ──C1──┐                3.3 V                               1.2 V
 pix  ──C2──┼─ inn ─┐                              ┌──────────────────────────────────────────┐
 vcm_ref─C3─── inp ─┴─ OPA1 ═Cc═ OPA2 ─ out stage ─┼─ down-shifter ─ start ─ stop-path replica ─┼─ 16-stage chain ── tap<16:1>
       az1 switches     az2 switches               │                           vctrl ───────┘        │
                                                   │  start, arm, cnt_clk, cnt_clkb ─ stop generator ─┼─ qa, qb
                                                   │  tap<16:1>, stop ───────────── 16 C2MOS latches ─┼─ q<16:1>
                                                   └──────────────────────────────────────────┘
             column logic (SystemVerilog, run in d_cosim): counter, half-period bit, ones count, flag, CDS ─ dout<10:0>
```

The code of a conversion is D = 32k + 16h - n, where k is the count of CNT_CLK edges up to and
including the stopping edge, h is 1 when CNT_CLKb stopped the chain, and n is the number of ones in
q<16:1>. The column reports dout = clamp(D_sig - D_rst, 0, 2047).

## Results

The figures below come from the whole `signoff run` on `signoff/column_adc.toml` and
`signoff/delay_chain.toml` that the clean-clone CI ran on revision 865af29, with an empty HOME and a
copy of shared/ beside the clone. Both configurations end in SIGNOFF PASS, every planted fault is
caught (auto-zero, model, logic and layout), and the items left in `signoff/pending` are the input
range's margins, the plan's missed budgets, the sign-off's time and the SNDR stretch goal at ss_cold
and ff_hot. The delay chain is its extracted layout (capacitance only), and every other block is a
schematic with junction areas and estimated wire loads. SNDR, ENOB, SFDR, INL and DNL are the error
model's, fed by block runs at each corner.

| Row | Limit | tt | ss_cold | ff_hot | Testbench |
|---|---|---|---|---|---|
| Whole column, code error at levels 0, 16, 48, 1024, 1840 | at most 2 LSB | 0 | 0 | 0 to 1 | column |
| Whole column, code error at levels 2000 and 2047 (project row) | at most 2 LSB | 0 | 0 | 0 | column |
| Analog power of the column, averaged over a row | at most 80 uW | 58.9 to 60.4 | (43.7 to 45.9) | (73.8 to 75.0) | column |
| Auto-zero residue after 600 ns, ADC-input referred | at most 122 uV | 66.8 | 52.6 | 50.7 | autozero |
| Code error, flip 50 ps before a clock edge, extracted chain | at most 1 LSB | 0.60 | 0.60 | 0.40 | edge |
| Chain integral error over 8 ns, extracted | at most 250 ps | 24.4 | 24.9 | 14.4 | chain |
| Mid-scale code spread, 24 mismatch samples | at most 0.8 LSB sigma | 0.46 | | | spread |
| Comparator noise, ADC-input referred, .noise estimate | at most 150 uV | 93.4 | 81.5 | 114.2 | noise |
| Phase margin, az1 / az2 loop | at least 60 deg | 94.3 / 102.5 | 93.8 / 103.9 | 94.6 / 101.8 | stability |
| Model against transistors, 16-level staircase | at most 1 LSB | 1 | 1 | 1 | staircase |
| SNDR, 2.064 kHz full-scale tone (0 to 2047 LSB), 4096 rows (model) | at least 60 dB | 64.0 | 62.8 | 62.4 | model |
| SNDR at the worst of eight reset positions (model) | | 63.3 | 62.3 | 62.4 | model |
| Logic testbench failures (60 cases) / unknown outputs after reset | 0 / 0 | 0 / 0 | | | logic |
| Worst setup / hold slack, slow and fast corners, 5 % derate | at least 0 ns | 0.877 / 0.183 | | | flow |
| Routing violations of the logic | 0 | 0 | | | flow |

The specification states the power at tt alone, and the other corners are given in parentheses. The
one LSB at ff_hot is level 0, which reads 1 there (Input range). The crossings that once stopped a
row or missed it are kept as rows at one corner each: the column at ss models with 2.97 and 1.08 V
and 85 C (0 LSB), the column at ff models with 3.63 and 1.32 V and -40 C (0 LSB), and the edge
testbench at the slow-hot crossing (0.40 LSB). The drawn chain's configuration passes DRC and LVS,
and its layout fault is caught by LVS. The model reads ENOB 10.34, 10.14 and 10.08 and SFDR 82.9,
78.2 and 80.7 dB, and INL and DNL from a noiseless slow ramp of 0.61 and 0.91, 0.90 and 0.55, and
0.70 and 0.73 LSB. The SNDR stretch goal of 63 dB is met at tt and missed at ss_cold and ff_hot. The
staircase reads its 16 levels once per corner, and two to four of them differ by one LSB from the
model (240 and 360 at tt, 1200 and 1320 at ss_cold, 240, 360, 480 and 1080 at ff_hot).

Every row that holds the chain runs at the vctrl that the trim search finds at its corner, 0.625 V
at tt, 0.709 V at ss_cold and 0.588 V at ff_hot, where the chain testbench reads spans of 7.988,
8.003 and 8.002 ns, the same as the search. The model testbench reads the arm window as 207 to
210 ps at tt, 316 ps at ss_cold and 148 to 151 ps at ff_hot, and delta as 111 to 118, 153 to 165
and 80 to 87 ps.

### Input range

Each conversion counts in a window of 64 CNT_CLK periods, and the logic still takes a stop on the
CNT_CLKb edge after the last count edge, so a window reads codes 0 to 2064. The signal ramp crosses
its auto-zero level 42.5 ns before the signal count starts, against 24 ns after the start for the
reset ramp, and the logic adds that difference (133 LSB) to D_sig - D_rst. The signal code of a level
is the level plus D_0 = D_rst - 133, so every level from 0 to 2047 reads in the window while D_0 lies
between 0 and 17 LSB, and a conversion with no stop reads 2047 with over_range set.

The comparator delay spreads over 19 to 20 LSB across the corners, a little more than the window
leaves. At ff_hot D_0 is -1 LSB and dark levels read 1 (flag set), and at ss_cold D_0 is 18 LSB and
the top two levels read 2047 with over_range set, both inside the function rows' 2 LSB. The delay
also differs from column to column under mismatch: the spread testbench's 24 samples at tt read
D_rst from 131 to 146 LSB (sigma 4.4 LSB, CI on 865af29), and a front-end deck of the comparator
gives 2.9 to 7.7 ns sigma over the corners, so a column can lose codes at either end. Both are
listed in `signoff/pending` (range_margin, range_mismatch).

Outside CI, each on the revision its record names:

| Run | Result | Record |
|---|---|---|
| `make crossings`, five crossings of process, supplies, temperature and passives | every row met, column code errors 0 to 1 LSB; six runs at the slow-hot crossing failed before the trim's halt was mended and ran after it | doc/crossings.md |
| `make mismatch`, 100 samples of the spread testbench at tt | 0.502 LSB sigma | doc/records/mismatch_spread.md |
| `make chain-mismatch`, 100 samples of the chain at tt, at the nominal chain's vctrl | integral error 51 ps mean, 127 ps worst; span sigma 56 ps | doc/records/chain_mismatch.md |
| `make edge-sweep`, the flip across each edge in 50 ps steps (schematic chain) | every code within 0.60 LSB; arm window 148 to 316 ps, delta 52 to 129 ps | doc/records/edge_sweep.md |
| `make edge-mismatch`, 24 samples at tt (extracted chain) | every sample ran, sample 19 included, all within 0.60 LSB | doc/records/edge_mismatch.md |

### Sign-off cost

The clean-clone CI on revision 865af29 took 3,279 s (55 minutes) on the 8 cores of the development
machine: 2,937 s for the rows of `signoff/column_adc.toml`, 296 s for its faults, which signoff runs
after the rows, and the rest for `signoff/delay_chain.toml`, the installs and the pytest cases.
`make test` prints the CPU of every bench run (`tools/ci_cpu.py`) from the bench_cpu_s that each
command prints from getrusage of itself and its simulations, with the model's block runs apart.

| Configuration | Part | Testbench | Runs | CPU a run (s) | Lowest to highest (s) | CPU (s) | Model block runs (s) |
|---|---|---|---|---|---|---|---|
| column_adc | rows | staircase | 3 | 3,347 | 3,094 to 3,660 | 10,040 | 1,190 |
| column_adc | rows | column | 26 | 200 | 150 to 254 | 5,187 | |
| column_adc | rows | spread | 24 | 192 | 171 to 204 | 4,604 | |
| column_adc | rows | edge | 4 | 273 | 203 to 321 | 1,092 | |
| column_adc | rows | model | 3 | 325 | 315 to 334 | 974 | 896 |
| column_adc | fault opa1_pair_tenth | model | 3 | 267 | 263 to 272 | 800 | 730 |
| column_adc | rows | flow | 1 | 575 | | 575 | |
| column_adc | rows | chain | 3 | 42 | 40 to 44 | 127 | |
| delay_chain | rows | chain | 3 | 32 | 29 to 35 | 96 | |
| column_adc | rows and faults | autozero, stability, noise, logic | 14 | | 0.3 to 18.7 | 101 | |

The bench runs sum to 23,595 s of CPU and the checks that run alone (DRC, LVS, extraction, lock) to
7 s. The staircase's three runs take 43 % of the sum: each trims once (22 to 34 s), builds its
model from the model testbench's block runs (373 to 415 s) and converts 16 rows (2,682 to 3,232 s).
The project rows at levels 2000 and 2047 added six column runs, which took 973 s, and the
over-range row at level 2000 that they replace took one away, so they cost five column rows, about
815 s or 3.5 % of the sum. The full-scale SNDR row reads the model testbench's own run and adds none.

CPU differs between runs on one host as much as between hosts. The same code took 19,028 s of CPU
in the CI on ef417e4 on this machine an hour earlier, and inside this CI the column rows at tt took
240 to 254 s while they ran beside the staircase and 156 to 158 s later on. On the host of the
earlier runs it took 29,506 s (CI on 3d5091f), and the CI before the range repair (57c2aed) summed
43,053 s on a host about twice as slow.

The two-core figure was taken the second way that the plan allows. After that CI, two column rows
ran side by side twice on this machine, each pinned by `taskset` to one of two cores; the row at tt
and level 1024 took 159, 143, 141 and 146 s of CPU with its trim, 147 s on average against 252 s
inside the CI. Scaled by that ratio (0.584), the CI's 23,595 s give 6,896 s (1.9 hours) on two
cores of this machine (`tools/ci_cpu.py --scale 0.584`), 4 % under the 120 minutes that CI allows.
The same measurement after the CI on ef417e4 (pinned rows 155 to 214 s against 175 s inside it)
gave 10,125 s (2.8 hours), so the two estimates lie on both sides of the limit, and no whole CI
has run on two cores. `ci_time` stays in `signoff/pending`.

## Using it

The project needs the `signoff` command, which runs every testbench at its corners and holds each
figure to the specification's limits. Only a run whose last line reads SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failing item is listed in `signoff/pending`, which CI prints.

| Command | What it does |
|---|---|
| `make` | builds the logic and the chain's layout, and converts one row at each level of the column testbench at tt |
| `make test` | what CI runs: the project's pytest cases, then `signoff run` on `signoff/column_adc.toml` and `signoff/delay_chain.toml`, then the CPU of every bench run and the open items |
| `make sim BENCH=chain CORNER=ss_cold` | one testbench at one corner |
| `make layout` | draws the delay chain into build/layout/delay_chain.gds (`make layout-png` renders doc/delay_chain_layout.png) |
| `make crossings` | the short testbenches and the column at levels 48 and 1840 at the crossings of the supply, temperature and passive ranges, recorded in doc/crossings.md |
| `make mismatch`, `make chain-mismatch` | 100 mismatch samples of the spread and chain testbenches at tt, recorded in doc/records |
| `make edge-sweep`, `make edge-mismatch` | the arm window and delta, the flip swept across each edge in 50 ps steps, and 24 edge samples, recorded in doc/records |
| `make flow` | the logic through the stock OpenROAD flow with its port delays, as CI runs it |
| `make datasheet-plots` | the datasheet's curves in doc/ from the model and staircase testbenches of the last `make signoff` |
| `make tables` | regenerates the gm/ID and stage-delay tables (generated files, committed with their generators) |

The targets after `make layout` run outside CI, because each takes from 20 minutes to over an hour on
8 cores.

Tools on the machine: ngspice 45 with d_cosim, Icarus Verilog, Magic, Netgen and KLayout (used by
`signoff` for DRC, LVS and extraction), Yosys and OpenROAD with the OpenROAD flow scripts under
`$FLOW_HOME`, Python 3 with numpy, pytest, gdstk and matplotlib, the IHP SG13G2 PDK under `$PDK_ROOT`,
and `signoff`. `.ci/run` installs the Python packages and checks that the rest is present.

## Blocks

| Cell | File | Devices | Ports |
|---|---|---|---|
| sampler | cells/sampler.sp | cap_cmim, sg13_hv switches | ramp pix vcm_ref inn inp o1n o1p az1 az1b vdda vssa |
| comparator | cells/comparator.sp | sg13_hv at 3.3 V, cap_cmim | inn inp o1n o1p az2 az2b ibias out vdda vssa |
| downshifter | cells/downshifter.sp | sg13_hv inverter on vddl, sg13_lv inverters | in start vddl vssa |
| delay_chain | cells/delay_chain.sp, drawn by layout/delay_chain.py | sg13_lv | start vctrl tap16 ... tap1 vddl vssa |
| tap_latches | cells/tap_latches.sp | sg13_lv, rppd | tap16 ... tap1 start arm tdc_rst cnt_clk cnt_clkb q16 ... q1 qa qb vddl vssa |
| column | cells/column.sp | the five cells above | ramp pix vcm_ref az1 az1b az2 az2b ibias vctrl cnt_clk cnt_clkb arm tdc_rst q16 ... q1 qa qb out start vdda vddl vssa |
| column_logic | rtl/column_logic.sv | SystemVerilog | cnt_clk rst_n row_sync qa qb q[16:1] tdc_rst arm dout[10:0] valid flag over_range |
| column_logic_cosim | sim/column_logic_cosim.sp | input pin loads, kit buffers on arm and tdc_rst, XSPICE bridges, a d_source clock, d_cosim | cnt_clk row_sync rst_n qa qb q16 ... q1 tdc_rst arm d10 ... d0 valid flag over_range vddd vssd |
| error model | model/column_model.py | Python | block parameters from benches/model.py |

The delay chain is drawn by `layout/delay_chain.py` (gdstk) as a strip 8.0 um wide and 96.2 um tall
(769.6 um2, signoff's delay_chain.area_um2). From the bottom it holds the stop-path replica with its
latch-clock load, the mirror leg, a shorted dummy stage, the 16 stages stepped upward in one
orientation and a second dummy. vctrl and vpb run its full height on Metal2, every tap leaves on a
3.5 um Metal3 stub on the latch side, and the replica's stop route is drawn as long as the stop route
along the 16 latches. Every testbench that holds the chain simulates its extracted netlist
(capacitance only, 71.5 fF of wiring).

![Delay chain layout, bottom at the left](doc/delay_chain_layout.png)

Against the plan's port list, the column logic has an active-low asynchronous reset (rst_n), and
`column.sp` brings out `out` and `start` for the testbenches. Every logic input but CNT_CLK is loaded
with 2.6 fF, pin A of the sg13g2_buf_1 that the flow places at each input port, and tdc_rst and arm
leave through an sg13g2_buf_1, so each analog block drives a real load. The co-simulated registers
take CNT_CLK as d_source events 40 ps after the analog clock source's mid-supply crossings, which
`benches/clock.py` writes beside each deck from the deck's own clock line, while the analog CNT_CLK
and CNT_CLKb drive the stop generator through 100 Ohm. The logic's outputs follow their clock edge by
500 ps, about a routed clock tree and flip-flop.

The bench supplies the ramp, the pixel, both clocks, row_sync, az1 and az2 (with their complements),
ibias (0.5 uA from vdda, counted in the column power) and vctrl. vctrl comes through 1 kOhm and a
0.6 pF MIM capacitor, as from the later DLL's output filter, at the value that a three-run search
finds at the corner being run (`benches/trim.py`). The first run takes the vctrl at which the
stage-delay table (`tables/delay_stage.csv`) gives 500 ps a stage at the corner's process,
temperature and vddl, the second follows the table's slope, and the third a secant through the
first two where they lie 4 mV apart or more. A last span more than 20 ps from 8 ns fails the
testbench. Each run is the chain testbench itself on the nominal devices, halted once tap 16 has
risen, so the search and the chain testbench read the span from the same simulation. A mismatch
sample keeps the nominal chain's vctrl, as the shared DLL will. The column testbench drives the ramp
and the pixel through 1 kOhm each, and the auto-zero controls through 1 kOhm with 2 ns edges, with
the timing of the datasheet's row table. Before each conversion the ramp falls to 400 mV below its
auto-zero level in 2 ns and is held there for 12 ns (until 622 ns, and from 1599.5 to 1611.5 ns),
because OPA1 needs the hold to reach its low clip. The row ends with the next row's auto-zero at
2720 ns. The ramp and pixel driver impedances must match, as the design notes explain under
Comparator.

## Testbenches

| Testbench | File | What it holds | Main figures |
|---|---|---|---|
| column, spread | benches/column.sp through benches/trim.py | the whole column and the logic in d_cosim, one CDS row up to the next row's auto-zero | code_error_lsb, analog_power_uw, code_lsb and flip_ps |
| autozero | benches/autozero.sp through benches/simulation.py | sampler and comparator from the previous row's flipped state | settle_error_uv, hysteresis_uv |
| stability | benches/stability.sp through benches/simulation.py | each auto-zero loop opened at its switch, Middlebrook injections | phase_margin_deg |
| noise | benches/noise.sp through benches/simulation.py | sampler and comparator at the trip point, .noise | input_noise_uv |
| chain | benches/chain.sp through benches/trim.py | down-shifter, chain, latch load and the logic's input pin loads at the trimmed vctrl | inl_ps, span_ns, trim_span_ns |
| edge | benches/edge.py | down-shifter, chain, latches and logic, flips 50 ps before each clock | code_error_lsb |
| model | benches/model.py | trim, front-end runs of the column at three levels, stop generator runs, .noise, then the model over 4096 rows | sndr_db, sndr_worst_reset_db, enob, sfdr_db, inl_lsb, dnl_lsb |
| staircase | benches/staircase.py, once per corner | trim, the model testbench's block runs for the noiseless model, then the column row at each of the 16 levels | agreement_lsb, one line a level with both codes |
| logic | benches/logic.py | Icarus on rtl/column_logic.sv with vectors from the model, and a reset test | failures, unknown_outputs |
| flow | benches/flow.py | tap_latches port delays at ss_cold and ff_hot, then the stock OpenROAD flow | setup_slack_ns, hold_slack_ns, route_violations |

The arithmetic of the column, chain, trim, auto-zero, stability and noise decks runs in
benches/measure.py on the vectors that each deck writes. The edge decks keep theirs in the control
block, and tests/test_edge_decks.py runs those lines on sources with known crossings. The model
testbench reads the front-end runs' crossings in benches/model.py. Each measurement has a pytest case
with a known answer.

Every testbench is a command. `benches/simulation.py` is their run harness: it assembles a deck
behind the corner's header and cells, writes out the project's own .include files, runs ngspice,
reads the printed figures and reports the CPU of the command and its simulations from getrusage
(bench_cpu_s). `benches/trim.py` holds the vctrl search and runs a deck at the vctrl that it finds.

## Documents

- `doc/datasheet.md`: the column's pins, timing, results over the corners, power, area, curves and
  what moved from the published design.
- `doc/design_review.rst`: the plan's review cases, their fixes and the testbench that covers each.
- `doc/design_notes.md`: design failures met while building, with cause and fix.
- `doc/crossings.md`: the blocks at the crossings of the specification's ranges.
- `doc/records/`: the long mismatch runs, the edge sweep with the arm window and delta.
- `signoff/pending`: every limit not yet met and every part of the specification not yet built.
