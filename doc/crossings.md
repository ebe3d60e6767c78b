# Corner crossings

The column's blocks at the crossings that the specification's ranges allow, beyond the three corners that CI runs. Each cell is the worst value of the row at that crossing.

| Crossing | Process | Supplies | Temperature | Passives |
|---|---|---|---|---|
| ss_hot | ss | 2.97 V and 1.08 V | 85 C | wcs |
| ff_cold | ff | 3.63 V and 1.32 V | -40 C | bcs |
| ff_hot_low | ff | 2.97 V and 1.08 V | 85 C | bcs |
| ss_cold_bcs | ss | 2.97 V and 1.08 V | -40 C | bcs |
| ff_hot_wcs | ff | 3.63 V and 1.32 V | 85 C | wcs |

| Row | Limit | ss_hot | ff_cold | ff_hot_low | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|---|---|
| Auto-zero residue after 600 ns, ADC input referred | at most 122 uV | 75.6 | 56.3 | 52.1 | 60.5 | 78.8 |
| Comparator noise, ADC input referred, .noise estimate | at most 150 uV | 102 | 83.6 | 114 | 83.8 | 111 |
| Phase margin of each auto-zero loop | at least 60 deg | 93.5 | 94.6 | 94.2 | 93.5 | 94.8 |
| Delay chain integral error over 8 ns, extracted | at most 250 ps | 30.6 | 16.8 | 18.5 | 25.4 | 16 |
| Code error with the flip 50 ps before a clock edge, extracted chain | at most 1 LSB | 0.404 | 0.406 | 0.404 | 0.404 | 0.406 |
| Whole column converts CDS rows, every corner | at most 2 LSB | 1 | 0 | 0 | 0 | 0 |

Made by `make crossings` on revision 96e5f85, from `signoff sim studies/crossings.toml` on the extracted netlist of delay_chain and the other blocks' schematics. The column testbench runs levels 48 and 1840 only.

Runs that failed and gave no value: chain ss_hot, edge ss_cold_bcs_temp_85, edge ss_hot, edge ss_hot_temp_85, column ss_hot_level_1840.0, column ss_hot_level_48.0.
