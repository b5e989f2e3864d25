<!-- Written by python -m plumbdelay classes --doc (make doc) from the run of tt, ss, ff at commit a4ddac5 on 2026-12-21. -->

# Method error per cell class

Both forms of the method against the project's own ngspice runs at a three by three sample of each kit index (both ends and the middle of each axis), every arc and state, both input edges. The reference states 8 % for the inverter's delay, which is compared here and never used as a pass mark.

| Corner | Class | Form | Quantity | Points | Median abs (%) | Worst (%) | Worst at |
|---|---|---|---|---|---|---|---|
| tt | inverter | published | delay | 18 | 34.81 | +581.4 | sg13g2_inv_2 A to Y fall input, 2.5074 ns, 0.001 pF |
| tt | inverter | published | slew | 18 | 21.57 | -79.0 | sg13g2_inv_2 A to Y fall input, 2.5074 ns, 0.001 pF |
| tt | inverter | extended | delay | 18 | 0.66 | -2.1 | sg13g2_inv_2 A to Y rise input, 2.5074 ns, 0.001 pF |
| tt | inverter | extended | slew | 18 | 1.22 | +2.9 | sg13g2_inv_2 A to Y rise input, 2.5074 ns, 0.1296 pF |
| tt | NAND stack | published | delay | 54 | 22.51 | +193.9 | sg13g2_nand3_1 A to Y when B&C fall input, 2.5074 ns, 0.001 pF |
| tt | NAND stack | published | slew | 54 | 11.82 | -52.8 | sg13g2_nand3_1 A to Y when B&C fall input, 2.5074 ns, 0.001 pF |
| tt | NAND stack | extended | delay | 54 | 1.56 | +14.7 | sg13g2_nand3_1 C to Y when A&B fall input, 0.0186 ns, 0.001 pF |
| tt | NAND stack | extended | slew | 54 | 3.27 | +21.9 | sg13g2_nand3_1 C to Y when A&B rise input, 0.3294 ns, 0.001 pF |
| tt | NOR stack | published | delay | 36 | 24.27 | +242.2 | sg13g2_nor2_2 B to Y when !A rise input, 2.5074 ns, 0.001 pF |
| tt | NOR stack | published | slew | 36 | 12.87 | -66.9 | sg13g2_nor2_2 B to Y when !A fall input, 2.5074 ns, 0.001 pF |
| tt | NOR stack | extended | delay | 36 | 1.84 | +11.3 | sg13g2_nor2_2 A to Y when !B rise input, 0.0186 ns, 0.001 pF |
| tt | NOR stack | extended | slew | 36 | 4.1 | +17.1 | sg13g2_nor2_2 A to Y when !B rise input, 0.0186 ns, 0.001 pF |
| tt | AOI | published | delay | 90 | 20.2 | +182.4 | sg13g2_a21oi_1 B1 to Y when !A1&!A2 fall input, 2.5074 ns, 0.001 pF |
| tt | AOI | published | slew | 90 | 15.18 | -58.3 | sg13g2_a21oi_1 B1 to Y when A1&!A2 rise input, 2.5074 ns, 0.001 pF |
| tt | AOI | extended | delay | 90 | 1.76 | +17.0 | sg13g2_a21oi_1 B1 to Y when A1&!A2 rise input, 2.5074 ns, 0.001 pF |
| tt | AOI | extended | slew | 90 | 4.34 | +20.2 | sg13g2_a21oi_1 A2 to Y when A1&!B1 rise input, 0.3294 ns, 0.001 pF |
| tt | mux | published | delay | 108 | 36.05 | +76.7 | sg13g2_mux2_1 S to X when A0&!A1 fall input, 2.5074 ns, 0.001 pF |
| tt | mux | published | slew | 108 | 22.93 | -57.7 | sg13g2_mux2_1 A1 to X when !A0&S fall input, 2.5074 ns, 0.001 pF |
| tt | mux | extended | delay | 108 | 2.82 | +11.2 | sg13g2_mux2_1 A1 to X when !A0&S fall input, 0.0186 ns, 0.001 pF |
| tt | mux | extended | slew | 108 | 2.91 | -33.4 | sg13g2_mux2_1 A0 to X when A1&!S rise input, 2.5074 ns, 0.001 pF |
| tt | buffer | published | delay | 18 | 43.62 | +80.9 | sg13g2_buf_8 A to X fall input, 2.5074 ns, 0.001 pF |
| tt | buffer | published | slew | 18 | 25.67 | -71.2 | sg13g2_buf_8 A to X fall input, 2.5074 ns, 0.001 pF |
| tt | buffer | extended | delay | 18 | 4.4 | +11.3 | sg13g2_buf_8 A to X fall input, 0.0186 ns, 0.001 pF |
| tt | buffer | extended | slew | 18 | 4.17 | -46.0 | sg13g2_buf_8 A to X fall input, 2.5074 ns, 0.001 pF |
| ss | inverter | published | delay | 18 | 37.8 | +224.0 | sg13g2_inv_2 A to Y fall input, 2.5074 ns, 0.001 pF |
| ss | inverter | published | slew | 18 | 24.26 | -60.0 | sg13g2_inv_2 A to Y fall input, 2.5074 ns, 0.001 pF |
| ss | inverter | extended | delay | 18 | 0.23 | -1.3 | sg13g2_inv_2 A to Y rise input, 2.5074 ns, 0.001 pF |
| ss | inverter | extended | slew | 18 | 0.8 | +3.1 | sg13g2_inv_2 A to Y rise input, 2.5074 ns, 0.1296 pF |
| ss | NAND stack | published | delay | 54 | 22.81 | +79.0 | sg13g2_nand3_1 A to Y when B&C fall input, 2.5074 ns, 0.001 pF |
| ss | NAND stack | published | slew | 54 | 12.14 | +48.7 | sg13g2_nand3_1 C to Y when A&B fall input, 0.0186 ns, 0.001 pF |
| ss | NAND stack | extended | delay | 54 | 3.21 | -17.5 | sg13g2_nand3_1 C to Y when A&B rise input, 0.0186 ns, 0.3 pF |
| ss | NAND stack | extended | slew | 54 | 4.98 | +21.2 | sg13g2_nand3_1 C to Y when A&B fall input, 0.0186 ns, 0.001 pF |
| ss | NOR stack | published | delay | 36 | 23.51 | +118.8 | sg13g2_nor2_2 B to Y when !A rise input, 2.5074 ns, 0.001 pF |
| ss | NOR stack | published | slew | 36 | 15.32 | -50.4 | sg13g2_nor2_2 B to Y when !A rise input, 2.5074 ns, 0.001 pF |
| ss | NOR stack | extended | delay | 36 | 1.67 | +14.3 | sg13g2_nor2_2 A to Y when !B rise input, 0.0186 ns, 0.001 pF |
| ss | NOR stack | extended | slew | 36 | 2.26 | +19.9 | sg13g2_nor2_2 A to Y when !B rise input, 0.0186 ns, 0.001 pF |
| ss | AOI | published | delay | 90 | 21.62 | +87.3 | sg13g2_a21oi_1 B1 to Y when A1&!A2 rise input, 2.5074 ns, 0.001 pF |
| ss | AOI | published | slew | 90 | 16.07 | -46.8 | sg13g2_a21oi_1 B1 to Y when A1&!A2 rise input, 2.5074 ns, 0.001 pF |
| ss | AOI | extended | delay | 90 | 2.45 | +15.9 | sg13g2_a21oi_1 A2 to Y when A1&!B1 fall input, 0.0186 ns, 0.001 pF |
| ss | AOI | extended | slew | 90 | 5.41 | +22.7 | sg13g2_a21oi_1 B1 to Y when A1&!A2 rise input, 0.0186 ns, 0.001 pF |
| ss | mux | published | delay | 108 | 34.47 | +51.4 | sg13g2_mux2_1 A1 to X when !A0&S fall input, 0.0186 ns, 0.001 pF |
| ss | mux | published | slew | 108 | 22.54 | -51.6 | sg13g2_mux2_1 A0 to X when A1&!S rise input, 2.5074 ns, 0.001 pF |
| ss | mux | extended | delay | 108 | 2.95 | +11.0 | sg13g2_mux2_1 S to X when !A0&A1 fall input, 0.0186 ns, 0.001 pF |
| ss | mux | extended | slew | 108 | 2.94 | -31.1 | sg13g2_mux2_1 A0 to X when A1&!S rise input, 0.0186 ns, 0.001 pF |
| ss | buffer | published | delay | 18 | 40.47 | +66.7 | sg13g2_buf_8 A to X fall input, 0.0186 ns, 0.001 pF |
| ss | buffer | published | slew | 18 | 25.52 | -61.9 | sg13g2_buf_8 A to X fall input, 2.5074 ns, 0.001 pF |
| ss | buffer | extended | delay | 18 | 4.59 | +12.7 | sg13g2_buf_8 A to X rise input, 0.0186 ns, 0.001 pF |
| ss | buffer | extended | slew | 18 | 2.38 | -38.8 | sg13g2_buf_8 A to X fall input, 2.5074 ns, 0.001 pF |
| ff | inverter | published | delay | 18 | 36.48 | +2311.3 | sg13g2_inv_2 A to Y fall input, 2.5074 ns, 0.001 pF |
| ff | inverter | published | slew | 18 | 22.16 | -90.7 | sg13g2_inv_2 A to Y fall input, 2.5074 ns, 0.001 pF |
| ff | inverter | extended | delay | 18 | 0.84 | -2.4 | sg13g2_inv_2 A to Y rise input, 0.0186 ns, 0.6 pF |
| ff | inverter | extended | slew | 18 | 1.27 | -2.5 | sg13g2_inv_2 A to Y fall input, 0.0186 ns, 0.1296 pF |
| ff | NAND stack | published | delay | 54 | 22.75 | +1817.9 | sg13g2_nand3_1 A to Y when B&C fall input, 2.5074 ns, 0.001 pF |
| ff | NAND stack | published | slew | 54 | 11.69 | -74.0 | sg13g2_nand3_1 A to Y when B&C fall input, 2.5074 ns, 0.001 pF |
| ff | NAND stack | extended | delay | 54 | 1.67 | +35.7 | sg13g2_nand3_1 A to Y when B&C fall input, 2.5074 ns, 0.001 pF |
| ff | NAND stack | extended | slew | 54 | 4.01 | +17.8 | sg13g2_nand3_1 C to Y when A&B fall input, 0.0186 ns, 0.001 pF |
| ff | NOR stack | published | delay | 36 | 23.99 | +815.7 | sg13g2_nor2_2 B to Y when !A rise input, 2.5074 ns, 0.001 pF |
| ff | NOR stack | published | slew | 36 | 15.69 | -84.1 | sg13g2_nor2_2 B to Y when !A fall input, 2.5074 ns, 0.001 pF |
| ff | NOR stack | extended | delay | 36 | 1.61 | +9.0 | sg13g2_nor2_2 A to Y when !B rise input, 0.0186 ns, 0.001 pF |
| ff | NOR stack | extended | slew | 36 | 2.63 | -11.9 | sg13g2_nor2_2 A to Y when !B fall input, 0.0186 ns, 0.001 pF |
| ff | AOI | published | delay | 90 | 22.05 | +521.7 | sg13g2_a21oi_1 B1 to Y when !A1&!A2 fall input, 2.5074 ns, 0.001 pF |
| ff | AOI | published | slew | 90 | 13.27 | -79.7 | sg13g2_a21oi_1 B1 to Y when !A1&!A2 fall input, 2.5074 ns, 0.001 pF |
| ff | AOI | extended | delay | 90 | 1.66 | +16.2 | sg13g2_a21oi_1 B1 to Y when A1&!A2 rise input, 0.3294 ns, 0.001 pF |
| ff | AOI | extended | slew | 90 | 4.11 | +12.8 | sg13g2_a21oi_1 A1 to Y when A2&!B1 rise input, 0.0186 ns, 0.001 pF |
| ff | mux | published | delay | 108 | 38.29 | +209.4 | sg13g2_mux2_1 S to X when A0&!A1 fall input, 2.5074 ns, 0.001 pF |
| ff | mux | published | slew | 108 | 21.86 | -67.5 | sg13g2_mux2_1 A0 to X when !A1&!S fall input, 2.5074 ns, 0.001 pF |
| ff | mux | extended | delay | 108 | 2.96 | +10.8 | sg13g2_mux2_1 S to X when A0&!A1 fall input, 0.3294 ns, 0.001 pF |
| ff | mux | extended | slew | 108 | 4.44 | -32.1 | sg13g2_mux2_1 A1 to X when A0&S rise input, 2.5074 ns, 0.001 pF |
| ff | buffer | published | delay | 18 | 44.87 | +209.4 | sg13g2_buf_8 A to X fall input, 2.5074 ns, 0.001 pF |
| ff | buffer | published | slew | 18 | 24.35 | -80.9 | sg13g2_buf_8 A to X fall input, 2.5074 ns, 0.001 pF |
| ff | buffer | extended | delay | 18 | 3.38 | +10.6 | sg13g2_buf_8 A to X fall input, 2.5074 ns, 0.5184 pF |
| ff | buffer | extended | slew | 18 | 4.74 | -49.3 | sg13g2_buf_8 A to X fall input, 2.5074 ns, 0.001 pF |
