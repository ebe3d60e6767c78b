# Delay chain under mismatch

Made by `make chain-mismatch` on revision b0b89f2, extracted chain and schematic neighbouring netlists.
Chain testbench at tt, 100 mismatch samples, each at the vctrl that the trim search
finds on the nominal chain (0.6219 V), as the shared DLL will set it.

| Figure | Mean | Sigma | Worst |
|---|---|---|---|
| integral error (ps) | 51.4 | 19.4 | 126.6 |
| span (ns) | 8.0420 | 0.0563 | 7.9148 to 8.1808 |
| clearing after start falls (ns) | 10.89 | 0.41 | 12.16 |

At that revision vctrl came through 10 kOhm with 50 fF. The worst sample stays within half the
specification's 250 ps.
