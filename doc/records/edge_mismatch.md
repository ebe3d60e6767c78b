# Edge codes under mismatch

Made by `make edge-mismatch` on revision 60b3155 with uncommitted changes: `signoff sim signoff/column_adc.toml edge --corner tt --samples 24`, on the extracted netlist of delay_chain (capacitance only) and the other blocks' schematics. vctrl is searched on the nominal chain and the row runs on each sample.

| Sample | vctrl (V) | Error, CNT_CLK edge (LSB) | Error, CNT_CLKb edge (LSB) | Ahead of CNT_CLK (ps) | Ahead of CNT_CLKb (ps) | Row CPU (s) |
|---|---|---|---|---|---|---|
| tt (nominal) | 0.6248 | 0.596 | 0.598 | 51.3 | 51.6 | 215 |
| tt_sample_1 | 0.6248 | 0.596 | 0.402 | 51.0 | 51.8 | 247 |
| tt_sample_2 | 0.6248 | 0.404 | 0.402 | 50.8 | 51.5 | 250 |
| tt_sample_3 | 0.6248 | 0.596 | 0.598 | 51.2 | 52.4 | 228 |
| tt_sample_4 | 0.6248 | 0.596 | 0.596 | 50.9 | 51.1 | 224 |
| tt_sample_5 | 0.6248 | 0.596 | 0.598 | 51.1 | 52.0 | 237 |
| tt_sample_6 | 0.6248 | 0.596 | 0.598 | 52.4 | 53.2 | 230 |
| tt_sample_7 | 0.6248 | 0.404 | 0.402 | 50.2 | 51.5 | 228 |
| tt_sample_8 | 0.6248 | 0.596 | 0.598 | 50.5 | 51.2 | 226 |
| tt_sample_9 | 0.6248 | 0.404 | 0.402 | 51.4 | 52.2 | 219 |
| tt_sample_10 | 0.6248 | 0.404 | 0.404 | 51.3 | 51.7 | 218 |
| tt_sample_11 | 0.6248 | 0.404 | 0.402 | 50.6 | 51.6 | 266 |
| tt_sample_12 | 0.6248 | 0.596 | 0.402 | 51.7 | 53.0 | 265 |
| tt_sample_13 | 0.6248 | 0.596 | 0.598 | 50.2 | 51.4 | 249 |
| tt_sample_14 | 0.6248 | 0.404 | 0.402 | 50.8 | 51.5 | 244 |
| tt_sample_15 | 0.6248 | 0.596 | 0.598 | 51.2 | 52.1 | 248 |
| tt_sample_16 | 0.6248 | 0.404 | 0.402 | 50.6 | 51.1 | 269 |
| tt_sample_17 | 0.6248 | 0.596 | 0.598 | 51.8 | 52.7 | 250 |
| tt_sample_18 | 0.6248 | 0.596 | 0.598 | 49.7 | 51.0 | 236 |
| tt_sample_19 | 0.6248 | 0.596 | 0.598 | 51.7 | 52.3 | 237 |
| tt_sample_20 | 0.6248 | 0.404 | 0.402 | 50.6 | 51.3 | 237 |
| tt_sample_21 | 0.6248 | 0.596 | 0.598 | 52.2 | 53.0 | 222 |
| tt_sample_22 | 0.6248 | 0.596 | 0.598 | 50.6 | 51.1 | 214 |
| tt_sample_23 | 0.6248 | 0.404 | 0.402 | 50.1 | 51.2 | 240 |
| tt_sample_24 | 0.6248 | 0.404 | 0.402 | 52.2 | 52.9 | 244 |
| tt_temp_85 (nominal) | 0.6379 | 0.404 | 0.402 | 50.6 | 51.9 | 218 |

Worst over the samples that ran: 0.596 LSB at the CNT_CLK edge (tt_sample_1), 0.598 LSB at the CNT_CLKb edge (tt_sample_3), against 1 LSB.
