# Interpolation on the kit grid at tt

This is the interpolation map of `glean report timing`, copied from its report on a build made with `glean characterize --corner tt -j 8 --every-centre` for the six cells on commit acf00a9, which simulated the centre of every kit grid cell for every characterised side vector. Each entry is the largest miss of bilinear interpolation at the cell centre, as a share of the bound between points (5% of the ngspice value or 2 ps, whichever is larger), over the delay and transition tables of every arc, edge and side vector. The interpolated value comes from the vector's own results at the kit grid points, before any midpoint is added.

| slew \ load | load 0 | load 1 | load 2 | load 3 | load 4 | load 5 |
|---|---|---|---|---|---|---|
| slew 0 | 159 % | 9 % | 7 % | 6 % | 5 % | 3 % |
| slew 1 | 159 % | 11 % | 8 % | 6 % | 4 % | 3 % |
| slew 2 | 159 % | 19 % | 15 % | 11 % | 8 % | 6 % |
| slew 3 | 160 % | 26 % | 21 % | 18 % | 13 % | 10 % |
| slew 4 | 199 % | 30 % | 26 % | 22 % | 18 % | 14 % |
| slew 5 | 254 % | 34 % | 29 % | 24 % | 20 % | 16 % |

Load interval 0 runs from 1 fF to 46.8 fF for sg13g2_dfrbp_2 and to 23.4 fF for the other cells, and slew interval 5 from 1.263 ns to 2.507 ns. The first check of `glean characterize` therefore runs the centres of load interval 0 and of slew interval 5, and it adds midpoints where a centre misses half the bound.
