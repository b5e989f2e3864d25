<!-- Written by python -m plumbdelay solve --doc (make doc) from the run of tt, ss, ff with the chain check at commit 7143c5f on 2026-12-22. -->

# Solver gate

The node equation of sg13g2_inv_2's stage, integrated with the fitted smooth laws and the stage's
capacitance planes, against the kit netlist in ngspice at nine points of the kit template, both
input edges, whose transients enter no fit. The pair fit is held to ngspice's DC current plane of
the stage along trajectories integrated at the grid's slews and loads, which include these points.
The bound is 5 % or 2 ps. Each row gives the worst point of its corner,
edge and quantity, then the largest part of the miss found at any point of that row: the
integrators (the solver against the transient playback, where ngspice integrates the same laws
and planes, bound 0.25 % or 0.1 ps), the fit (the playback against the transistors) and the law (the
solver with the fitted laws against the solver with ngspice's own DC current planes).

| Corner | Input edge | Quantity | Worst error | At | Allowed | Solver against playback (ps) | Playback against ngspice (%) | Law against DC table (%) |
|---|---|---|---|---|---|---|---|---|
| tt | rise | delay | +0.55 % (+3.73 ps) | 0.0186 ns, 0.6 pF | 33.63 ps | +0.045 | +1.03 | +0.82 |
| tt | rise | slew | +1.19 % (+2.73 ps) | 0.6408 ns, 0.078 pF | 11.45 ps | -0.028 | +1.19 | +1.19 |
| tt | fall | delay | +0.45 % (+0.31 ps) | 2.5074 ns, 0.001 pF | 3.48 ps | -0.003 | +0.45 | +0.43 |
| tt | fall | slew | +0.69 % (+1.85 ps) | 0.6408 ns, 0.078 pF | 13.43 ps | -0.020 | +0.73 | +0.69 |
| ss | rise | delay | +0.80 % (+8.99 ps) | 0.0186 ns, 0.6 pF | 55.97 ps | +0.065 | +0.96 | +0.93 |
| ss | rise | slew | +1.24 % (+3.39 ps) | 0.6408 ns, 0.078 pF | 13.74 ps | -0.020 | +1.24 | +1.24 |
| ss | fall | delay | +1.23 % (+1.52 ps) | 2.5074 ns, 0.001 pF | 6.14 ps | -0.002 | +1.23 | +1.23 |
| ss | fall | slew | +0.74 % (+0.30 ps) | 0.174 ns, 0.001 pF | 2.06 ps | -0.024 | +0.76 | +0.70 |
| ff | rise | delay | -1.00 % (-0.61 ps) | 1.263 ns, 0.001 pF | 3.06 ps | +0.027 | +1.23 | -0.98 |
| ff | rise | slew | +1.34 % (+2.67 ps) | 0.6408 ns, 0.078 pF | 9.93 ps | -0.031 | +1.35 | +1.35 |
| ff | fall | delay | -1.24 % (-0.43 ps) | 1.263 ns, 0.001 pF | 2.00 ps | -0.008 | -1.50 | -1.54 |
| ff | fall | slew | +1.35 % (+3.02 ps) | 0.6408 ns, 0.078 pF | 11.21 ps | -0.025 | +1.35 | +1.35 |

## Chain check

Each cell's stages in signal order as coupled nodes, with the fitted laws and with ngspice's DC current planes, against the kit netlist. Reported, not gated.

| Cell | Corner | Point | Input edge | Quantity | ngspice (ns) | Laws (%) | DC tables (%) |
|---|---|---|---|---|---|---|---|
| sg13g2_buf_8 | tt | 0.0186 ns, 0.001 pF | rise | delay | 0.04436 | +0.45 | +0.052 |
| sg13g2_buf_8 | tt | 0.0186 ns, 0.001 pF | rise | slew | 0.01137 | +1.22 | -0.133 |
| sg13g2_buf_8 | tt | 0.0186 ns, 0.001 pF | fall | delay | 0.05172 | +0.08 | +0.066 |
| sg13g2_buf_8 | tt | 0.0186 ns, 0.001 pF | fall | slew | 0.01275 | +0.24 | +0.030 |
| sg13g2_buf_8 | tt | 0.6408 ns, 0.001 pF | rise | delay | 0.18412 | -0.06 | -0.006 |
| sg13g2_buf_8 | tt | 0.6408 ns, 0.001 pF | rise | slew | 0.03575 | +0.94 | -0.010 |
| sg13g2_buf_8 | tt | 0.6408 ns, 0.001 pF | fall | delay | 0.18730 | +0.09 | +0.013 |
| sg13g2_buf_8 | tt | 0.6408 ns, 0.001 pF | fall | slew | 0.03658 | +0.99 | +0.040 |
| sg13g2_buf_8 | tt | 2.5074 ns, 0.001 pF | rise | delay | 0.33206 | -0.15 | -0.004 |
| sg13g2_buf_8 | tt | 2.5074 ns, 0.001 pF | rise | slew | 0.07887 | +0.22 | +0.037 |
| sg13g2_buf_8 | tt | 2.5074 ns, 0.001 pF | fall | delay | 0.30980 | +0.10 | +0.007 |
| sg13g2_buf_8 | tt | 2.5074 ns, 0.001 pF | fall | slew | 0.07954 | +0.14 | +0.003 |
| sg13g2_buf_8 | tt | 0.0186 ns, 2.4 pF | rise | delay | 0.87604 | +0.08 | +0.049 |
| sg13g2_buf_8 | tt | 0.0186 ns, 2.4 pF | rise | slew | 1.20647 | -0.22 | +0.001 |
| sg13g2_buf_8 | tt | 0.0186 ns, 2.4 pF | fall | delay | 0.72015 | +0.69 | +0.072 |
| sg13g2_buf_8 | tt | 0.0186 ns, 2.4 pF | fall | slew | 0.89925 | +0.77 | +0.001 |
| sg13g2_buf_8 | tt | 0.6408 ns, 2.4 pF | rise | delay | 1.03057 | +0.07 | -0.003 |
| sg13g2_buf_8 | tt | 0.6408 ns, 2.4 pF | rise | slew | 1.20660 | -0.23 | -0.004 |
| sg13g2_buf_8 | tt | 0.6408 ns, 2.4 pF | fall | delay | 0.87248 | +0.74 | -0.003 |
| sg13g2_buf_8 | tt | 0.6408 ns, 2.4 pF | fall | slew | 0.89976 | +0.77 | -0.004 |
| sg13g2_buf_8 | tt | 2.5074 ns, 2.4 pF | rise | delay | 1.21974 | +0.14 | -0.002 |
| sg13g2_buf_8 | tt | 2.5074 ns, 2.4 pF | rise | slew | 1.21039 | -0.13 | +0.002 |
| sg13g2_buf_8 | tt | 2.5074 ns, 2.4 pF | fall | delay | 1.03827 | +0.93 | -0.001 |
| sg13g2_buf_8 | tt | 2.5074 ns, 2.4 pF | fall | slew | 0.90610 | +1.13 | +0.003 |
