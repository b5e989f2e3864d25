<!-- Written by python -m plumbdelay report --split (make doc) from the run of tt, ss, ff at commit 951495b on 2026-12-21. -->

# Formula cells left out

Each row is the worst point of a formula cell that the liberty stage left out. The miss against ngspice is split into shares of the SPICE value. The calibration's share is the calibrated form less the extended form with nominal parameters. The form's share is the extended form, stage by stage, less the chain integrated as coupled nodes with the same laws. The equivalent device's share is the reduction of fitted devices against a law fitted to each stack's own DC sweep. The law's share is that law against ngspice's DC current table of each stage state, and the capacitances' share is what the table integration leaves against ngspice.

| Corner | Cell | Arc | Table | Slew (ns) | Load (pF) | Error (%) | Calibration | Form | Equivalent device | Law | Capacitance |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | sg13g2_inv_2 | A to Y | fall_transition | 0.174 | 0.0095875 | +3.05 | -0.27 | +0.00 | +0.00 | +3.33 | -0.00 |
| tt | sg13g2_nand3_1 | C to Y when A&B | fall_transition | 0.3294 | 0.001 | +24.67 | +2.76 | +0.01 | +1.82 | +3.95 | +16.14 |
| tt | sg13g2_nor2_2 | A to Y when !B | rise_transition | 0.174 | 0.001 | +13.98 | +3.30 | +0.00 | +1.24 | +0.91 | +8.53 |
| tt | sg13g2_a21oi_1 | A2 to Y when A1&!B1 | fall_transition | 0.174 | 0.001 | +15.43 | -7.28 | +0.00 | +1.37 | +1.33 | +20.00 |
| tt | sg13g2_mux2_1 | A0 to X when A1&!S | rise_transition | 2.5074 | 0.001 | -25.53 | +7.88 | -10.87 | -0.42 | -1.24 | -20.89 |
| tt | sg13g2_buf_8 | A to X | fall_transition | 2.5074 | 0.001 | -37.21 | +8.80 | -46.03 | +0.00 | +0.03 | +0.00 |
| ss | sg13g2_nand3_1 | C to Y when A&B | fall_transition | 0.6408 | 0.001 | +28.48 | +4.19 | +0.01 | +1.77 | +5.74 | +16.77 |
| ss | sg13g2_nor2_2 | A to Y when !B | rise_transition | 0.3294 | 0.001 | +12.93 | +2.67 | +0.00 | -0.29 | +0.69 | +9.85 |
| ss | sg13g2_a21oi_1 | A2 to Y when A1&!B1 | fall_transition | 0.3294 | 0.001 | +17.72 | -4.61 | +0.00 | -0.30 | +2.54 | +20.09 |
| ss | sg13g2_mux2_1 | S to X when A0&!A1 | rise_transition | 2.5074 | 0.001 | +23.81 | +17.84 | +3.90 | -0.40 | -2.22 | +4.68 |
| ss | sg13g2_buf_8 | A to X | fall_transition | 2.5074 | 0.001 | -30.00 | +8.74 | -39.22 | +0.00 | +0.47 | +0.01 |
| ff | sg13g2_nand3_1 | C to Y when A&B | fall_transition | 0.174 | 0.001 | +19.48 | +4.16 | +0.00 | +0.94 | +1.69 | +12.68 |
| ff | sg13g2_nor2_2 | A to Y when !B | rise_transition | 0.174 | 0.0038 | +7.51 | +2.55 | +0.00 | +1.35 | +0.89 | +2.71 |
| ff | sg13g2_a21oi_1 | A2 to Y when A1&!B1 | fall_transition | 0.174 | 0.001 | +11.37 | -5.97 | +0.00 | +1.84 | +3.90 | +11.59 |
| ff | sg13g2_mux2_1 | A1 to X when A0&S | rise_transition | 2.5074 | 0.001 | -25.84 | +6.30 | -15.76 | -0.96 | -0.79 | -14.62 |
| ff | sg13g2_buf_8 | A to X | fall_transition | 2.5074 | 0.001 | -42.37 | +6.95 | -49.42 | +0.00 | +0.07 | +0.04 |
