# Comparison with the kit's cells

## tt_025C_1v80

| cell | kit cell | figure | AGLET | kit | ratio |
|---|---|---|---|---|---|
| INV_X1 | sky130_fd_sc_hd__inv_1 | delay, Y rising (ps) | 52.00 | 64.00 | 0.8125 |
| INV_X1 | sky130_fd_sc_hd__inv_1 | leakage «1» (pA) | 280.2 | 1.506 | 186.1 |
| INV_X1 | sky130_fd_sc_hd__inv_1 | leakage «0» (pA) | 0.1156 | 0.1156 | 0.9997 |
| TIEHI | sky130_fd_sc_hd__conb_1, HI | supply current with no load (pA) | 5.55e-05 | 0 | |

## ss_100C_1v60

| cell | kit cell | figure | AGLET | kit | ratio |
|---|---|---|---|---|---|
| INV_X1 | sky130_fd_sc_hd__inv_1 | leakage «1» (pA) | 1764 | 2.369 | 744.6 |
