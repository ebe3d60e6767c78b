# Edge codes under mismatch

Made by `make edge-mismatch` on revision 8c69ece with uncommitted changes: `signoff sim signoff/column_adc.toml edge --corner tt --samples 24`, schematic netlist (estimated wire loads, no extraction). vctrl is searched on the nominal chain and the row runs on each sample.

| Sample | vctrl (V) | Error, CNT_CLK edge (LSB) | Error, CNT_CLKb edge (LSB) | Ahead of CNT_CLK (ps) | Ahead of CNT_CLKb (ps) | Row CPU (s) |
|---|---|---|---|---|---|---|
| tt (nominal) | 0.6618 | 0.598 | 0.600 | 51.2 | 51.3 | 200 |
| tt_sample_1 | 0.6618 | 0.598 | 0.598 | 52.0 | 51.7 | 196 |
| tt_sample_2 | 0.6618 | 0.402 | 0.402 | 52.2 | 51.6 | 215 |
| tt_sample_3 | 0.6618 | 0.596 | 0.598 | 52.2 | 51.9 | 208 |
| tt_sample_4 | 0.6618 | 0.598 | 0.600 | 51.6 | 51.6 | 204 |
| tt_sample_5 | 0.6618 | 0.596 | 0.598 | 52.5 | 51.8 | 209 |
| tt_sample_6 | 0.6618 | 0.596 | 0.598 | 51.1 | 50.7 | 203 |
| tt_sample_7 | 0.6618 | 0.596 | 0.598 | 52.3 | 52.0 | 208 |
| tt_sample_8 | 0.6618 | 0.402 | 0.402 | 52.2 | 51.5 | 210 |
| tt_sample_9 | 0.6618 | 0.598 | 0.598 | 52.3 | 51.7 | 189 |
| tt_sample_10 | 0.6618 | 0.598 | 0.598 | 52.2 | 51.5 | 185 |
| tt_sample_11 | 0.6618 | 0.596 | 0.598 | 51.1 | 51.1 | 192 |
| tt_sample_12 | 0.6618 | 0.596 | 0.598 | 52.7 | 52.1 | 196 |
| tt_sample_13 | 0.6618 | 0.402 | 0.400 | 51.6 | 51.7 | 203 |
| tt_sample_14 | 0.6618 | 0.598 | 0.598 | 51.9 | 51.5 | 239 |
| tt_sample_15 | 0.6618 | 0.596 | 0.400 | 51.5 | 51.5 | 243 |
| tt_sample_16 | 0.6618 | 0.596 | 0.598 | 50.7 | 50.9 | 200 |
| tt_sample_17 | 0.6618 | 0.404 | 0.402 | 50.8 | 50.7 | 197 |
| tt_sample_18 | 0.6618 | 0.596 | 0.598 | 52.2 | 52.1 | 175 |
| tt_sample_19 | failed: ngspice stopped on a too small time step (time = 8.08969e-07, timestep = 1.25e-21: cause unrecorded.) | | | | | |
| tt_sample_20 | 0.6618 | 0.596 | 0.598 | 51.6 | 51.5 | 187 |
| tt_sample_21 | 0.6618 | 0.596 | 0.400 | 52.2 | 52.3 | 165 |
| tt_sample_22 | 0.6618 | 0.596 | 0.598 | 51.4 | 51.1 | 170 |
| tt_sample_23 | 0.6618 | 0.404 | 0.402 | 52.0 | 51.8 | 171 |
| tt_sample_24 | 0.6618 | 0.596 | 0.402 | 52.2 | 52.3 | 174 |

Worst over the samples that ran: 0.598 LSB at the CNT_CLK edge (tt_sample_1), 0.600 LSB at the CNT_CLKb edge (tt_sample_4), against 1 LSB.

Not met: 1 run(s) failed (tt_sample_19), and a run that fails counts as a failure of the row.
