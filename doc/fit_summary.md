<!-- Written by python -m plumbdelay report --doc (make doc) from the fit of tt, ss, ff at commit 136c048 on 2026-12-21. -->

# Device fit summary

The worst residual per region is in percent of the device's full current, with the device that gave it. The pairs are the stage pairs of the library's cells, held to their ngspice transfer curves.

| Corner | Form | cutoff worst (%) | linear worst (%) | saturation worst (%) | reverse worst (%) |
|---|---|---|---|---|---|
| tt | hard | 1.03 (nmos_w740_l130_ng1) | 3.57 (nmos_w1480_l130_ng2) | 7.99 (nmos_w550_l130_ng1) | 8.64 (nmos_w740_l130_ng1) |
| tt | smooth | 0.12 (nmos_w550_l130_ng1) | 2.20 (nmos_w550_l130_ng1) | 3.35 (nmos_w2220_l130_ng3) | 11.05 (nmos_w5920_l130_ng8) |
| tt | smooth pair | 0.18 (nmos_w550_l130_ng1) | 3.07 (pmos_w1000_l130_ng1) | 3.89 (nmos_w2220_l130_ng3) | 10.13 (nmos_w740_l130_ng1) |
| ss | hard | 0.80 (pmos_w1120_l130_ng1) | 3.16 (pmos_w840_l130_ng1) | 7.32 (pmos_w1120_l130_ng1) | 11.68 (nmos_w1480_l130_ng2) |
| ss | smooth | 0.15 (nmos_w550_l130_ng1) | 3.28 (nmos_w550_l130_ng1) | 1.24 (pmos_w3360_l130_ng3) | 10.78 (nmos_w5920_l130_ng8) |
| ss | smooth pair | 0.30 (nmos_w550_l130_ng1) | 2.94 (nmos_w740_l130_ng1) | 3.10 (nmos_w5920_l130_ng8) | 9.01 (pmos_w1000_l130_ng1) |
| ff | hard | 1.25 (nmos_w1480_l130_ng2) | 3.84 (nmos_w2220_l130_ng3) | 7.84 (nmos_w550_l130_ng1) | 5.53 (pmos_w840_l130_ng1) |
| ff | smooth | 0.09 (nmos_w740_l130_ng1) | 2.27 (pmos_w1120_l130_ng1) | 4.33 (nmos_w550_l130_ng1) | 8.46 (nmos_w5920_l130_ng8) |
| ff | smooth pair | 0.09 (nmos_w740_l130_ng1) | 4.50 (pmos_w1000_l130_ng1) | 5.74 (nmos_w550_l130_ng1) | 11.15 (pmos_w1000_l130_ng1) |

| Corner | Pair | Form | V_M error (mV) | peak gain error (%) | worst curve error (mV) |
|---|---|---|---|---|---|
| tt | nmos_w1480_l130_ng2+pmos_w2240_l130_ng2 | hard | +2.235 | +86.47 | 22.075 |
| tt | nmos_w1480_l130_ng2+pmos_w2240_l130_ng2 | smooth | -0.345 | +10.03 | 2.434 |
| tt | nmos_w1480_l130_ng2+pmos_w2240_l130_ng2 | smooth pair | +0.050 | +0.09 | 0.270 |
| tt | nmos_w740_l130_ng1+pmos_w1120_l130_ng1 | hard | +2.235 | +86.47 | 22.075 |
| tt | nmos_w740_l130_ng1+pmos_w1120_l130_ng1 | smooth | -0.345 | +10.03 | 2.434 |
| tt | nmos_w740_l130_ng1+pmos_w1120_l130_ng1 | smooth pair | +0.050 | +0.09 | 0.270 |
| tt | nmos_w550_l130_ng1+pmos_w840_l130_ng1 | hard | +2.110 | +83.53 | 21.260 |
| tt | nmos_w550_l130_ng1+pmos_w840_l130_ng1 | smooth | -0.233 | +9.99 | 2.102 |
| tt | nmos_w550_l130_ng1+pmos_w840_l130_ng1 | smooth pair | +0.055 | -0.03 | 0.282 |
| tt | nmos_w740_l130_ng1+pmos_w1000_l130_ng1 | hard | +2.879 | +88.34 | 23.840 |
| tt | nmos_w740_l130_ng1+pmos_w1000_l130_ng1 | smooth | -0.314 | +10.17 | 2.513 |
| tt | nmos_w740_l130_ng1+pmos_w1000_l130_ng1 | smooth pair | +0.054 | +0.07 | 0.290 |
| tt | nmos_w5920_l130_ng8+pmos_w8960_l130_ng8 | hard | +2.235 | +86.47 | 22.075 |
| tt | nmos_w5920_l130_ng8+pmos_w8960_l130_ng8 | smooth | -0.345 | +10.03 | 2.434 |
| tt | nmos_w5920_l130_ng8+pmos_w8960_l130_ng8 | smooth pair | +0.050 | +0.09 | 0.270 |
| tt | nmos_w2220_l130_ng3+pmos_w3360_l130_ng3 | hard | +2.235 | +86.47 | 22.075 |
| tt | nmos_w2220_l130_ng3+pmos_w3360_l130_ng3 | smooth | -0.345 | +10.03 | 2.434 |
| tt | nmos_w2220_l130_ng3+pmos_w3360_l130_ng3 | smooth pair | +0.050 | +0.09 | 0.270 |
| ss | nmos_w1480_l130_ng2+pmos_w2240_l130_ng2 | hard | +1.631 | +112.45 | 22.441 |
| ss | nmos_w1480_l130_ng2+pmos_w2240_l130_ng2 | smooth | -0.113 | +11.98 | 5.015 |
| ss | nmos_w1480_l130_ng2+pmos_w2240_l130_ng2 | smooth pair | +0.060 | -0.31 | 0.300 |
| ss | nmos_w740_l130_ng1+pmos_w1120_l130_ng1 | hard | +1.631 | +112.45 | 22.441 |
| ss | nmos_w740_l130_ng1+pmos_w1120_l130_ng1 | smooth | -0.113 | +11.98 | 5.015 |
| ss | nmos_w740_l130_ng1+pmos_w1120_l130_ng1 | smooth pair | +0.061 | -0.31 | 0.301 |
| ss | nmos_w550_l130_ng1+pmos_w840_l130_ng1 | hard | +1.544 | +107.82 | 21.845 |
| ss | nmos_w550_l130_ng1+pmos_w840_l130_ng1 | smooth | -0.034 | +11.16 | 3.886 |
| ss | nmos_w550_l130_ng1+pmos_w840_l130_ng1 | smooth pair | +0.062 | -0.44 | 0.312 |
| ss | nmos_w740_l130_ng1+pmos_w1000_l130_ng1 | hard | +2.298 | +114.77 | 23.904 |
| ss | nmos_w740_l130_ng1+pmos_w1000_l130_ng1 | smooth | -0.014 | +12.21 | 5.082 |
| ss | nmos_w740_l130_ng1+pmos_w1000_l130_ng1 | smooth pair | +0.064 | -0.36 | 0.332 |
| ss | nmos_w5920_l130_ng8+pmos_w8960_l130_ng8 | hard | +1.631 | +112.45 | 22.441 |
| ss | nmos_w5920_l130_ng8+pmos_w8960_l130_ng8 | smooth | -0.113 | +11.98 | 5.015 |
| ss | nmos_w5920_l130_ng8+pmos_w8960_l130_ng8 | smooth pair | +0.060 | -0.32 | 0.298 |
| ss | nmos_w2220_l130_ng3+pmos_w3360_l130_ng3 | hard | +1.631 | +112.45 | 22.441 |
| ss | nmos_w2220_l130_ng3+pmos_w3360_l130_ng3 | smooth | -0.113 | +11.98 | 5.015 |
| ss | nmos_w2220_l130_ng3+pmos_w3360_l130_ng3 | smooth pair | +0.060 | -0.32 | 0.299 |
| ff | nmos_w1480_l130_ng2+pmos_w2240_l130_ng2 | hard | +1.168 | +42.82 | 14.805 |
| ff | nmos_w1480_l130_ng2+pmos_w2240_l130_ng2 | smooth | +0.086 | +6.57 | 3.997 |
| ff | nmos_w1480_l130_ng2+pmos_w2240_l130_ng2 | smooth pair | +0.044 | +0.89 | 0.350 |
| ff | nmos_w740_l130_ng1+pmos_w1120_l130_ng1 | hard | +1.168 | +42.82 | 14.805 |
| ff | nmos_w740_l130_ng1+pmos_w1120_l130_ng1 | smooth | +0.086 | +6.57 | 3.997 |
| ff | nmos_w740_l130_ng1+pmos_w1120_l130_ng1 | smooth pair | +0.044 | +0.89 | 0.349 |
| ff | nmos_w550_l130_ng1+pmos_w840_l130_ng1 | hard | +1.023 | +42.19 | 14.222 |
| ff | nmos_w550_l130_ng1+pmos_w840_l130_ng1 | smooth | +0.117 | +7.16 | 4.924 |
| ff | nmos_w550_l130_ng1+pmos_w840_l130_ng1 | smooth pair | +0.049 | +0.71 | 0.365 |
| ff | nmos_w740_l130_ng1+pmos_w1000_l130_ng1 | hard | +1.572 | +43.73 | 16.685 |
| ff | nmos_w740_l130_ng1+pmos_w1000_l130_ng1 | smooth | -0.062 | +6.45 | 4.374 |
| ff | nmos_w740_l130_ng1+pmos_w1000_l130_ng1 | smooth pair | +0.048 | +0.85 | 0.362 |
| ff | nmos_w5920_l130_ng8+pmos_w8960_l130_ng8 | hard | +1.168 | +42.82 | 14.805 |
| ff | nmos_w5920_l130_ng8+pmos_w8960_l130_ng8 | smooth | +0.086 | +6.57 | 3.997 |
| ff | nmos_w5920_l130_ng8+pmos_w8960_l130_ng8 | smooth pair | +0.044 | +0.89 | 0.350 |
| ff | nmos_w2220_l130_ng3+pmos_w3360_l130_ng3 | hard | +1.168 | +42.82 | 14.805 |
| ff | nmos_w2220_l130_ng3+pmos_w3360_l130_ng3 | smooth | +0.086 | +6.57 | 3.997 |
| ff | nmos_w2220_l130_ng3+pmos_w3360_l130_ng3 | smooth pair | +0.044 | +0.89 | 0.349 |
