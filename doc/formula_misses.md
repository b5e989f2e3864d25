<!-- Written by python -m plumbdelay report --split (make doc) from the run of tt, ss, ff at commit 7143c5f on 2026-12-22. -->

# Formula cells left out

Each row is the worst point of a formula cell that the liberty stage left out. The miss against ngspice is split into shares of the SPICE value. The calibration's share is the calibrated form less the extended form with nominal parameters. The form's share is the extended form, stage by stage, less the chain integrated as coupled nodes with the same laws. The equivalent device's share is the reduction of fitted devices against a law fitted to each stack's own DC sweep. The law's share is that law against ngspice's DC current table of each stage state, and the capacitances' share is what the table integration leaves against ngspice.

| Corner | Cell | Arc | Table | Slew (ns) | Load (pF) | Error (%) | Calibration | Form | Equivalent device | Law | Capacitance |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | sg13g2_nand3_1 | C to Y when A&B | fall_transition | 0.3294 | 0.001 | +24.67 | +2.75 | +0.01 | +1.82 | +3.95 | +16.14 |
| tt | sg13g2_nor2_2 | A to Y when !B | rise_transition | 0.174 | 0.001 | +22.05 | +3.87 | +0.00 | +1.32 | +0.97 | +15.88 |
| tt | sg13g2_a21oi_1 | A1 to Y when A2&!B1 | rise_transition | 0.3294 | 0.001 | +21.05 | +2.81 | +0.00 | +1.67 | +0.59 | +15.98 |
| tt | sg13g2_mux2_1 | A1 to X when !A0&S | fall_transition | 2.5074 | 0.001 | -28.43 | +8.89 | -12.74 | -0.51 | -1.59 | -22.49 |
| tt | sg13g2_buf_8 | A to X | fall_transition | 2.5074 | 0.001 | -37.23 | +8.93 | -46.30 | +0.00 | +0.13 | +0.00 |
| ss | sg13g2_nand3_1 | C to Y when A&B | fall_transition | 0.6408 | 0.001 | +28.48 | +4.19 | +0.01 | +1.77 | +5.74 | +16.77 |
| ss | sg13g2_nor2_2 | A to Y when !B | rise_transition | 0.3294 | 0.001 | +21.08 | +2.67 | +0.00 | -0.31 | +0.73 | +17.98 |
| ss | sg13g2_a21oi_1 | A1 to Y when A2&!B1 | rise_transition | 0.6408 | 0.001 | +18.51 | +0.72 | +0.01 | -0.22 | +0.45 | +17.55 |
| ss | sg13g2_mux2_1 | S to X when A0&!A1 | rise_transition | 2.5074 | 0.001 | +25.54 | +18.04 | +3.54 | -0.33 | -0.96 | +5.26 |
| ss | sg13g2_buf_8 | A to X | fall_transition | 2.5074 | 0.001 | -29.90 | +9.43 | -39.90 | +0.00 | +0.56 | +0.01 |
| ff | sg13g2_nand3_1 | C to Y when A&B | fall_transition | 0.174 | 0.001 | +19.48 | +4.16 | +0.00 | +0.94 | +1.69 | +12.68 |
| ff | sg13g2_nor2_2 | A to Y when !B | rise_transition | 0.174 | 0.0038 | +10.83 | +2.96 | +0.00 | +1.39 | +0.92 | +5.55 |
| ff | sg13g2_a21oi_1 | A1 to Y when A2&!B1 | rise_transition | 0.174 | 0.001 | +18.48 | +3.94 | +0.00 | +1.56 | +1.23 | +11.75 |
| ff | sg13g2_mux2_1 | A0 to X when !A1&!S | fall_transition | 2.5074 | 0.001 | -25.77 | +8.94 | -17.19 | -1.13 | -2.22 | -14.17 |
| ff | sg13g2_buf_8 | A to X | fall_transition | 2.5074 | 0.001 | -42.85 | +6.97 | -49.36 | +0.00 | -0.50 | +0.04 |
