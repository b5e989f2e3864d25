<!-- Written by python -m plumbdelay report --doc (make doc) from the fit of tt, ss, ff at commit 7143c5f on 2026-12-22. -->

# Device fit summary

The worst residual per region is in percent of the device's full current, with the device that gave it. The pairs are the stage pairs of the library's cells, held to their ngspice transfer curves. The switching current columns give each form's net current against the DC current plane of the pair's plain stages, time-weighted along the trajectories of the cells' committed grids (every trajectory weighing the same) and relative to the plane's current, floored at 2 % of its full current; the smooth pair is fitted towards it, the other forms are not.

| Corner | Form | cutoff worst (%) | linear worst (%) | saturation worst (%) | reverse worst (%) |
|---|---|---|---|---|---|
| tt | hard | 1.03 (nmos_w740_l130_ng1) | 3.57 (nmos_w1480_l130_ng2) | 7.99 (nmos_w550_l130_ng1) | 8.64 (nmos_w740_l130_ng1) |
| tt | smooth | 0.12 (nmos_w550_l130_ng1) | 2.20 (nmos_w550_l130_ng1) | 3.35 (nmos_w2220_l130_ng3) | 11.05 (nmos_w5920_l130_ng8) |
| tt | smooth pair | 0.30 (nmos_w2220_l130_ng3) | 3.13 (pmos_w1000_l130_ng1) | 3.91 (nmos_w740_l130_ng1) | 10.05 (pmos_w1000_l130_ng1) |
| ss | hard | 0.80 (pmos_w1120_l130_ng1) | 3.16 (pmos_w840_l130_ng1) | 7.32 (pmos_w1120_l130_ng1) | 11.68 (nmos_w1480_l130_ng2) |
| ss | smooth | 0.15 (nmos_w550_l130_ng1) | 3.28 (nmos_w550_l130_ng1) | 1.24 (pmos_w3360_l130_ng3) | 10.78 (nmos_w5920_l130_ng8) |
| ss | smooth pair | 0.28 (nmos_w740_l130_ng1) | 3.20 (nmos_w740_l130_ng1) | 2.71 (nmos_w740_l130_ng1) | 9.22 (pmos_w1000_l130_ng1) |
| ff | hard | 1.25 (nmos_w1480_l130_ng2) | 3.84 (nmos_w2220_l130_ng3) | 7.84 (nmos_w550_l130_ng1) | 5.53 (pmos_w840_l130_ng1) |
| ff | smooth | 0.09 (nmos_w740_l130_ng1) | 2.27 (pmos_w1120_l130_ng1) | 4.33 (nmos_w550_l130_ng1) | 8.46 (nmos_w5920_l130_ng8) |
| ff | smooth pair | 0.30 (nmos_w5920_l130_ng8) | 4.82 (pmos_w1000_l130_ng1) | 3.91 (nmos_w740_l130_ng1) | 11.85 (pmos_w1000_l130_ng1) |

| Corner | Pair | Form | V_M error (mV) | peak gain error (%) | worst curve error (mV) | switching current RMS (%) | switching current worst (%) |
|---|---|---|---|---|---|---|---|
| tt | nmos_w1480_l130_ng2+pmos_w2240_l130_ng2 | hard | +2.235 | +86.47 | 22.075 | 16.92 | 72.68 |
| tt | nmos_w1480_l130_ng2+pmos_w2240_l130_ng2 | smooth | -0.345 | +10.03 | 2.434 | 2.68 | 12.54 |
| tt | nmos_w1480_l130_ng2+pmos_w2240_l130_ng2 | smooth pair | +0.027 | +0.34 | 0.419 | 0.97 | 6.22 |
| tt | nmos_w740_l130_ng1+pmos_w1120_l130_ng1 | hard | +2.235 | +86.47 | 22.075 | 15.83 | 72.04 |
| tt | nmos_w740_l130_ng1+pmos_w1120_l130_ng1 | smooth | -0.345 | +10.03 | 2.434 | 2.65 | 9.37 |
| tt | nmos_w740_l130_ng1+pmos_w1120_l130_ng1 | smooth pair | +0.025 | +0.26 | 0.438 | 0.94 | 5.03 |
| tt | nmos_w550_l130_ng1+pmos_w840_l130_ng1 | hard | +2.110 | +83.53 | 21.260 | 22.17 | 64.20 |
| tt | nmos_w550_l130_ng1+pmos_w840_l130_ng1 | smooth | -0.233 | +9.99 | 2.102 | 2.66 | 6.93 |
| tt | nmos_w550_l130_ng1+pmos_w840_l130_ng1 | smooth pair | +0.035 | +0.72 | 0.359 | 0.93 | 3.12 |
| tt | nmos_w740_l130_ng1+pmos_w1000_l130_ng1 | hard | +2.879 | +88.34 | 23.840 | none | none |
| tt | nmos_w740_l130_ng1+pmos_w1000_l130_ng1 | smooth | -0.314 | +10.17 | 2.513 | none | none |
| tt | nmos_w740_l130_ng1+pmos_w1000_l130_ng1 | smooth pair | +0.019 | +0.04 | 0.308 | none | none |
| tt | nmos_w5920_l130_ng8+pmos_w8960_l130_ng8 | hard | +2.235 | +86.47 | 22.075 | 15.68 | 73.47 |
| tt | nmos_w5920_l130_ng8+pmos_w8960_l130_ng8 | smooth | -0.345 | +10.03 | 2.434 | 2.67 | 12.74 |
| tt | nmos_w5920_l130_ng8+pmos_w8960_l130_ng8 | smooth pair | +0.026 | +0.25 | 0.430 | 0.94 | 6.35 |
| tt | nmos_w2220_l130_ng3+pmos_w3360_l130_ng3 | hard | +2.235 | +86.47 | 22.075 | 18.35 | 61.69 |
| tt | nmos_w2220_l130_ng3+pmos_w3360_l130_ng3 | smooth | -0.345 | +10.03 | 2.434 | 2.69 | 7.73 |
| tt | nmos_w2220_l130_ng3+pmos_w3360_l130_ng3 | smooth pair | +0.025 | +0.45 | 0.505 | 0.99 | 4.64 |
| ss | nmos_w1480_l130_ng2+pmos_w2240_l130_ng2 | hard | +1.631 | +112.45 | 22.441 | 11.37 | 58.93 |
| ss | nmos_w1480_l130_ng2+pmos_w2240_l130_ng2 | smooth | -0.113 | +11.98 | 5.015 | 2.51 | 10.61 |
| ss | nmos_w1480_l130_ng2+pmos_w2240_l130_ng2 | smooth pair | +0.036 | -0.14 | 0.487 | 0.97 | 5.69 |
| ss | nmos_w740_l130_ng1+pmos_w1120_l130_ng1 | hard | +1.631 | +112.45 | 22.441 | 10.07 | 57.27 |
| ss | nmos_w740_l130_ng1+pmos_w1120_l130_ng1 | smooth | -0.113 | +11.98 | 5.015 | 2.39 | 10.61 |
| ss | nmos_w740_l130_ng1+pmos_w1120_l130_ng1 | smooth pair | +0.034 | -0.24 | 0.522 | 0.95 | 6.24 |
| ss | nmos_w550_l130_ng1+pmos_w840_l130_ng1 | hard | +1.544 | +107.82 | 21.845 | 14.05 | 49.82 |
| ss | nmos_w550_l130_ng1+pmos_w840_l130_ng1 | smooth | -0.034 | +11.16 | 3.886 | 2.50 | 7.83 |
| ss | nmos_w550_l130_ng1+pmos_w840_l130_ng1 | smooth pair | +0.038 | -0.08 | 0.544 | 0.99 | 4.43 |
| ss | nmos_w740_l130_ng1+pmos_w1000_l130_ng1 | hard | +2.298 | +114.77 | 23.904 | none | none |
| ss | nmos_w740_l130_ng1+pmos_w1000_l130_ng1 | smooth | -0.014 | +12.21 | 5.082 | none | none |
| ss | nmos_w740_l130_ng1+pmos_w1000_l130_ng1 | smooth pair | +0.022 | -0.17 | 0.373 | none | none |
| ss | nmos_w5920_l130_ng8+pmos_w8960_l130_ng8 | hard | +1.631 | +112.45 | 22.441 | 11.75 | 60.73 |
| ss | nmos_w5920_l130_ng8+pmos_w8960_l130_ng8 | smooth | -0.113 | +11.98 | 5.015 | 2.58 | 11.32 |
| ss | nmos_w5920_l130_ng8+pmos_w8960_l130_ng8 | smooth pair | +0.036 | -0.08 | 0.480 | 1.00 | 5.59 |
| ss | nmos_w2220_l130_ng3+pmos_w3360_l130_ng3 | hard | +1.631 | +112.45 | 22.441 | 13.52 | 49.99 |
| ss | nmos_w2220_l130_ng3+pmos_w3360_l130_ng3 | smooth | -0.113 | +11.98 | 5.015 | 2.83 | 10.03 |
| ss | nmos_w2220_l130_ng3+pmos_w3360_l130_ng3 | smooth pair | +0.030 | +0.06 | 0.759 | 1.04 | 4.52 |
| ff | nmos_w1480_l130_ng2+pmos_w2240_l130_ng2 | hard | +1.168 | +42.82 | 14.805 | 18.26 | 72.48 |
| ff | nmos_w1480_l130_ng2+pmos_w2240_l130_ng2 | smooth | +0.086 | +6.57 | 3.997 | 3.93 | 12.67 |
| ff | nmos_w1480_l130_ng2+pmos_w2240_l130_ng2 | smooth pair | +0.029 | +1.64 | 0.369 | 1.18 | 4.06 |
| ff | nmos_w740_l130_ng1+pmos_w1120_l130_ng1 | hard | +1.168 | +42.82 | 14.805 | 16.02 | 65.37 |
| ff | nmos_w740_l130_ng1+pmos_w1120_l130_ng1 | smooth | +0.086 | +6.57 | 3.997 | 3.69 | 12.67 |
| ff | nmos_w740_l130_ng1+pmos_w1120_l130_ng1 | smooth pair | +0.026 | +1.38 | 0.436 | 1.13 | 4.49 |
| ff | nmos_w550_l130_ng1+pmos_w840_l130_ng1 | hard | +1.023 | +42.19 | 14.222 | 22.11 | 60.65 |
| ff | nmos_w550_l130_ng1+pmos_w840_l130_ng1 | smooth | +0.117 | +7.16 | 4.924 | 4.88 | 15.42 |
| ff | nmos_w550_l130_ng1+pmos_w840_l130_ng1 | smooth pair | +0.038 | +2.25 | 0.433 | 1.25 | 3.60 |
| ff | nmos_w740_l130_ng1+pmos_w1000_l130_ng1 | hard | +1.572 | +43.73 | 16.685 | none | none |
| ff | nmos_w740_l130_ng1+pmos_w1000_l130_ng1 | smooth | -0.062 | +6.45 | 4.374 | none | none |
| ff | nmos_w740_l130_ng1+pmos_w1000_l130_ng1 | smooth pair | +0.016 | +0.47 | 0.400 | none | none |
| ff | nmos_w5920_l130_ng8+pmos_w8960_l130_ng8 | hard | +1.168 | +42.82 | 14.805 | 15.02 | 67.01 |
| ff | nmos_w5920_l130_ng8+pmos_w8960_l130_ng8 | smooth | +0.086 | +6.57 | 3.997 | 3.55 | 12.91 |
| ff | nmos_w5920_l130_ng8+pmos_w8960_l130_ng8 | smooth pair | +0.025 | +1.15 | 0.459 | 1.09 | 4.66 |
| ff | nmos_w2220_l130_ng3+pmos_w3360_l130_ng3 | hard | +1.168 | +42.82 | 14.805 | 18.93 | 61.64 |
| ff | nmos_w2220_l130_ng3+pmos_w3360_l130_ng3 | smooth | +0.086 | +6.57 | 3.997 | 4.03 | 12.67 |
| ff | nmos_w2220_l130_ng3+pmos_w3360_l130_ng3 | smooth pair | +0.028 | +1.82 | 0.341 | 1.19 | 3.91 |
