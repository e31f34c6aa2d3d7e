## tt_025C_1v80

| INV_X1 | sky130_fd_sc_hd__inv_1 | leakage «1» (pA) | 280.2 | 1.506 | 18x6.1 |
