# Mid-scale spread under mismatch

Made by `signoff sim signoff/column_adc.toml spread --corner tt --samples 100 --at level=1024` on revision 8c69ece, schematic netlists.
Spread testbench at level 1024 and tt, 100 mismatch samples, each with its own seed.
signoff's mismatch_spread figure for the run is 0.502 LSB (tt level=1024.0, sigma of 100 samples).

| Figure | Mean | Sigma | Sigma (LSB) |
|---|---|---|---|
| code_lsb | 1023.990 | 0.502 | 0.502 |
| flip_ps | -14.3 | 190.0 | 0.380 |

At that revision the spread testbench was the plain column deck, with the chain's schematic and vctrl
set to 0.662 V, the value that the trim search finds at tt. The sigma leaves 37 % margin to the
specification's 0.8 LSB, so C1 and C2 stay at 2 pF.
