# Edge sweep

Made by `make edge-sweep` on revision 8c69ece with uncommitted changes, schematic netlist (estimated wire loads, no extraction). Each corner first searches vctrl (benches/trim.py) and places the flips from the down-shifter delay of a short run, as the edge testbench does. Short conversions hold one flip each (benches/edge_timing.sp), and the logic's code is rebuilt from qa, qb and q<16:1>.

## Arm window and delta

The arm window a is bisected over 50 to 650 ps ahead of each kind of edge, and the bracket's half width is given. delta is the stop path (clock edge to stopb) less the chain input delay (start to the replica's rstop), read from a flip stopped by each clock. Runs: `signoff sim benches/edge_sweep.toml edge_window` at each corner and crossing.

| Corner | vctrl (V) | a, CNT_CLK edge (ps) | a, CNT_CLKb edge (ps) | delta, qa stop (ps) | delta, qb stop (ps) | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 0.6618 | 208 +/- 2 | 207 +/- 2 | 84 | 76 | 150 |
| ss_cold | 0.7543 | 316 +/- 2 | 316 +/- 3 | 129 | 118 | 180 |
| ff_hot | 0.6320 | 148 +/- 2 | 150 +/- 3 | 64 | 57 | 167 |
| ss_cold at 85 C | 0.8225 | 298 +/- 2 | 296 +/- 2 | 126 | 114 | 149 |
| ff_hot at -40 C | 0.5806 | 158 +/- 4 | 154 +/- 2 | 57 | 52 | 171 |

## Flip swept across each edge

The flip moves from 400 ps ahead of the edge to 100 ps after it in 50 ps steps. The ideal is the reference conversion's code (flip 4.25 ns after a CNT_CLK edge) moved by the start crossing's own time, as CDS does in a row. Runs: `signoff sim benches/edge_sweep.toml edge_sweep`.

### tt

vctrl 0.6618 V, span 8.015 ns, reference code 41.

| Edge | Flip ahead of the edge (ps) | Stopped by | Code | Ideal | Error (LSB) |
|---|---|---|---|---|---|
| CNT_CLK | 401.0 | CNT_CLK | 64 | 63.70 | +0.30 |
| CNT_CLK | 351.0 | CNT_CLK | 64 | 63.80 | +0.20 |
| CNT_CLK | 301.0 | CNT_CLK | 64 | 63.90 | +0.10 |
| CNT_CLK | 250.0 | CNT_CLK | 64 | 64.00 | -0.00 |
| CNT_CLK | 200.0 | CNT_CLKb, missed the edge | 64 | 64.10 | -0.10 |
| CNT_CLK | 150.0 | CNT_CLKb, missed the edge | 64 | 64.20 | -0.20 |
| CNT_CLK | 100.0 | CNT_CLKb, missed the edge | 64 | 64.30 | -0.30 |
| CNT_CLK | 51.0 | CNT_CLKb, missed the edge | 65 | 64.40 | +0.60 |
| CNT_CLK | 0.0 | CNT_CLKb, missed the edge | 65 | 64.50 | +0.50 |
| CNT_CLK | -49.0 | CNT_CLKb, missed the edge | 65 | 64.60 | +0.40 |
| CNT_CLK | -101.0 | CNT_CLKb, missed the edge | 65 | 64.71 | +0.29 |
| CNT_CLKb | 400.0 | CNT_CLKb | 48 | 47.70 | +0.30 |
| CNT_CLKb | 350.0 | CNT_CLKb | 48 | 47.80 | +0.20 |
| CNT_CLKb | 300.0 | CNT_CLKb | 48 | 47.90 | +0.10 |
| CNT_CLKb | 250.0 | CNT_CLKb | 48 | 48.00 | +0.00 |
| CNT_CLKb | 200.0 | CNT_CLK, missed the edge | 48 | 48.10 | -0.10 |
| CNT_CLKb | 150.0 | CNT_CLK, missed the edge | 48 | 48.20 | -0.20 |
| CNT_CLKb | 100.0 | CNT_CLK, missed the edge | 48 | 48.30 | -0.30 |
| CNT_CLKb | 50.0 | CNT_CLK, missed the edge | 48 | 48.40 | -0.40 |
| CNT_CLKb | 0.0 | CNT_CLK, missed the edge | 49 | 48.50 | +0.50 |
| CNT_CLKb | -50.0 | CNT_CLK, missed the edge | 49 | 48.60 | +0.40 |
| CNT_CLKb | -100.0 | CNT_CLK, missed the edge | 49 | 48.70 | +0.30 |

Worst error: 0.60 LSB at the CNT_CLK edge, 0.50 LSB at the CNT_CLKb edge. CPU 190 s.

### ss_cold

vctrl 0.7543 V, span 8.017 ns, reference code 41.

| Edge | Flip ahead of the edge (ps) | Stopped by | Code | Ideal | Error (LSB) |
|---|---|---|---|---|---|
| CNT_CLK | 400.0 | CNT_CLK | 64 | 63.70 | +0.30 |
| CNT_CLK | 350.0 | CNT_CLK | 64 | 63.80 | +0.20 |
| CNT_CLK | 300.0 | CNT_CLKb, missed the edge | 64 | 63.90 | +0.10 |
| CNT_CLK | 250.0 | CNT_CLKb, missed the edge | 64 | 64.00 | -0.00 |
| CNT_CLK | 200.0 | CNT_CLKb, missed the edge | 64 | 64.10 | -0.10 |
| CNT_CLK | 150.0 | CNT_CLKb, missed the edge | 64 | 64.20 | -0.20 |
| CNT_CLK | 100.0 | CNT_CLKb, missed the edge | 64 | 64.30 | -0.30 |
| CNT_CLK | 50.0 | CNT_CLKb, missed the edge | 65 | 64.40 | +0.60 |
| CNT_CLK | 0.0 | CNT_CLKb, missed the edge | 65 | 64.50 | +0.50 |
| CNT_CLK | -50.0 | CNT_CLKb, missed the edge | 65 | 64.60 | +0.40 |
| CNT_CLK | -100.0 | CNT_CLKb, missed the edge | 65 | 64.70 | +0.30 |
| CNT_CLKb | 400.0 | CNT_CLKb | 48 | 47.70 | +0.30 |
| CNT_CLKb | 350.0 | CNT_CLKb | 48 | 47.80 | +0.20 |
| CNT_CLKb | 301.0 | CNT_CLK, missed the edge | 48 | 47.90 | +0.10 |
| CNT_CLKb | 250.0 | CNT_CLK, missed the edge | 48 | 48.00 | +0.00 |
| CNT_CLKb | 200.0 | CNT_CLK, missed the edge | 48 | 48.10 | -0.10 |
| CNT_CLKb | 150.0 | CNT_CLK, missed the edge | 48 | 48.20 | -0.20 |
| CNT_CLKb | 100.0 | CNT_CLK, missed the edge | 48 | 48.30 | -0.30 |
| CNT_CLKb | 50.0 | CNT_CLK, missed the edge | 49 | 48.40 | +0.60 |
| CNT_CLKb | 0.0 | CNT_CLK, missed the edge | 49 | 48.50 | +0.50 |
| CNT_CLKb | -50.0 | CNT_CLK, missed the edge | 49 | 48.60 | +0.40 |
| CNT_CLKb | -100.0 | CNT_CLK, missed the edge | 49 | 48.70 | +0.30 |

Worst error: 0.60 LSB at the CNT_CLK edge, 0.60 LSB at the CNT_CLKb edge. CPU 249 s.

### ff_hot

vctrl 0.6320 V, span 8.004 ns, reference code 41.

| Edge | Flip ahead of the edge (ps) | Stopped by | Code | Ideal | Error (LSB) |
|---|---|---|---|---|---|
| CNT_CLK | 401.0 | CNT_CLK | 64 | 63.70 | +0.30 |
| CNT_CLK | 351.0 | CNT_CLK | 64 | 63.80 | +0.20 |
| CNT_CLK | 301.0 | CNT_CLK | 64 | 63.90 | +0.10 |
| CNT_CLK | 251.0 | CNT_CLK | 64 | 64.00 | -0.00 |
| CNT_CLK | 201.0 | CNT_CLK | 64 | 64.10 | -0.10 |
| CNT_CLK | 150.0 | CNT_CLKb, missed the edge | 64 | 64.20 | -0.20 |
| CNT_CLK | 100.0 | CNT_CLKb, missed the edge | 64 | 64.30 | -0.30 |
| CNT_CLK | 51.0 | CNT_CLKb, missed the edge | 64 | 64.40 | -0.40 |
| CNT_CLK | 1.0 | CNT_CLKb, missed the edge | 64 | 64.50 | -0.50 |
| CNT_CLK | -49.0 | CNT_CLKb, missed the edge | 64 | 64.60 | -0.60 |
| CNT_CLK | -99.0 | CNT_CLKb, missed the edge | 65 | 64.70 | +0.30 |
| CNT_CLKb | 400.0 | CNT_CLKb | 48 | 47.70 | +0.30 |
| CNT_CLKb | 350.0 | CNT_CLKb | 48 | 47.80 | +0.20 |
| CNT_CLKb | 300.0 | CNT_CLKb | 48 | 47.90 | +0.10 |
| CNT_CLKb | 250.0 | CNT_CLKb | 48 | 48.00 | -0.00 |
| CNT_CLKb | 200.0 | CNT_CLKb | 48 | 48.10 | -0.10 |
| CNT_CLKb | 150.0 | CNT_CLK, missed the edge | 48 | 48.20 | -0.20 |
| CNT_CLKb | 100.0 | CNT_CLK, missed the edge | 48 | 48.30 | -0.30 |
| CNT_CLKb | 50.0 | CNT_CLK, missed the edge | 48 | 48.40 | -0.40 |
| CNT_CLKb | 0.0 | CNT_CLK, missed the edge | 48 | 48.50 | -0.50 |
| CNT_CLKb | -50.0 | CNT_CLK, missed the edge | 48 | 48.60 | -0.60 |
| CNT_CLKb | -100.0 | CNT_CLK, missed the edge | 49 | 48.70 | +0.30 |

Worst error: 0.60 LSB at the CNT_CLK edge, 0.60 LSB at the CNT_CLKb edge. CPU 236 s.

### ff_hot at -40 C

vctrl 0.5806 V, span 7.964 ns, reference code 41.

| Edge | Flip ahead of the edge (ps) | Stopped by | Code | Ideal | Error (LSB) |
|---|---|---|---|---|---|
| CNT_CLK | 400.0 | CNT_CLK | 64 | 63.71 | +0.29 |
| CNT_CLK | 350.0 | CNT_CLK | 64 | 63.81 | +0.19 |
| CNT_CLK | 300.0 | CNT_CLK | 64 | 63.91 | +0.09 |
| CNT_CLK | 250.0 | CNT_CLK | 64 | 64.01 | -0.01 |
| CNT_CLK | 200.0 | CNT_CLK | 64 | 64.11 | -0.11 |
| CNT_CLK | 149.0 | CNT_CLKb, missed the edge | 64 | 64.21 | -0.21 |
| CNT_CLK | 99.0 | CNT_CLKb, missed the edge | 64 | 64.31 | -0.31 |
| CNT_CLK | 51.0 | CNT_CLKb, missed the edge | 64 | 64.40 | -0.40 |
| CNT_CLK | 0.0 | CNT_CLKb, missed the edge | 64 | 64.50 | -0.50 |
| CNT_CLK | -50.0 | CNT_CLKb, missed the edge | 64 | 64.60 | -0.60 |
| CNT_CLK | -100.0 | CNT_CLKb, missed the edge | 65 | 64.70 | +0.30 |
| CNT_CLKb | 399.0 | CNT_CLKb | 48 | 47.70 | +0.30 |
| CNT_CLKb | 349.0 | CNT_CLKb | 48 | 47.80 | +0.20 |
| CNT_CLKb | 299.0 | CNT_CLKb | 48 | 47.90 | +0.10 |
| CNT_CLKb | 250.0 | CNT_CLKb | 48 | 48.00 | +0.00 |
| CNT_CLKb | 200.0 | CNT_CLKb | 48 | 48.10 | -0.10 |
| CNT_CLKb | 150.0 | CNT_CLK, missed the edge | 48 | 48.20 | -0.20 |
| CNT_CLKb | 100.0 | CNT_CLK, missed the edge | 48 | 48.30 | -0.30 |
| CNT_CLKb | 50.0 | CNT_CLK, missed the edge | 48 | 48.40 | -0.40 |
| CNT_CLKb | 0.0 | CNT_CLK, missed the edge | 48 | 48.50 | -0.50 |
| CNT_CLKb | -50.0 | CNT_CLK, missed the edge | 48 | 48.60 | -0.60 |
| CNT_CLKb | -100.0 | CNT_CLK, missed the edge | 49 | 48.70 | +0.30 |

Worst error: 0.60 LSB at the CNT_CLK edge, 0.60 LSB at the CNT_CLKb edge. CPU 217 s.
