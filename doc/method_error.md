<!-- Written by python -m plumbdelay classes --doc (make doc) from the run of tt, ss, ff at commit 7143c5f on 2026-12-22. -->

# Method error per cell class

Both forms of the method against the project's own ngspice runs at a three by three sample of each kit index (both ends and the middle of each axis), every arc and state, both input edges. The reference states 8 % for the inverter's delay, which is compared here and never used as a pass mark.

| Corner | Class | Form | Quantity | Points | Median abs (%) | Worst (%) | Worst at |
|---|---|---|---|---|---|---|---|
| tt | inverter | published | delay | 18 | 34.86 | +581.4 | sg13g2_inv_2 A to Y fall input, 2.5074 ns, 0.001 pF |
| tt | inverter | published | slew | 18 | 21.57 | -79.0 | sg13g2_inv_2 A to Y fall input, 2.5074 ns, 0.001 pF |
| tt | inverter | extended | delay | 18 | 0.2 | +1.0 | sg13g2_inv_2 A to Y rise input, 0.0186 ns, 0.001 pF |
| tt | inverter | extended | slew | 18 | 0.49 | +0.9 | sg13g2_inv_2 A to Y rise input, 2.5074 ns, 0.6 pF |
| tt | NAND stack | published | delay | 54 | 22.52 | +193.9 | sg13g2_nand3_1 A to Y when B&C fall input, 2.5074 ns, 0.001 pF |
| tt | NAND stack | published | slew | 54 | 11.81 | -52.8 | sg13g2_nand3_1 A to Y when B&C fall input, 2.5074 ns, 0.001 pF |
| tt | NAND stack | extended | delay | 54 | 1.55 | +14.7 | sg13g2_nand3_1 C to Y when A&B fall input, 0.0186 ns, 0.001 pF |
| tt | NAND stack | extended | slew | 54 | 3.26 | +21.9 | sg13g2_nand3_1 C to Y when A&B rise input, 0.3294 ns, 0.001 pF |
| tt | NOR stack | published | delay | 36 | 24.3 | +242.2 | sg13g2_nor2_2 B to Y when !A rise input, 2.5074 ns, 0.001 pF |
| tt | NOR stack | published | slew | 36 | 12.86 | -66.9 | sg13g2_nor2_2 B to Y when !A fall input, 2.5074 ns, 0.001 pF |
| tt | NOR stack | extended | delay | 36 | 1.79 | +11.3 | sg13g2_nor2_2 A to Y when !B rise input, 0.0186 ns, 0.001 pF |
| tt | NOR stack | extended | slew | 36 | 4.1 | +17.1 | sg13g2_nor2_2 A to Y when !B rise input, 0.0186 ns, 0.001 pF |
| tt | AOI | published | delay | 90 | 20.08 | +182.4 | sg13g2_a21oi_1 B1 to Y when !A1&!A2 fall input, 2.5074 ns, 0.001 pF |
| tt | AOI | published | slew | 90 | 14.86 | -58.3 | sg13g2_a21oi_1 B1 to Y when A1&!A2 rise input, 2.5074 ns, 0.001 pF |
| tt | AOI | extended | delay | 90 | 1.82 | +17.0 | sg13g2_a21oi_1 B1 to Y when A1&!A2 rise input, 2.5074 ns, 0.001 pF |
| tt | AOI | extended | slew | 90 | 4.34 | +20.2 | sg13g2_a21oi_1 A2 to Y when A1&!B1 rise input, 0.3294 ns, 0.001 pF |
| tt | mux | published | delay | 108 | 35.11 | +73.9 | sg13g2_mux2_1 S to X when A0&!A1 fall input, 2.5074 ns, 0.001 pF |
| tt | mux | published | slew | 108 | 22.79 | -61.2 | sg13g2_mux2_1 A1 to X when !A0&S fall input, 2.5074 ns, 0.001 pF |
| tt | mux | extended | delay | 108 | 2.76 | +9.7 | sg13g2_mux2_1 A1 to X when !A0&S fall input, 0.0186 ns, 0.001 pF |
| tt | mux | extended | slew | 108 | 1.75 | -37.3 | sg13g2_mux2_1 A1 to X when !A0&S fall input, 2.5074 ns, 0.001 pF |
| tt | buffer | published | delay | 18 | 43.66 | +81.0 | sg13g2_buf_8 A to X fall input, 2.5074 ns, 0.001 pF |
| tt | buffer | published | slew | 18 | 25.67 | -71.2 | sg13g2_buf_8 A to X fall input, 2.5074 ns, 0.001 pF |
| tt | buffer | extended | delay | 18 | 5.03 | +12.3 | sg13g2_buf_8 A to X rise input, 0.0186 ns, 0.001 pF |
| tt | buffer | extended | slew | 18 | 2.45 | -46.2 | sg13g2_buf_8 A to X fall input, 2.5074 ns, 0.001 pF |
| ss | inverter | published | delay | 18 | 37.83 | +224.0 | sg13g2_inv_2 A to Y fall input, 2.5074 ns, 0.001 pF |
| ss | inverter | published | slew | 18 | 24.26 | -60.0 | sg13g2_inv_2 A to Y fall input, 2.5074 ns, 0.001 pF |
| ss | inverter | extended | delay | 18 | 0.2 | +1.2 | sg13g2_inv_2 A to Y fall input, 2.5074 ns, 0.001 pF |
| ss | inverter | extended | slew | 18 | 0.49 | +1.3 | sg13g2_inv_2 A to Y rise input, 2.5074 ns, 0.1296 pF |
| ss | NAND stack | published | delay | 54 | 22.8 | +79.0 | sg13g2_nand3_1 A to Y when B&C fall input, 2.5074 ns, 0.001 pF |
| ss | NAND stack | published | slew | 54 | 12.13 | +48.7 | sg13g2_nand3_1 C to Y when A&B fall input, 0.0186 ns, 0.001 pF |
| ss | NAND stack | extended | delay | 54 | 3.21 | -17.5 | sg13g2_nand3_1 C to Y when A&B rise input, 0.0186 ns, 0.3 pF |
| ss | NAND stack | extended | slew | 54 | 4.98 | +21.2 | sg13g2_nand3_1 C to Y when A&B fall input, 0.0186 ns, 0.001 pF |
| ss | NOR stack | published | delay | 36 | 23.09 | +118.8 | sg13g2_nor2_2 B to Y when !A rise input, 2.5074 ns, 0.001 pF |
| ss | NOR stack | published | slew | 36 | 15.32 | -50.4 | sg13g2_nor2_2 B to Y when !A rise input, 2.5074 ns, 0.001 pF |
| ss | NOR stack | extended | delay | 36 | 1.83 | +14.3 | sg13g2_nor2_2 A to Y when !B rise input, 0.0186 ns, 0.001 pF |
| ss | NOR stack | extended | slew | 36 | 2.27 | +19.9 | sg13g2_nor2_2 A to Y when !B rise input, 0.0186 ns, 0.001 pF |
| ss | AOI | published | delay | 90 | 21.49 | +87.3 | sg13g2_a21oi_1 B1 to Y when A1&!A2 rise input, 2.5074 ns, 0.001 pF |
| ss | AOI | published | slew | 90 | 16.07 | -46.8 | sg13g2_a21oi_1 B1 to Y when A1&!A2 rise input, 2.5074 ns, 0.001 pF |
| ss | AOI | extended | delay | 90 | 2.47 | +15.6 | sg13g2_a21oi_1 B1 to Y when A1&!A2 rise input, 2.5074 ns, 0.001 pF |
| ss | AOI | extended | slew | 90 | 5.41 | +22.7 | sg13g2_a21oi_1 B1 to Y when A1&!A2 rise input, 0.0186 ns, 0.001 pF |
| ss | mux | published | delay | 108 | 34.3 | +49.3 | sg13g2_mux2_1 A1 to X when !A0&S fall input, 0.0186 ns, 0.001 pF |
| ss | mux | published | slew | 108 | 22.48 | -52.3 | sg13g2_mux2_1 A1 to X when !A0&S fall input, 2.5074 ns, 0.001 pF |
| ss | mux | extended | delay | 108 | 2.73 | +10.1 | sg13g2_mux2_1 S to X when A0&!A1 fall input, 2.5074 ns, 0.001 pF |
| ss | mux | extended | slew | 108 | 2.49 | -30.6 | sg13g2_mux2_1 A0 to X when A1&!S rise input, 0.0186 ns, 0.001 pF |
| ss | buffer | published | delay | 18 | 40.47 | +66.7 | sg13g2_buf_8 A to X fall input, 0.0186 ns, 0.001 pF |
| ss | buffer | published | slew | 18 | 25.52 | -61.9 | sg13g2_buf_8 A to X fall input, 2.5074 ns, 0.001 pF |
| ss | buffer | extended | delay | 18 | 4.71 | +13.2 | sg13g2_buf_8 A to X rise input, 0.0186 ns, 0.001 pF |
| ss | buffer | extended | slew | 18 | 1.54 | -39.3 | sg13g2_buf_8 A to X fall input, 2.5074 ns, 0.001 pF |
| ff | inverter | published | delay | 18 | 36.55 | +2311.3 | sg13g2_inv_2 A to Y fall input, 2.5074 ns, 0.001 pF |
| ff | inverter | published | slew | 18 | 22.15 | -90.7 | sg13g2_inv_2 A to Y fall input, 2.5074 ns, 0.001 pF |
| ff | inverter | extended | delay | 18 | 0.46 | -1.5 | sg13g2_inv_2 A to Y fall input, 2.5074 ns, 0.001 pF |
| ff | inverter | extended | slew | 18 | 0.53 | +1.3 | sg13g2_inv_2 A to Y rise input, 2.5074 ns, 0.6 pF |
| ff | NAND stack | published | delay | 54 | 22.75 | +1816.5 | sg13g2_nand3_1 A to Y when B&C fall input, 2.5074 ns, 0.001 pF |
| ff | NAND stack | published | slew | 54 | 11.68 | -74.1 | sg13g2_nand3_1 A to Y when B&C fall input, 2.5074 ns, 0.001 pF |
| ff | NAND stack | extended | delay | 54 | 1.66 | +35.7 | sg13g2_nand3_1 A to Y when B&C fall input, 2.5074 ns, 0.001 pF |
| ff | NAND stack | extended | slew | 54 | 4.01 | +17.8 | sg13g2_nand3_1 C to Y when A&B fall input, 0.0186 ns, 0.001 pF |
| ff | NOR stack | published | delay | 36 | 24.04 | +815.8 | sg13g2_nor2_2 B to Y when !A rise input, 2.5074 ns, 0.001 pF |
| ff | NOR stack | published | slew | 36 | 15.67 | -84.1 | sg13g2_nor2_2 B to Y when !A fall input, 2.5074 ns, 0.001 pF |
| ff | NOR stack | extended | delay | 36 | 1.55 | -11.5 | sg13g2_nor2_2 A to Y when !B fall input, 0.0186 ns, 0.001 pF |
| ff | NOR stack | extended | slew | 36 | 2.59 | -11.7 | sg13g2_nor2_2 A to Y when !B fall input, 0.0186 ns, 0.001 pF |
| ff | AOI | published | delay | 90 | 22.05 | +521.8 | sg13g2_a21oi_1 B1 to Y when !A1&!A2 fall input, 2.5074 ns, 0.001 pF |
| ff | AOI | published | slew | 90 | 13.26 | -79.7 | sg13g2_a21oi_1 B1 to Y when !A1&!A2 fall input, 2.5074 ns, 0.001 pF |
| ff | AOI | extended | delay | 90 | 1.8 | +16.2 | sg13g2_a21oi_1 B1 to Y when A1&!A2 rise input, 0.3294 ns, 0.001 pF |
| ff | AOI | extended | slew | 90 | 4.13 | +13.2 | sg13g2_a21oi_1 A2 to Y when A1&!B1 fall input, 0.3294 ns, 0.001 pF |
| ff | mux | published | delay | 108 | 37.22 | +204.5 | sg13g2_mux2_1 S to X when A0&!A1 fall input, 2.5074 ns, 0.001 pF |
| ff | mux | published | slew | 108 | 21.67 | -68.9 | sg13g2_mux2_1 A0 to X when !A1&!S fall input, 2.5074 ns, 0.001 pF |
| ff | mux | extended | delay | 108 | 2.39 | +9.2 | sg13g2_mux2_1 S to X when A0&!A1 fall input, 0.3294 ns, 0.001 pF |
| ff | mux | extended | slew | 108 | 2.31 | -34.7 | sg13g2_mux2_1 A0 to X when !A1&!S fall input, 2.5074 ns, 0.001 pF |
| ff | buffer | published | delay | 18 | 44.91 | +209.4 | sg13g2_buf_8 A to X fall input, 2.5074 ns, 0.001 pF |
| ff | buffer | published | slew | 18 | 24.34 | -80.9 | sg13g2_buf_8 A to X fall input, 2.5074 ns, 0.001 pF |
| ff | buffer | extended | delay | 18 | 3.88 | +10.8 | sg13g2_buf_8 A to X rise input, 0.0186 ns, 0.001 pF |
| ff | buffer | extended | slew | 18 | 2.91 | -49.8 | sg13g2_buf_8 A to X fall input, 2.5074 ns, 0.001 pF |
