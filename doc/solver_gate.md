<!-- Written by python -m plumbdelay solve --doc (make doc) from the run of tt, ss, ff with the chain check at commit a4ddac5 on 2026-12-21. -->

# Solver gate

The node equation of sg13g2_inv_2's stage, integrated with the fitted smooth laws and the stage's
capacitance planes, against the kit netlist in ngspice at nine points of the kit template that no
fit has seen, both input edges. The bound is 5 % or 2 ps. Each row gives the worst point of its corner,
edge and quantity, then the largest part of the miss found at any point of that row: the
integrators (the solver against the transient playback, where ngspice integrates the same laws
and planes, bound 0.25 % or 0.1 ps), the fit (the playback against the transistors) and the law (the
solver with the fitted laws against the solver with ngspice's own DC current planes).

| Corner | Input edge | Quantity | Worst error | At | Allowed | Solver against playback (ps) | Playback against ngspice (%) | Law against DC table (%) |
|---|---|---|---|---|---|---|---|---|
| tt | rise | delay | -2.10 % (-2.35 ps) | 2.5074 ns, 0.001 pF | 5.58 ps | +0.010 | -2.10 | -2.07 |
| tt | rise | slew | +2.67 % (+6.12 ps) | 0.6408 ns, 0.078 pF | 11.45 ps | -0.026 | +2.67 | +2.67 |
| tt | fall | delay | -2.06 % (-1.43 ps) | 2.5074 ns, 0.001 pF | 3.48 ps | +0.006 | -2.06 | -2.08 |
| tt | fall | slew | -1.29 % (-15.49 ps) | 0.0186 ns, 0.6 pF | 60.20 ps | -0.036 | -1.29 | -1.28 |
| ss | rise | delay | -1.25 % (-2.07 ps) | 2.5074 ns, 0.001 pF | 8.25 ps | +0.008 | -1.25 | -1.23 |
| ss | rise | slew | +3.27 % (+1.21 ps) | 0.174 ns, 0.001 pF | 2.00 ps | -0.030 | +3.35 | +3.31 |
| ss | fall | delay | +0.41 % (+5.39 ps) | 0.0186 ns, 0.6 pF | 65.76 ps | +0.120 | +0.40 | +0.46 |
| ss | fall | slew | -1.35 % (-25.14 ps) | 0.0186 ns, 0.6 pF | 93.04 ps | -0.038 | -1.51 | -1.40 |
| ff | rise | delay | -2.37 % (-10.70 ps) | 0.0186 ns, 0.6 pF | 22.59 ps | +0.007 | -2.37 | -2.37 |
| ff | rise | slew | +2.25 % (+4.46 ps) | 0.6408 ns, 0.078 pF | 9.93 ps | -0.039 | +2.25 | +2.24 |
| ff | fall | delay | -1.71 % (-0.48 ps) | 2.5074 ns, 0.001 pF | 2.00 ps | +0.005 | -1.71 | -1.74 |
| ff | fall | slew | -2.48 % (-19.16 ps) | 0.0186 ns, 0.6 pF | 38.59 ps | -0.040 | -2.48 | -2.48 |

## Chain check

Each cell's stages in signal order as coupled nodes, with the fitted laws and with ngspice's DC current planes, against the kit netlist. Reported, not gated.

| Cell | Corner | Point | Input edge | Quantity | ngspice (ns) | Laws (%) | DC tables (%) |
|---|---|---|---|---|---|---|---|
| sg13g2_buf_8 | tt | 0.0186 ns, 0.001 pF | rise | delay | 0.04436 | -0.21 | +0.052 |
| sg13g2_buf_8 | tt | 0.0186 ns, 0.001 pF | rise | slew | 0.01137 | +1.11 | -0.134 |
| sg13g2_buf_8 | tt | 0.0186 ns, 0.001 pF | fall | delay | 0.05172 | +0.14 | +0.066 |
| sg13g2_buf_8 | tt | 0.0186 ns, 0.001 pF | fall | slew | 0.01275 | +0.80 | +0.032 |
| sg13g2_buf_8 | tt | 0.6408 ns, 0.001 pF | rise | delay | 0.18409 | -0.64 | +0.009 |
| sg13g2_buf_8 | tt | 0.6408 ns, 0.001 pF | rise | slew | 0.03578 | +2.42 | -0.081 |
| sg13g2_buf_8 | tt | 0.6408 ns, 0.001 pF | fall | delay | 0.18730 | -0.30 | +0.010 |
| sg13g2_buf_8 | tt | 0.6408 ns, 0.001 pF | fall | slew | 0.03657 | +2.96 | +0.050 |
| sg13g2_buf_8 | tt | 2.5074 ns, 0.001 pF | rise | delay | 0.33209 | -1.49 | -0.012 |
| sg13g2_buf_8 | tt | 2.5074 ns, 0.001 pF | rise | slew | 0.07886 | +0.25 | +0.062 |
| sg13g2_buf_8 | tt | 2.5074 ns, 0.001 pF | fall | delay | 0.30984 | -1.27 | -0.009 |
| sg13g2_buf_8 | tt | 2.5074 ns, 0.001 pF | fall | slew | 0.07954 | +0.03 | +0.007 |
| sg13g2_buf_8 | tt | 0.0186 ns, 2.4 pF | rise | delay | 0.87646 | +0.24 | +0.002 |
| sg13g2_buf_8 | tt | 0.0186 ns, 2.4 pF | rise | slew | 1.20651 | -1.26 | -0.002 |
| sg13g2_buf_8 | tt | 0.0186 ns, 2.4 pF | fall | delay | 0.72048 | -1.51 | +0.026 |
| sg13g2_buf_8 | tt | 0.0186 ns, 2.4 pF | fall | slew | 0.89928 | -1.13 | -0.001 |
| sg13g2_buf_8 | tt | 0.6408 ns, 2.4 pF | rise | delay | 1.03053 | +0.27 | +0.001 |
| sg13g2_buf_8 | tt | 0.6408 ns, 2.4 pF | rise | slew | 1.20658 | -1.26 | -0.002 |
| sg13g2_buf_8 | tt | 0.6408 ns, 2.4 pF | fall | delay | 0.87241 | -1.02 | +0.006 |
| sg13g2_buf_8 | tt | 0.6408 ns, 2.4 pF | fall | slew | 0.89974 | -1.12 | -0.001 |
| sg13g2_buf_8 | tt | 2.5074 ns, 2.4 pF | rise | delay | 1.21972 | +0.08 | -0.001 |
| sg13g2_buf_8 | tt | 2.5074 ns, 2.4 pF | rise | slew | 1.21042 | -1.17 | -0.001 |
| sg13g2_buf_8 | tt | 2.5074 ns, 2.4 pF | fall | delay | 1.03820 | -0.84 | +0.006 |
| sg13g2_buf_8 | tt | 2.5074 ns, 2.4 pF | fall | slew | 0.90614 | -0.81 | -0.000 |
