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
`signoff/delay_chain.toml` that the clean-clone CI ran on revision 4bee025, with an empty HOME. Both
configurations end in SIGNOFF PASS, every planted fault is caught (auto-zero, model, logic and
layout), and the items left in `signoff/pending` are the plan's missed budgets and the SNDR stretch
goal. The delay chain is its extracted layout (capacitance only), and every other block is a
schematic with junction areas and estimated wire loads. SNDR, ENOB, SFDR, INL and DNL are the
error model's, fed by block runs at each corner.

| Row | Limit | tt | ss_cold | ff_hot | Testbench |
|---|---|---|---|---|---|
| Whole column, code error at levels 0, 16, 48, 1024, 1840 | at most 2 LSB | 0 | 0 | 0 | column |
| Analog power of the column, averaged over a row | at most 80 uW | 59.3 to 60.5 | (44.9) | (74.9) | column |
| Auto-zero residue after 600 ns, ADC-input referred | at most 122 uV | 66.8 | 52.6 | 50.7 | autozero |
| Code error, flip 50 ps before a clock edge, extracted chain | at most 1 LSB | 0.40 | 0.40 | 0.40 | edge |
| Chain integral error over 8 ns, extracted | at most 250 ps | 24.0 | 26.5 | 15.6 | chain |
| Mid-scale code spread, 24 mismatch samples | at most 0.8 LSB sigma | 0.41 | | | spread |
| Comparator noise, ADC-input referred, .noise estimate | at most 150 uV | 93.4 | 81.5 | 114.2 | noise |
| Phase margin, az1 / az2 loop | at least 60 deg | 94.3 / 102.5 | 93.8 / 103.9 | 94.6 / 101.8 | stability |
| Model against transistors, 16-level staircase | at most 1 LSB | 1 | 1 | 1 | staircase |
| SNDR, 2.064 kHz full-scale tone, 4096 rows (model) | at least 60 dB | 62.4 | 62.2 | 61.2 | model |
| SNDR at the worst of eight reset positions (model) | | 62.1 | 62.2 | 61.1 | model |
| Logic testbench failures (59 cases) / unknown outputs after reset | 0 / 0 | 0 / 0 | | | logic |
| Worst setup / hold slack, slow and fast corners, 5 % derate | at least 0 ns | 1.247 / 0.178 | | | flow |
| Routing violations of the logic | 0 | 0 | | | flow |

The specification states the power at tt alone, and the other corners are given in parentheses. The
crossings that once stopped a row or missed it are kept as rows at one corner each: the column at ss
models with 2.97 and 1.08 V and 85 C (0 and 1 LSB), the column at ff models with 3.63 and 1.32 V and
-40 C (0 LSB), and the edge testbench at the slow-hot crossing (0.60 LSB). The drawn chain's
configuration passes DRC and LVS, and its layout fault is caught by LVS. The staircase's two codes
differ by one LSB at 2, 2 and 4 of the 16 levels at tt, ss_cold and ff_hot, in both directions. The
model reads ENOB 10.07, 10.04 and 9.88 and SFDR 81.5, 76.2 and 79.7 dB, and the SNDR stretch goal
of 63 dB is missed. The logic through the stock flow takes 8,132 um2 of standard cells.

Every row that holds the chain runs at the vctrl that the trim search finds at its corner: 0.626 V
at tt, 0.710 V at ss_cold and 0.592 V at ff_hot. The model testbench reads the arm window as 207 to
210 ps at tt, 315 to 316 ps at ss_cold and 148 to 152 ps at ff_hot, and delta as 109 to 120, 153 to
162 and 81 to 87 ps.

Outside CI, each on the revision its record names:

| Run | Result | Record |
|---|---|---|
| `make crossings`, five crossings of process, supplies, temperature and passives | every row met, column code errors 0 to 1 LSB (column rows at reltol 1e-3 with chgtol, since replaced) | doc/crossings.md |
| `make mismatch`, 100 samples of the spread testbench at tt | 0.502 LSB sigma | doc/records/mismatch_spread.md |
| `make chain-mismatch`, 100 samples of the chain at tt, at the nominal chain's vctrl | integral error 51 ps mean, 127 ps worst; span sigma 56 ps | doc/records/chain_mismatch.md |
| `make edge-sweep`, the flip across each edge in 50 ps steps (schematic chain) | every code within 0.60 LSB; arm window 148 to 316 ps, delta 52 to 129 ps | doc/records/edge_sweep.md |
| `make edge-mismatch`, 24 samples at tt (schematic chain) | 23 samples within 0.60 LSB, sample 19 stopped on 'timestep too small' | doc/records/edge_mismatch.md |

One column row takes 223 to 300 s of ngspice analysis over the corners (about 30,000 time points
at reltol 1e-4), the staircase's own block runs 55 s on average, and the model testbench's block
runs 282 to 304 s. The whole CI run took 77 minutes on 8 cores (4,597 s), against the 30 minutes
that CI aims at, because it holds 96 column rows.

## Using it

The project needs the `signoff` command, which runs every testbench at its corners and holds each
figure to the specification's limits. Only a run whose last line reads SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failing item is listed in `signoff/pending`, which CI prints.

| Command | What it does |
|---|---|
| `make` | builds the logic and the chain's layout, and converts one row at each level of the column testbench at tt |
| `make test` | what CI runs: the project's pytest cases, then `signoff run` on `signoff/column_adc.toml` and `signoff/delay_chain.toml`, then the open items |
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
| column_logic_cosim | sim/column_logic_cosim.sp | kit buffers, XSPICE bridges, d_cosim | cnt_clk row_sync rst_n qa qb q16 ... q1 tdc_rst arm d10 ... d0 valid flag over_range vddd vssd |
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
`column.sp` brings out `out` and `start` for the testbenches. Every logic input enters its bridge
through an sg13g2_buf_1, and tdc_rst and arm leave through one, so each analog block drives a real
load.

The bench supplies the ramp, the pixel, both clocks, row_sync, az1 and az2 (with their complements),
ibias (0.5 uA from vdda, counted in the column power) and vctrl. vctrl comes through 1 kOhm and a
0.6 pF MIM capacitor, as from the later DLL's output filter, at the value that a five-step search on
the nominal chain with its latch load finds at the corner being run (`benches/trim.py`). A mismatch
sample keeps the nominal chain's vctrl, as the shared DLL will. The column testbench drives the ramp
and the pixel through 1 kOhm each, and the auto-zero controls through 1 kOhm with 2 ns edges. The
ramp and pixel driver impedances must match, as the design notes explain under Comparator.

## Testbenches

| Testbench | File | What it holds | Main figures |
|---|---|---|---|
| column, spread | benches/column.sp through benches/trim.py | the whole column and the logic in d_cosim, one CDS row | code_error_lsb, analog_power_uw, code_lsb and flip_ps |
| autozero | benches/autozero.sp | sampler and comparator from the previous row's flipped state | settle_error_uv, hysteresis_uv |
| stability | benches/stability.sp | each auto-zero loop opened at its switch, Middlebrook injections | phase_margin_deg |
| noise | benches/noise.sp | sampler and comparator at the trip point, .noise | input_noise_uv |
| chain | benches/chain.sp through benches/trim.py | down-shifter, chain and latch load at the trimmed vctrl | inl_ps, span_ns |
| edge | benches/edge.py | down-shifter, chain, latches and logic, flips 50 ps before each clock | code_error_lsb |
| model | benches/model.py | trim, front-end runs of the column at three levels, stop generator runs, .noise, then the model over 4096 rows | sndr_db, sndr_worst_reset_db, enob, sfdr_db, inl_lsb, dnl_lsb |
| staircase | benches/staircase.py | the column row beside the noiseless model from its own block runs | agreement_lsb |
| logic | benches/logic.py | Icarus on rtl/column_logic.sv with vectors from the model, and a reset test | failures, unknown_outputs |
| flow | benches/flow.py | tap_latches port delays at ss_cold and ff_hot, then the stock OpenROAD flow | setup_slack_ns, hold_slack_ns, route_violations |

The arithmetic of the column, chain, trim, auto-zero, stability and noise decks runs in
benches/measure.py on the vectors that each deck writes. The edge decks keep theirs in the control
block, and tests/test_edge_decks.py runs those lines on sources with known crossings. The model
testbench reads the front-end runs' crossings in benches/model.py. Each measurement has a pytest case
with a known answer.

## Documents

- `doc/datasheet.md`: the column's pins, timing, results over the corners, power, area, curves and
  what moved from the published design.
- `doc/design_review.rst`: the plan's review cases, their fixes and the testbench that covers each.
- `doc/design_notes.md`: design failures met while building, with cause and fix.
- `doc/crossings.md`: the blocks at the crossings of the specification's ranges.
- `doc/records/`: the long mismatch runs, the edge sweep with the arm window and delta.
- `signoff/pending`: every limit not yet met and every part of the specification not yet built.
