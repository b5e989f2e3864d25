<!-- Written by python -m plumbdelay solve --doc (make doc) from the run of tt, ss, ff with the chain check at commit 136c048 on 2026-12-21. -->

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
| tt | rise | delay | -2.09 % (-2.33 ps) | 2.5074 ns, 0.001 pF | 5.58 ps | +0.048 | -2.09 | -2.07 |
| tt | rise | slew | +2.67 % (+6.12 ps) | 0.6408 ns, 0.078 pF | 11.45 ps | -0.032 | +2.67 | +2.67 |
| tt | fall | delay | -2.05 % (-1.43 ps) | 2.5074 ns, 0.001 pF | 3.48 ps | -0.002 | -2.05 | -2.07 |
| tt | fall | slew | -1.29 % (-15.54 ps) | 0.0186 ns, 0.6 pF | 60.20 ps | -0.023 | -1.29 | -1.29 |
| ss | rise | delay | -1.23 % (-2.03 ps) | 2.5074 ns, 0.001 pF | 8.24 ps | +0.070 | -1.23 | -1.22 |
| ss | rise | slew | +3.34 % (+1.23 ps) | 0.174 ns, 0.001 pF | 2.00 ps | -0.020 | +3.35 | +3.35 |
| ss | fall | delay | +0.53 % (+7.00 ps) | 0.0186 ns, 0.6 pF | 65.75 ps | +0.001 | +0.53 | +0.49 |
| ss | fall | slew | -1.30 % (-24.18 ps) | 0.0186 ns, 0.6 pF | 93.04 ps | -0.016 | -1.41 | -1.35 |
| ff | rise | delay | -2.23 % (-10.04 ps) | 0.0186 ns, 0.6 pF | 22.56 ps | +0.032 | -2.23 | -2.33 |
| ff | rise | slew | +2.26 % (+4.48 ps) | 0.6408 ns, 0.078 pF | 9.93 ps | -0.038 | +2.26 | +2.26 |
| ff | fall | delay | -1.66 % (-0.47 ps) | 2.5074 ns, 0.001 pF | 2.00 ps | +0.003 | -1.66 | -1.70 |
| ff | fall | slew | -2.48 % (-19.17 ps) | 0.0186 ns, 0.6 pF | 38.59 ps | -0.027 | -2.48 | -2.48 |

## Chain check

Each cell's stages in signal order as coupled nodes, with the fitted laws and with ngspice's DC current planes, against the kit netlist. Reported, not gated.

| Cell | Corner | Point | Input edge | Quantity | ngspice (ns) | Laws (%) | DC tables (%) |
|---|---|---|---|---|---|---|---|
| sg13g2_buf_8 | tt | 0.0186 ns, 0.001 pF | rise | delay | 0.04436 | -0.21 | +0.052 |
| sg13g2_buf_8 | tt | 0.0186 ns, 0.001 pF | rise | slew | 0.01137 | +1.11 | -0.133 |
| sg13g2_buf_8 | tt | 0.0186 ns, 0.001 pF | fall | delay | 0.05172 | +0.14 | +0.066 |
| sg13g2_buf_8 | tt | 0.0186 ns, 0.001 pF | fall | slew | 0.01275 | +0.81 | +0.030 |
| sg13g2_buf_8 | tt | 0.6408 ns, 0.001 pF | rise | delay | 0.18412 | -0.65 | -0.006 |
| sg13g2_buf_8 | tt | 0.6408 ns, 0.001 pF | rise | slew | 0.03575 | +2.49 | -0.010 |
| sg13g2_buf_8 | tt | 0.6408 ns, 0.001 pF | fall | delay | 0.18730 | -0.30 | +0.013 |
| sg13g2_buf_8 | tt | 0.6408 ns, 0.001 pF | fall | slew | 0.03658 | +2.95 | +0.040 |
| sg13g2_buf_8 | tt | 2.5074 ns, 0.001 pF | rise | delay | 0.33206 | -1.48 | -0.004 |
| sg13g2_buf_8 | tt | 2.5074 ns, 0.001 pF | rise | slew | 0.07887 | +0.23 | +0.037 |
| sg13g2_buf_8 | tt | 2.5074 ns, 0.001 pF | fall | delay | 0.30980 | -1.26 | +0.007 |
| sg13g2_buf_8 | tt | 2.5074 ns, 0.001 pF | fall | slew | 0.07954 | +0.03 | +0.003 |
| sg13g2_buf_8 | tt | 0.0186 ns, 2.4 pF | rise | delay | 0.87604 | +0.29 | +0.049 |
| sg13g2_buf_8 | tt | 0.0186 ns, 2.4 pF | rise | slew | 1.20647 | -1.25 | +0.001 |
| sg13g2_buf_8 | tt | 0.0186 ns, 2.4 pF | fall | delay | 0.72015 | -1.48 | +0.072 |
| sg13g2_buf_8 | tt | 0.0186 ns, 2.4 pF | fall | slew | 0.89925 | -1.13 | +0.001 |
| sg13g2_buf_8 | tt | 0.6408 ns, 2.4 pF | rise | delay | 1.03057 | +0.26 | -0.003 |
| sg13g2_buf_8 | tt | 0.6408 ns, 2.4 pF | rise | slew | 1.20660 | -1.26 | -0.004 |
| sg13g2_buf_8 | tt | 0.6408 ns, 2.4 pF | fall | delay | 0.87248 | -1.04 | -0.003 |
| sg13g2_buf_8 | tt | 0.6408 ns, 2.4 pF | fall | slew | 0.89976 | -1.12 | -0.004 |
| sg13g2_buf_8 | tt | 2.5074 ns, 2.4 pF | rise | delay | 1.21974 | +0.08 | -0.002 |
| sg13g2_buf_8 | tt | 2.5074 ns, 2.4 pF | rise | slew | 1.21039 | -1.16 | +0.002 |
| sg13g2_buf_8 | tt | 2.5074 ns, 2.4 pF | fall | delay | 1.03827 | -0.85 | -0.001 |
| sg13g2_buf_8 | tt | 2.5074 ns, 2.4 pF | fall | slew | 0.90610 | -0.81 | +0.003 |
