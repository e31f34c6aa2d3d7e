# Comparison with the kit's cells

## tt_025C_1v80

### Metastability, tt_025C_1v80

| cell | kit cell | figure | AGLET | kit | ratio |
|---|---|---|---|---|---|
| DFFR_X1 | sky130_fd_sc_hd__dfrtp_1 | metastability tau, D rising (ps) | 64.11 | 75.64 | 0.8476 |
| DFFRH_X1 | sky130_fd_sc_hd__dfrtp_1 | metastability tau, D rising (ps) | 55.20 | 75.64 | 0.7298 |
| DFFRH_X1 | sky130_fd_sc_hd__dfrtp_1 | leakage, Q high (pA) | 120.0 | 5.000 | 24.00 |

## ss_100C_1v60

### Metastability, ss_100C_1v60

| cell | kit cell | figure | AGLET | kit | ratio |
|---|---|---|---|---|---|
| DFFRH_X1 | sky130_fd_sc_hd__dfrtp_1 | metastability tau, D rising (ps) | 9x.00 | 184.2 | 0.4995 |
