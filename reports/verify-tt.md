# Dense verification against ngspice at tt

Made by `python -m impel.verify.report --corner tt_025C_1v80 --cells cells.txt -o reports/verify-tt.md` on 2026-12-20 09:55 UTC, from the records that `impel verify CELL --spice --pending signoff/pending` wrote with the default seed (1).

Each arc of the written per-cell Liberty is compared with ngspice transients of the kit's netlist at its four table corners, at 20 slews spread in log scale over the grid's slews and moved off the grid, each with a load drawn the same way, and at the smallest and largest load where the table's delay crosses zero and 2 % either side of the closed forms' Tinref. The Liberty value between grid points is bilinear interpolation, as OpenSTA does it. A point passes when |Liberty - ngspice| is at most 5 % of |ngspice| or 2 ps, whichever is larger, for the delay and the transition separately. The closed forms are reported beside the tables and gate nothing.

ngspice options `method=trap reltol=1e-5 abstol=1e-13 vntol=1e-7 gmin=1e-18`, time step Tin/200 while the input moves, ngspice-45.

## Class bound

Arcs switched at the bottom or an intermediate position of a stack carry a class bound of 10 % (with the
2 ps floor). The method merges the devices between the output and the switching device into one element
of equivalent width (equation 10 of "Delay Model for Static CMOS Complex Gates", with our stack factor).
That element carries the stack's DC current, while in the real stack the internal nodes are still
discharging, so each lower device carries more than the one above it and the merged element draws too
much from the output. We measured this on 2026-12-19 on a copy of the solver in which every device of the
stack was its own element and every junction a solved node (a change that is not part of the project),
at the 42 points per arc of the first-cells report:

| nand4_1 arc | position | merged, worst delay | every junction solved, worst delay |
|---|---|---:|---:|
| D fall | bottom | -9.61 ps (-13.7 %) at 1500 ps, 0.50 fF | +1.46 ps (+1.9 %) at 181.90 ps, 0.50 fF |
| C fall | intermediate | -3.82 ps (-5.7 %) at 1500 ps, 0.50 fF | +0.92 ps (+1.4 %) at 107.34 ps, 0.50 fF |
| B fall | intermediate | +0.87 ps (+1.2 %) at 181.90 ps, 0.50 fF | +0.94 ps (+1.2 %) at 236.80 ps, 0.50 fF |
| A fall | top | +1.26 ps (+3.1 %) at 1500 ps, 0.50 fF | +1.21 ps (+3.0 %) at 1500 ps, 0.50 fF |

At 10 ps and 0.50 fF the merged D fall stack drew 86.6 uA at the output's 50 % crossing, where the solved
stack's four devices carried 82.3 to 91.5 uA. The merge below the switching device moves the delay by
under 1 ps. signoff holds every arc to 5 % and has no class bound, so an arc inside the class bound but
over 5 % stays out of the library by an arc row whose reason starts with 'tool:'.

## Arcs

Worst points are the ones with the largest error relative to their bound. An arc left out of the library stands on signoff/pending with the figure given here.

| arc | position | bound | points | worst delay | at | worst transition | at | points over | result |
|---|---|---:|---:|---:|---|---:|---|---:|---|
| inv_8 A rise when - | top | 5 % | 26 | -9.92 ps (-1.0 %) | 1249.08 ps, 465.43 fF (sweep) | +17.26 ps (+2.5 %) | 1249.08 ps, 465.43 fF (sweep) | 0 | pass |
| inv_8 A fall when - | top | 5 % | 29 | -7.15 ps (-1.7 %) | 10.00 ps, 1035.47 fF (corner) | -0.63 ps (-1.3 %) | 532.69 ps, 1.00 fF (sweep) | 0 | pass |
| nand4_1 A rise when B&C&D | top | 5 % | 26 | +0.21 ps (+0.4 %) | 56.93 ps, 1.83 fF (sweep) | +0.65 ps (+1.0 %) | 148.41 ps, 3.52 fF (sweep) | 0 | pass |
| nand4_1 A fall when B&C&D | top | 5 % | 26 | +1.38 ps (+3.4 %) | 1500.00 ps, 0.50 fF (corner) | -0.94 ps (-1.4 %) | 131.14 ps, 2.52 fF (sweep) | 0 | pass |
| nand4_1 B rise when A&C&D | top | 5 % | 26 | +0.21 ps (+0.5 %) | 42.74 ps, 0.50 fF (tinref+) | +0.23 ps (+0.9 %) | 42.74 ps, 0.50 fF (tinref+) | 0 | pass |
| nand4_1 B fall when A&C&D | intermediate | 10 % | 26 | +0.63 ps (+1.1 %) | 89.05 ps, 0.59 fF (sweep) | -0.55 ps (-1.5 %) | 97.75 ps, 0.50 fF (tinref+) | 0 | pass |
| nand4_1 C rise when A&B&D | top | 5 % | 26 | +0.36 ps (+0.5 %) | 77.44 ps, 1.60 fF (sweep) | -0.91 ps (-2.8 %) | 10.00 ps, 0.50 fF (corner) | 0 | pass |
| nand4_1 C fall when A&B&D | intermediate | 10 % | 26 | -3.77 ps (-5.6 %) | 1500.00 ps, 0.50 fF (corner) | -0.77 ps (-2.5 %) | 10.00 ps, 0.50 fF (corner) | 0 | left out, within its bound |
| nand4_1 D rise when A&B&C | top | 5 % | 26 | +0.90 ps (+0.4 %) | 249.72 ps, 10.13 fF (sweep) | -2.41 ps (-6.2 %) | 10.00 ps, 0.50 fF (corner) | 4 | left out |
| nand4_1 D fall when A&B&C | bottom | 10 % | 26 | -9.63 ps (-13.7 %) | 1500.00 ps, 0.50 fF (corner) | -1.35 ps (-4.5 %) | 10.00 ps, 0.50 fF (corner) | 4 | left out |
| nor3_2 A rise when !B&!C | bottom | 10 % | 26 | -8.69 ps (-10.4 %) | 10.00 ps, 0.50 fF (corner) | -2.95 ps (-5.3 %) | 10.00 ps, 0.50 fF (corner) | 1 | left out |
| nor3_2 A fall when !B&!C | top | 5 % | 28 | -0.97 ps (-2.6 %) | 1500.00 ps, 0.50 fF (corner) | -2.16 ps (-4.7 %) | 294.76 ps, 0.51 fF (sweep) | 0 | pass |
| nor3_2 B rise when !A&!C | intermediate | 10 % | 26 | +1.62 ps (+1.2 %) | 212.01 ps, 0.50 fF (tinref-) | -1.77 ps (-2.4 %) | 220.66 ps, 0.50 fF (tinref+) | 0 | pass |
| nor3_2 B fall when !A&!C | top | 5 % | 28 | -2.77 ps (-1.7 %) | 10.00 ps, 92.48 fF (corner) | +1.26 ps (+0.9 %) | 165.96 ps, 57.52 fF (sweep) | 0 | pass |
| nor3_2 C rise when !A&!B | top | 5 % | 26 | +1.10 ps (+2.5 %) | 13.30 ps, 0.52 fF (sweep) | -2.15 ps (-1.6 %) | 69.99 ps, 5.67 fF (sweep) | 0 | pass |
| nor3_2 C fall when !A&!B | top | 5 % | 29 | -2.76 ps (-1.7 %) | 10.00 ps, 92.48 fF (corner) | -2.24 ps (-1.1 %) | 972.70 ps, 21.38 fF (sweep) | 0 | pass |
| nand2_1 A rise when B | top | 5 % | 26 | -1.16 ps (-0.5 %) | 1500.00 ps, 0.50 fF (corner) | +0.99 ps (+1.2 %) | 155.56 ps, 6.49 fF (sweep) | 0 | pass |
| nand2_1 A fall when B | top | 5 % | 27 | +1.13 ps (+4.1 %) | 1500.00 ps, 0.50 fF (corner) | -0.50 ps (-1.1 %) | 130.91 ps, 2.54 fF (sweep) | 0 | pass |
| nand2_1 B rise when A | top | 5 % | 26 | +0.26 ps (+0.6 %) | 49.16 ps, 0.62 fF (sweep) | +12.24 ps (+1.3 %) | 1468.94 ps, 83.38 fF (sweep) | 0 | pass |
| nand2_1 B fall when A | bottom | 10 % | 27 | +0.52 ps (+1.9 %) | 38.88 ps, 0.50 fF (tinref-) | +0.67 ps (+2.1 %) | 72.92 ps, 2.91 fF (sweep) | 0 | pass |
| nor2_1 A rise when !B | bottom | 10 % | 26 | +1.36 ps (+1.5 %) | 128.89 ps, 0.50 fF (tinref-) | -0.63 ps (-1.5 %) | 148.06 ps, 0.55 fF (sweep) | 0 | pass |
| nor2_1 A fall when !B | top | 5 % | 28 | +0.70 ps (+11.8 %) | 1500.00 ps, 0.50 fF (corner) | +0.29 ps (+3.4 %) | 13.14 ps, 0.50 fF (tinref+) | 0 | pass |
| nor2_1 B rise when !A | top | 5 % | 26 | -4.85 ps (-0.8 %) | 849.46 ps, 17.27 fF (sweep) | -0.63 ps (-1.4 %) | 103.11 ps, 0.60 fF (sweep) | 0 | pass |
| nor2_1 B fall when !A | top | 5 % | 29 | +0.69 ps (+26.0 %) | 1437.48 ps, 1.78 fF (sweep) | -1.80 ps (-1.1 %) | 736.17 ps, 8.54 fF (sweep) | 0 | pass |
| a221oi_1 A1 rise when A2&!B1&!B2&!C1 | bottom | 10 % | 26 | -8.04 ps (-8.3 %) | 10.00 ps, 0.50 fF (corner) | +5.91 ps (+5.4 %) | 721.27 ps, 0.62 fF (sweep) | 0 | left out, within its bound |
| a221oi_1 A1 fall when A2&!B1&!B2&!C1 | top | 5 % | 28 | +2.42 ps (+6.2 %) | 29.29 ps, 1.38 fF (sweep) | -4.46 ps (-5.3 %) | 482.14 ps, 0.59 fF (sweep) | 4 | left out |
| a221oi_1 A1 rise when A2&!B1&B2&!C1 | bottom | 10 % | 26 | -10.31 ps (-10.0 %) | 10.00 ps, 0.50 fF (corner) | -3.35 ps (-5.2 %) | 10.00 ps, 0.50 fF (corner) | 1 | left out |
| a221oi_1 A1 fall when A2&!B1&B2&!C1 | top | 5 % | 28 | -0.92 ps (-3.8 %) | 10.00 ps, 0.50 fF (corner) | -2.15 ps (-6.1 %) | 94.57 ps, 0.78 fF (sweep) | 1 | left out |
| a221oi_1 A1 rise when A2&B1&!B2&!C1 | bottom | 10 % | 26 | -10.69 ps (-8.0 %) | 10.00 ps, 0.50 fF (corner) | -3.65 ps (-4.3 %) | 10.00 ps, 0.50 fF (corner) | 0 | left out, within its bound |
| a221oi_1 A1 fall when A2&B1&!B2&!C1 | top | 5 % | 28 | -0.90 ps (-3.6 %) | 10.00 ps, 0.50 fF (corner) | -1.64 ps (-4.0 %) | 77.54 ps, 0.62 fF (sweep) | 0 | pass |
| a221oi_1 A2 rise when A1&!B1&!B2&!C1 | bottom | 10 % | 26 | -7.87 ps (-6.6 %) | 10.00 ps, 0.50 fF (corner) | +5.53 ps (+4.5 %) | 745.63 ps, 0.64 fF (sweep) | 0 | left out, within its bound |
| a221oi_1 A2 fall when A1&!B1&!B2&!C1 | bottom | 10 % | 28 | +2.12 ps (+7.5 %) | 10.00 ps, 0.50 fF (corner) | -2.67 ps (-3.6 %) | 416.08 ps, 1.32 fF (sweep) | 0 | left out, within its bound |
| a221oi_1 A2 rise when A1&!B1&B2&!C1 | bottom | 10 % | 26 | -10.52 ps (-8.1 %) | 10.00 ps, 0.50 fF (corner) | -3.67 ps (-4.3 %) | 10.00 ps, 0.50 fF (corner) | 0 | left out, within its bound |
| a221oi_1 A2 fall when A1&!B1&B2&!C1 | bottom | 10 % | 28 | -3.16 ps (-2.9 %) | 1500.00 ps, 0.50 fF (corner) | -0.81 ps (-2.8 %) | 79.04 ps, 0.62 fF (sweep) | 0 | pass |
| a221oi_1 A2 rise when A1&B1&!B2&!C1 | bottom | 10 % | 26 | -10.99 ps (-6.9 %) | 10.00 ps, 0.50 fF (corner) | -4.06 ps (-3.8 %) | 10.00 ps, 0.50 fF (corner) | 0 | left out, within its bound |
| a221oi_1 A2 fall when A1&B1&!B2&!C1 | bottom | 10 % | 28 | -3.43 ps (-3.1 %) | 1500.00 ps, 0.50 fF (corner) | -0.96 ps (-2.4 %) | 52.11 ps, 1.24 fF (sweep) | 0 | pass |
| a221oi_1 B1 rise when !A1&!A2&B2&!C1 | intermediate | 10 % | 26 | +2.28 ps (+1.7 %) | 202.39 ps, 0.50 fF (tinref+) | -0.75 ps (-1.5 %) | 10.00 ps, 0.50 fF (corner) | 0 | pass |
| a221oi_1 B1 fall when !A1&!A2&B2&!C1 | top | 5 % | 28 | +0.61 ps (+1.2 %) | 1500.00 ps, 0.50 fF (corner) | -0.53 ps (-2.1 %) | 65.08 ps, 0.68 fF (sweep) | 0 | pass |
| a221oi_1 B1 rise when !A1&A2&B2&!C1 | intermediate | 10 % | 26 | +1.13 ps (+1.2 %) | 17.30 ps, 0.73 fF (sweep) | -1.89 ps (-2.3 %) | 248.13 ps, 0.50 fF (tinref+) | 0 | pass |
| a221oi_1 B1 fall when !A1&A2&B2&!C1 | top | 5 % | 28 | +0.55 ps (+1.1 %) | 1500.00 ps, 0.50 fF (corner) | -0.41 ps (-1.0 %) | 147.65 ps, 1.01 fF (sweep) | 0 | pass |
| a221oi_1 B1 rise when A1&!A2&B2&!C1 | intermediate | 10 % | 26 | -13.04 ps (-0.9 %) | 10.00 ps, 54.94 fF (corner) | -1.55 ps (-1.8 %) | 10.00 ps, 0.50 fF (corner) | 0 | pass |
| a221oi_1 B1 fall when A1&!A2&B2&!C1 | top | 5 % | 28 | +0.38 ps (+0.7 %) | 1500.00 ps, 0.50 fF (corner) | +0.66 ps (+1.0 %) | 77.32 ps, 5.74 fF (sweep) | 0 | pass |
| a221oi_1 B2 rise when !A1&!A2&B1&!C1 | intermediate | 10 % | 26 | +1.21 ps (+0.9 %) | 127.06 ps, 0.50 fF (tinref-) | -1.12 ps (-1.6 %) | 127.06 ps, 0.50 fF (tinref-) | 0 | pass |
| a221oi_1 B2 fall when !A1&!A2&B1&!C1 | bottom | 10 % | 28 | -1.28 ps (-1.9 %) | 1500.00 ps, 0.50 fF (corner) | +1.63 ps (+2.2 %) | 147.26 ps, 7.41 fF (sweep) | 0 | pass |
| a221oi_1 B2 rise when !A1&A2&B1&!C1 | intermediate | 10 % | 26 | -12.85 ps (-0.9 %) | 10.00 ps, 54.94 fF (corner) | -1.55 ps (-1.8 %) | 10.00 ps, 0.50 fF (corner) | 0 | pass |
| a221oi_1 B2 fall when !A1&A2&B1&!C1 | bottom | 10 % | 28 | -1.63 ps (-2.2 %) | 1372.22 ps, 0.57 fF (sweep) | +11.83 ps (+2.1 %) | 1500.00 ps, 54.94 fF (corner) | 0 | pass |
| a221oi_1 B2 rise when A1&!A2&B1&!C1 | intermediate | 10 % | 26 | -13.22 ps (-0.9 %) | 10.00 ps, 54.94 fF (corner) | -1.91 ps (-1.8 %) | 10.00 ps, 0.50 fF (corner) | 0 | pass |
| a221oi_1 B2 fall when A1&!A2&B1&!C1 | bottom | 10 % | 28 | -1.82 ps (-2.2 %) | 1416.20 ps, 0.77 fF (sweep) | +1.18 ps (+2.3 %) | 153.33 ps, 2.33 fF (sweep) | 0 | pass |
| a221oi_1 C1 rise when !A1&!A2&!B1&!B2 | top | 5 % | 26 | +0.76 ps (+2.0 %) | 17.23 ps, 0.58 fF (sweep) | -1.96 ps (-1.3 %) | 28.40 ps, 6.08 fF (sweep) | 0 | pass |
| a221oi_1 C1 fall when !A1&!A2&!B1&!B2 | top | 5 % | 29 | +0.94 ps (+2.2 %) | 1500.00 ps, 0.50 fF (corner) | -0.59 ps (-1.2 %) | 357.48 ps, 0.61 fF (sweep) | 0 | pass |
| a221oi_1 C1 rise when !A1&!A2&!B1&B2 | top | 5 % | 26 | -1.48 ps (-3.4 %) | 10.00 ps, 0.50 fF (corner) | -1.02 ps (-1.4 %) | 194.41 ps, 0.59 fF (sweep) | 0 | pass |
| a221oi_1 C1 fall when !A1&!A2&!B1&B2 | top | 5 % | 29 | +0.93 ps (+2.0 %) | 1500.00 ps, 0.50 fF (corner) | -0.78 ps (-1.3 %) | 386.29 ps, 1.21 fF (sweep) | 0 | pass |
| a221oi_1 C1 rise when !A1&!A2&B1&!B2 | top | 5 % | 26 | -1.86 ps (-2.7 %) | 10.00 ps, 0.50 fF (corner) | -1.36 ps (-1.6 %) | 208.21 ps, 0.50 fF (tinref+) | 0 | pass |
| a221oi_1 C1 fall when !A1&!A2&B1&!B2 | top | 5 % | 29 | -3.30 ps (-1.7 %) | 10.00 ps, 54.94 fF (corner) | +0.49 ps (+4.6 %) | 14.19 ps, 0.67 fF (sweep) | 0 | pass |
| a221oi_1 C1 rise when !A1&A2&!B1&!B2 | top | 5 % | 26 | +3.24 ps (+7.8 %) | 12.29 ps, 0.78 fF (sweep) | +1.80 ps (+3.8 %) | 10.00 ps, 0.50 fF (corner) | 4 | left out |
| a221oi_1 C1 fall when !A1&A2&!B1&!B2 | top | 5 % | 29 | +0.78 ps (+1.7 %) | 1500.00 ps, 0.50 fF (corner) | +0.37 ps (+0.9 %) | 64.41 ps, 7.89 fF (sweep) | 0 | pass |
| a221oi_1 C1 rise when !A1&A2&!B1&B2 | top | 5 % | 26 | +0.83 ps (+1.6 %) | 24.76 ps, 0.51 fF (sweep) | -3.94 ps (-1.6 %) | 72.62 ps, 6.25 fF (sweep) | 0 | pass |
| a221oi_1 C1 fall when !A1&A2&!B1&B2 | top | 5 % | 29 | +0.81 ps (+1.7 %) | 1500.00 ps, 0.50 fF (corner) | +1.44 ps (+0.9 %) | 265.58 ps, 30.63 fF (sweep) | 0 | pass |
| a221oi_1 C1 rise when !A1&A2&B1&!B2 | top | 5 % | 26 | -12.33 ps (-0.9 %) | 10.00 ps, 54.94 fF (corner) | -2.36 ps (-1.7 %) | 24.79 ps, 2.27 fF (sweep) | 0 | pass |
| a221oi_1 C1 fall when !A1&A2&B1&!B2 | top | 5 % | 29 | -3.28 ps (-1.7 %) | 10.00 ps, 54.94 fF (corner) | +0.75 ps (+1.0 %) | 98.22 ps, 14.15 fF (sweep) | 0 | pass |
| a221oi_1 C1 rise when A1&!A2&!B1&!B2 | top | 5 % | 26 | +3.74 ps (+6.1 %) | 12.57 ps, 0.58 fF (sweep) | -5.85 ps (-2.4 %) | 18.99 ps, 7.02 fF (sweep) | 3 | left out |
| a221oi_1 C1 fall when A1&!A2&!B1&!B2 | top | 5 % | 29 | -3.20 ps (-1.7 %) | 10.00 ps, 54.94 fF (corner) | +2.12 ps (+0.8 %) | 333.96 ps, 54.94 fF (tinref+) | 0 | pass |
| a221oi_1 C1 rise when A1&!A2&!B1&B2 | top | 5 % | 26 | +0.74 ps (+0.9 %) | 11.85 ps, 0.64 fF (sweep) | -2.67 ps (-1.7 %) | 14.01 ps, 2.67 fF (sweep) | 0 | pass |
| a221oi_1 C1 fall when A1&!A2&!B1&B2 | top | 5 % | 29 | -3.28 ps (-1.7 %) | 10.00 ps, 54.94 fF (corner) | +0.61 ps (+1.3 %) | 65.25 ps, 8.99 fF (sweep) | 0 | pass |
| a221oi_1 C1 rise when A1&!A2&B1&!B2 | top | 5 % | 26 | -12.70 ps (-0.9 %) | 10.00 ps, 54.94 fF (corner) | -2.47 ps (-1.8 %) | 15.75 ps, 1.47 fF (sweep) | 0 | pass |
| a221oi_1 C1 fall when A1&!A2&B1&!B2 | top | 5 % | 29 | -3.29 ps (-1.7 %) | 10.00 ps, 54.94 fF (corner) | +0.57 ps (+3.2 %) | 20.02 ps, 1.15 fF (sweep) | 0 | pass |
| a221oi_1 A1 rise default group | default | 10 % | 30 | -10.69 ps (-8.0 %) | 10.00 ps, 0.50 fF (corner) | -3.65 ps (-4.3 %) | 10.00 ps, 0.50 fF (corner) | 0 | left out, within its bound |
| a221oi_1 A1 fall default group | default | 5 % | 36 | +2.40 ps (+7.4 %) | 13.71 ps, 1.32 fF (sweep) | -2.35 ps (-5.0 %) | 107.76 ps, 0.59 fF (sweep) | 8 | left out |
| a221oi_1 A2 rise default group | default | 10 % | 30 | -10.99 ps (-6.9 %) | 10.00 ps, 0.50 fF (corner) | -4.06 ps (-3.8 %) | 10.00 ps, 0.50 fF (corner) | 0 | left out, within its bound |
| a221oi_1 A2 fall default group | default | 10 % | 36 | +2.09 ps (+7.4 %) | 10.00 ps, 0.50 fF (corner) | -0.82 ps (-2.1 %) | 35.87 ps, 1.26 fF (sweep) | 0 | left out, within its bound |
| a221oi_1 B1 rise default group | default | 10 % | 30 | -13.04 ps (-0.9 %) | 10.00 ps, 54.94 fF (corner) | -1.86 ps (-2.0 %) | 202.39 ps, 0.50 fF (tinref+) | 0 | pass |
| a221oi_1 B1 fall default group | default | 5 % | 36 | +0.33 ps (+0.8 %) | 47.13 ps, 1.36 fF (sweep) | +0.90 ps (+1.1 %) | 68.56 ps, 8.13 fF (sweep) | 0 | pass |
| a221oi_1 B2 rise default group | default | 10 % | 30 | -13.22 ps (-0.9 %) | 10.00 ps, 54.94 fF (corner) | -1.98 ps (-1.8 %) | 41.39 ps, 0.62 fF (sweep) | 0 | pass |
| a221oi_1 B2 fall default group | default | 10 % | 36 | -1.46 ps (-2.1 %) | 1500.00 ps, 0.50 fF (corner) | +0.87 ps (+2.2 %) | 131.62 ps, 0.70 fF (sweep) | 0 | pass |
| a221oi_1 C1 rise default group | default | 5 % | 42 | -12.70 ps (-0.9 %) | 10.00 ps, 54.94 fF (corner) | -2.12 ps (-1.8 %) | 19.38 ps, 0.96 fF (sweep) | 0 | pass |
| a221oi_1 C1 fall default group | default | 5 % | 61 | -3.29 ps (-1.7 %) | 10.00 ps, 54.94 fF (corner) | +0.65 ps (+3.9 %) | 18.61 ps, 0.78 fF (sweep) | 0 | pass |
| o311ai_1 A1 rise when !A2&!A3&B1&C1 | bottom | 10 % | 26 | -9.88 ps (-6.5 %) | 10.00 ps, 0.50 fF (corner) | -5.64 ps (-5.1 %) | 10.00 ps, 0.50 fF (corner) | 0 | left out, within its bound |
| o311ai_1 A1 fall when !A2&!A3&B1&C1 | bottom | 10 % | 28 | -5.77 ps (-4.4 %) | 1500.00 ps, 0.50 fF (corner) | -2.60 ps (-7.4 %) | 55.70 ps, 0.50 fF (tinref-) | 0 | left out, within its bound |
| o311ai_1 A2 rise when !A1&!A3&B1&C1 | intermediate | 10 % | 26 | -11.44 ps (-1.0 %) | 10.00 ps, 45.79 fF (corner) | -3.62 ps (-3.2 %) | 10.00 ps, 0.50 fF (corner) | 0 | pass |
| o311ai_1 A2 fall when !A1&!A3&B1&C1 | bottom | 10 % | 28 | -4.77 ps (-4.9 %) | 1500.00 ps, 0.50 fF (corner) | -0.65 ps (-2.4 %) | 10.00 ps, 0.50 fF (corner) | 0 | pass |
| o311ai_1 A3 rise when !A1&!A2&B1&C1 | top | 5 % | 26 | -10.67 ps (-0.9 %) | 10.00 ps, 45.79 fF (corner) | -3.81 ps (-3.4 %) | 10.00 ps, 0.50 fF (corner) | 0 | pass |
| o311ai_1 A3 fall when !A1&!A2&B1&C1 | bottom | 10 % | 28 | -4.23 ps (-10.6 %) | 1500.00 ps, 0.50 fF (corner) | -0.56 ps (-2.8 %) | 15.22 ps, 0.59 fF (sweep) | 1 | left out |
| o311ai_1 B1 rise when !A1&!A2&A3&C1 | top | 5 % | 28 | +0.19 ps (+0.4 %) | 37.13 ps, 0.50 fF (tinref-) | +0.58 ps (+1.1 %) | 71.36 ps, 2.99 fF (sweep) | 0 | pass |
| o311ai_1 B1 fall when !A1&!A2&A3&C1 | intermediate | 10 % | 28 | +0.34 ps (+0.8 %) | 65.27 ps, 0.50 fF (tinref-) | -0.35 ps (-1.5 %) | 67.94 ps, 0.50 fF (tinref+) | 0 | pass |
| o311ai_1 B1 rise when !A1&A2&!A3&C1 | top | 5 % | 28 | +0.23 ps (+0.5 %) | 38.74 ps, 0.50 fF (tinref+) | +1.59 ps (+1.4 %) | 167.75 ps, 7.16 fF (sweep) | 0 | pass |
| o311ai_1 B1 fall when !A1&A2&!A3&C1 | intermediate | 10 % | 28 | -1.58 ps (-1.4 %) | 713.01 ps, 0.60 fF (sweep) | -0.25 ps (-0.9 %) | 10.00 ps, 0.50 fF (corner) | 0 | pass |
| o311ai_1 B1 rise when !A1&A2&A3&C1 | top | 5 % | 28 | +0.20 ps (+0.5 %) | 38.65 ps, 0.50 fF (tinref+) | +0.53 ps (+1.1 %) | 63.71 ps, 2.81 fF (sweep) | 0 | pass |
| o311ai_1 B1 fall when !A1&A2&A3&C1 | intermediate | 10 % | 28 | +0.62 ps (+1.7 %) | 53.78 ps, 0.50 fF (tinref-) | +7.73 ps (+1.4 %) | 1500.00 ps, 45.79 fF (corner) | 0 | pass |
| o311ai_1 B1 rise when A1&!A2&!A3&C1 | top | 5 % | 28 | +0.23 ps (+0.5 %) | 38.74 ps, 0.50 fF (tinref+) | +4.61 ps (+1.7 %) | 1500.00 ps, 0.50 fF (corner) | 0 | pass |
| o311ai_1 B1 fall when A1&!A2&!A3&C1 | intermediate | 10 % | 28 | -2.06 ps (-1.6 %) | 588.61 ps, 0.66 fF (sweep) | -0.50 ps (-1.4 %) | 10.00 ps, 0.50 fF (corner) | 0 | pass |
| o311ai_1 B1 rise when A1&!A2&A3&C1 | top | 5 % | 28 | +0.20 ps (+0.5 %) | 38.65 ps, 0.50 fF (tinref+) | +0.32 ps (+1.1 %) | 61.54 ps, 0.88 fF (sweep) | 0 | pass |
| o311ai_1 B1 fall when A1&!A2&A3&C1 | intermediate | 10 % | 28 | +0.62 ps (+1.7 %) | 53.78 ps, 0.50 fF (tinref-) | +3.73 ps (+1.5 %) | 451.68 ps, 25.00 fF (sweep) | 0 | pass |
| o311ai_1 B1 rise when A1&A2&!A3&C1 | top | 5 % | 28 | +0.23 ps (+0.5 %) | 37.22 ps, 0.50 fF (tinref-) | +0.82 ps (+1.8 %) | 67.48 ps, 1.33 fF (sweep) | 0 | pass |
| o311ai_1 B1 fall when A1&A2&!A3&C1 | intermediate | 10 % | 28 | -1.56 ps (-1.6 %) | 761.16 ps, 0.51 fF (sweep) | +1.38 ps (+1.5 %) | 153.60 ps, 7.99 fF (sweep) | 0 | pass |
| o311ai_1 B1 rise when A1&A2&A3&C1 | top | 5 % | 28 | +0.19 ps (+0.5 %) | 37.13 ps, 0.50 fF (tinref-) | +0.30 ps (+0.9 %) | 59.87 ps, 1.17 fF (sweep) | 0 | pass |
| o311ai_1 B1 fall when A1&A2&A3&C1 | intermediate | 10 % | 28 | +0.61 ps (+1.8 %) | 51.97 ps, 0.50 fF (tinref+) | +5.83 ps (+1.7 %) | 604.93 ps, 38.11 fF (sweep) | 0 | pass |
| o311ai_1 C1 rise when !A1&!A2&A3&B1 | top | 5 % | 28 | +0.21 ps (+0.4 %) | 45.63 ps, 1.96 fF (sweep) | +0.38 ps (+2.0 %) | 30.69 ps, 0.72 fF (sweep) | 0 | pass |
| o311ai_1 C1 fall when !A1&!A2&A3&B1 | top | 5 % | 28 | +1.25 ps (+18.3 %) | 1500.00 ps, 0.50 fF (corner) | -0.54 ps (-2.1 %) | 66.69 ps, 0.50 fF (tinref-) | 0 | pass |
| o311ai_1 C1 rise when !A1&A2&!A3&B1 | top | 5 % | 28 | +0.28 ps (+0.6 %) | 48.40 ps, 1.34 fF (sweep) | +1.07 ps (+1.5 %) | 140.74 ps, 3.15 fF (sweep) | 0 | pass |
| o311ai_1 C1 fall when !A1&A2&!A3&B1 | top | 5 % | 28 | +0.45 ps (+1.0 %) | 39.96 ps, 0.72 fF (sweep) | -4.65 ps (-0.9 %) | 1330.81 ps, 26.26 fF (sweep) | 0 | pass |
| o311ai_1 C1 rise when !A1&A2&A3&B1 | top | 5 % | 28 | +4.42 ps (+0.4 %) | 1500.00 ps, 45.79 fF (corner) | +0.76 ps (+1.1 %) | 166.61 ps, 4.13 fF (sweep) | 0 | pass |
| o311ai_1 C1 fall when !A1&A2&A3&B1 | top | 5 % | 29 | +1.15 ps (+41.4 %) | 1500.00 ps, 0.50 fF (corner) | -0.76 ps (-2.2 %) | 76.95 ps, 1.74 fF (sweep) | 0 | pass |
| o311ai_1 C1 rise when A1&!A2&!A3&B1 | top | 5 % | 28 | +0.28 ps (+0.6 %) | 50.97 ps, 0.95 fF (sweep) | +3.40 ps (+1.6 %) | 961.32 ps, 0.74 fF (sweep) | 0 | pass |
| o311ai_1 C1 fall when A1&!A2&!A3&B1 | top | 5 % | 28 | -0.81 ps (-1.0 %) | 165.19 ps, 0.75 fF (sweep) | -1.00 ps (-1.8 %) | 130.59 ps, 1.39 fF (sweep) | 0 | pass |
| o311ai_1 C1 rise when A1&!A2&A3&B1 | top | 5 % | 28 | +4.42 ps (+0.4 %) | 1500.00 ps, 45.79 fF (corner) | +4.08 ps (+1.1 %) | 798.60 ps, 26.13 fF (sweep) | 0 | pass |
| o311ai_1 C1 fall when A1&!A2&A3&B1 | top | 5 % | 29 | +1.15 ps (+41.4 %) | 1500.00 ps, 0.50 fF (corner) | -0.60 ps (-2.6 %) | 57.44 ps, 0.71 fF (sweep) | 0 | pass |
| o311ai_1 C1 rise when A1&A2&!A3&B1 | top | 5 % | 28 | +0.75 ps (+0.4 %) | 185.09 ps, 9.07 fF (sweep) | +2.40 ps (+1.9 %) | 523.30 ps, 0.82 fF (sweep) | 0 | pass |
| o311ai_1 C1 fall when A1&A2&!A3&B1 | top | 5 % | 28 | -0.54 ps (-0.9 %) | 19.36 ps, 4.36 fF (sweep) | -0.68 ps (-1.1 %) | 155.90 ps, 2.80 fF (sweep) | 0 | pass |
| o311ai_1 C1 rise when A1&A2&A3&B1 | top | 5 % | 28 | +0.18 ps (+0.6 %) | 34.73 ps, 0.59 fF (sweep) | +0.52 ps (+1.2 %) | 75.24 ps, 2.65 fF (sweep) | 0 | pass |
| o311ai_1 C1 fall when A1&A2&A3&B1 | top | 5 % | 29 | +1.09 ps (+17.9 %) | 1500.00 ps, 0.50 fF (corner) | -0.46 ps (-2.3 %) | 52.54 ps, 0.50 fF (tinref-) | 0 | pass |
| o311ai_1 B1 rise default group | default | 5 % | 52 | +0.22 ps (+0.5 %) | 37.13 ps, 0.50 fF (tinref-) | +4.61 ps (+1.7 %) | 1500.00 ps, 0.50 fF (corner) | 0 | pass |
| o311ai_1 B1 fall default group | default | 10 % | 52 | -2.09 ps (-1.5 %) | 942.30 ps, 0.54 fF (sweep) | -0.57 ps (-1.6 %) | 53.78 ps, 0.50 fF (tinref-) | 0 | pass |
| o311ai_1 C1 rise default group | default | 5 % | 52 | +0.28 ps (+0.4 %) | 91.63 ps, 1.35 fF (sweep) | +0.67 ps (+1.8 %) | 66.87 ps, 1.01 fF (sweep) | 0 | pass |
| o311ai_1 C1 fall default group | default | 5 % | 52 | -0.76 ps (-0.9 %) | 177.02 ps, 0.64 fF (sweep) | -0.58 ps (-1.6 %) | 10.00 ps, 0.50 fF (corner) | 0 | pass |

Signed error over its bound, counted per bin, for the written tables:

| arc | figure | < -1 | -1..-0.5 | -0.5..-0.25 | -0.25..0 | 0..0.25 | 0.25..0.5 | 0.5..1 | > 1 |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|
| inv_8 A rise when - | delay | 0 | 0 | 0 | 14 | 12 | 0 | 0 | 0 |
| inv_8 A rise when - | transition | 0 | 0 | 0 | 8 | 17 | 1 | 0 | 0 |
| inv_8 A fall when - | delay | 0 | 0 | 2 | 6 | 21 | 0 | 0 | 0 |
| inv_8 A fall when - | transition | 0 | 0 | 1 | 15 | 13 | 0 | 0 | 0 |
| nand4_1 A rise when B&C&D | delay | 0 | 0 | 0 | 10 | 16 | 0 | 0 | 0 |
| nand4_1 A rise when B&C&D | transition | 0 | 0 | 0 | 1 | 25 | 0 | 0 | 0 |
| nand4_1 A fall when B&C&D | delay | 0 | 0 | 0 | 9 | 12 | 4 | 1 | 0 |
| nand4_1 A fall when B&C&D | transition | 0 | 0 | 1 | 23 | 2 | 0 | 0 | 0 |
| nand4_1 B rise when A&C&D | delay | 0 | 0 | 0 | 9 | 17 | 0 | 0 | 0 |
| nand4_1 B rise when A&C&D | transition | 0 | 0 | 0 | 3 | 23 | 0 | 0 | 0 |
| nand4_1 B fall when A&C&D | delay | 0 | 0 | 0 | 16 | 10 | 0 | 0 | 0 |
| nand4_1 B fall when A&C&D | transition | 0 | 0 | 0 | 21 | 5 | 0 | 0 | 0 |
| nand4_1 C rise when A&B&D | delay | 0 | 0 | 0 | 6 | 20 | 0 | 0 | 0 |
| nand4_1 C rise when A&B&D | transition | 0 | 0 | 6 | 8 | 12 | 0 | 0 | 0 |
| nand4_1 C fall when A&B&D | delay | 0 | 1 | 6 | 19 | 0 | 0 | 0 | 0 |
| nand4_1 C fall when A&B&D | transition | 0 | 0 | 1 | 19 | 6 | 0 | 0 | 0 |
| nand4_1 D rise when A&B&C | delay | 0 | 0 | 0 | 8 | 18 | 0 | 0 | 0 |
| nand4_1 D rise when A&B&C | transition | 4 | 4 | 3 | 7 | 8 | 0 | 0 | 0 |
| nand4_1 D fall when A&B&C | delay | 4 | 7 | 3 | 12 | 0 | 0 | 0 | 0 |
| nand4_1 D fall when A&B&C | transition | 0 | 0 | 8 | 12 | 4 | 2 | 0 | 0 |
| nor3_2 A rise when !B&!C | delay | 1 | 7 | 5 | 13 | 0 | 0 | 0 | 0 |
| nor3_2 A rise when !B&!C | transition | 0 | 3 | 9 | 11 | 3 | 0 | 0 | 0 |
| nor3_2 A fall when !B&!C | delay | 0 | 0 | 7 | 11 | 10 | 0 | 0 | 0 |
| nor3_2 A fall when !B&!C | transition | 0 | 6 | 6 | 14 | 2 | 0 | 0 | 0 |
| nor3_2 B rise when !A&!C | delay | 0 | 0 | 0 | 13 | 13 | 0 | 0 | 0 |
| nor3_2 B rise when !A&!C | transition | 0 | 0 | 0 | 26 | 0 | 0 | 0 | 0 |
| nor3_2 B fall when !A&!C | delay | 0 | 0 | 3 | 7 | 17 | 1 | 0 | 0 |
| nor3_2 B fall when !A&!C | transition | 0 | 0 | 0 | 12 | 16 | 0 | 0 | 0 |
| nor3_2 C rise when !A&!B | delay | 0 | 0 | 0 | 17 | 5 | 3 | 1 | 0 |
| nor3_2 C rise when !A&!B | transition | 0 | 0 | 11 | 15 | 0 | 0 | 0 | 0 |
| nor3_2 C fall when !A&!B | delay | 0 | 0 | 1 | 7 | 20 | 1 | 0 | 0 |
| nor3_2 C fall when !A&!B | transition | 0 | 0 | 0 | 16 | 13 | 0 | 0 | 0 |
| nand2_1 A rise when B | delay | 0 | 0 | 0 | 12 | 14 | 0 | 0 | 0 |
| nand2_1 A rise when B | transition | 0 | 0 | 0 | 5 | 21 | 0 | 0 | 0 |
| nand2_1 A fall when B | delay | 0 | 0 | 0 | 2 | 23 | 1 | 1 | 0 |
| nand2_1 A fall when B | transition | 0 | 0 | 0 | 14 | 13 | 0 | 0 | 0 |
| nand2_1 B rise when A | delay | 0 | 0 | 0 | 12 | 14 | 0 | 0 | 0 |
| nand2_1 B rise when A | transition | 0 | 0 | 0 | 1 | 24 | 1 | 0 | 0 |
| nand2_1 B fall when A | delay | 0 | 0 | 0 | 6 | 21 | 0 | 0 | 0 |
| nand2_1 B fall when A | transition | 0 | 0 | 0 | 1 | 26 | 0 | 0 | 0 |
| nor2_1 A rise when !B | delay | 0 | 0 | 0 | 8 | 18 | 0 | 0 | 0 |
| nor2_1 A rise when !B | transition | 0 | 0 | 0 | 23 | 3 | 0 | 0 | 0 |
| nor2_1 A fall when !B | delay | 0 | 0 | 3 | 10 | 13 | 2 | 0 | 0 |
| nor2_1 A fall when !B | transition | 0 | 0 | 0 | 11 | 17 | 0 | 0 | 0 |
| nor2_1 B rise when !A | delay | 0 | 0 | 0 | 24 | 2 | 0 | 0 | 0 |
| nor2_1 B rise when !A | transition | 0 | 0 | 2 | 24 | 0 | 0 | 0 | 0 |
| nor2_1 B fall when !A | delay | 0 | 0 | 4 | 3 | 19 | 3 | 0 | 0 |
| nor2_1 B fall when !A | transition | 0 | 0 | 0 | 13 | 16 | 0 | 0 | 0 |
| a221oi_1 A1 rise when A2&!B1&!B2&!C1 | delay | 0 | 3 | 10 | 9 | 4 | 0 | 0 | 0 |
| a221oi_1 A1 rise when A2&!B1&!B2&!C1 | transition | 0 | 0 | 0 | 13 | 10 | 2 | 1 | 0 |
| a221oi_1 A1 fall when A2&!B1&!B2&!C1 | delay | 0 | 0 | 0 | 0 | 14 | 6 | 4 | 4 |
| a221oi_1 A1 fall when A2&!B1&!B2&!C1 | transition | 1 | 8 | 7 | 6 | 5 | 1 | 0 | 0 |
| a221oi_1 A1 rise when A2&!B1&B2&!C1 | delay | 1 | 4 | 8 | 13 | 0 | 0 | 0 | 0 |
| a221oi_1 A1 rise when A2&!B1&B2&!C1 | transition | 0 | 2 | 8 | 12 | 4 | 0 | 0 | 0 |
| a221oi_1 A1 fall when A2&!B1&B2&!C1 | delay | 0 | 0 | 4 | 6 | 18 | 0 | 0 | 0 |
| a221oi_1 A1 fall when A2&!B1&B2&!C1 | transition | 1 | 7 | 8 | 6 | 6 | 0 | 0 | 0 |
| a221oi_1 A1 rise when A2&B1&!B2&!C1 | delay | 0 | 5 | 7 | 14 | 0 | 0 | 0 | 0 |
| a221oi_1 A1 rise when A2&B1&!B2&!C1 | transition | 0 | 0 | 11 | 13 | 2 | 0 | 0 | 0 |
| a221oi_1 A1 fall when A2&B1&!B2&!C1 | delay | 0 | 0 | 6 | 6 | 16 | 0 | 0 | 0 |
| a221oi_1 A1 fall when A2&B1&!B2&!C1 | transition | 0 | 2 | 13 | 7 | 6 | 0 | 0 | 0 |
| a221oi_1 A2 rise when A1&!B1&!B2&!C1 | delay | 0 | 4 | 6 | 13 | 3 | 0 | 0 | 0 |
| a221oi_1 A2 rise when A1&!B1&!B2&!C1 | transition | 0 | 0 | 0 | 13 | 9 | 4 | 0 | 0 |
| a221oi_1 A2 fall when A1&!B1&!B2&!C1 | delay | 0 | 0 | 0 | 1 | 19 | 0 | 8 | 0 |
| a221oi_1 A2 fall when A1&!B1&!B2&!C1 | transition | 0 | 0 | 4 | 12 | 12 | 0 | 0 | 0 |
| a221oi_1 A2 rise when A1&!B1&B2&!C1 | delay | 0 | 5 | 6 | 15 | 0 | 0 | 0 | 0 |
| a221oi_1 A2 rise when A1&!B1&B2&!C1 | transition | 0 | 0 | 11 | 12 | 3 | 0 | 0 | 0 |
| a221oi_1 A2 fall when A1&!B1&B2&!C1 | delay | 0 | 0 | 2 | 7 | 19 | 0 | 0 | 0 |
| a221oi_1 A2 fall when A1&!B1&B2&!C1 | transition | 0 | 0 | 5 | 13 | 10 | 0 | 0 | 0 |
| a221oi_1 A2 rise when A1&B1&!B2&!C1 | delay | 0 | 3 | 8 | 15 | 0 | 0 | 0 | 0 |
| a221oi_1 A2 rise when A1&B1&!B2&!C1 | transition | 0 | 0 | 11 | 13 | 2 | 0 | 0 | 0 |
| a221oi_1 A2 fall when A1&B1&!B2&!C1 | delay | 0 | 0 | 4 | 4 | 20 | 0 | 0 | 0 |
| a221oi_1 A2 fall when A1&B1&!B2&!C1 | transition | 0 | 0 | 0 | 18 | 10 | 0 | 0 | 0 |
| a221oi_1 B1 rise when !A1&!A2&B2&!C1 | delay | 0 | 0 | 0 | 8 | 18 | 0 | 0 | 0 |
| a221oi_1 B1 rise when !A1&!A2&B2&!C1 | transition | 0 | 0 | 0 | 25 | 1 | 0 | 0 | 0 |
| a221oi_1 B1 fall when !A1&!A2&B2&!C1 | delay | 0 | 0 | 0 | 6 | 22 | 0 | 0 | 0 |
| a221oi_1 B1 fall when !A1&!A2&B2&!C1 | transition | 0 | 0 | 1 | 10 | 17 | 0 | 0 | 0 |
| a221oi_1 B1 rise when !A1&A2&B2&!C1 | delay | 0 | 0 | 0 | 13 | 13 | 0 | 0 | 0 |
| a221oi_1 B1 rise when !A1&A2&B2&!C1 | transition | 0 | 0 | 0 | 26 | 0 | 0 | 0 | 0 |
| a221oi_1 B1 fall when !A1&A2&B2&!C1 | delay | 0 | 0 | 0 | 5 | 23 | 0 | 0 | 0 |
| a221oi_1 B1 fall when !A1&A2&B2&!C1 | transition | 0 | 0 | 0 | 10 | 18 | 0 | 0 | 0 |
| a221oi_1 B1 rise when A1&!A2&B2&!C1 | delay | 0 | 0 | 0 | 16 | 10 | 0 | 0 | 0 |
| a221oi_1 B1 rise when A1&!A2&B2&!C1 | transition | 0 | 0 | 0 | 26 | 0 | 0 | 0 | 0 |
| a221oi_1 B1 fall when A1&!A2&B2&!C1 | delay | 0 | 0 | 0 | 5 | 23 | 0 | 0 | 0 |
| a221oi_1 B1 fall when A1&!A2&B2&!C1 | transition | 0 | 0 | 0 | 7 | 21 | 0 | 0 | 0 |
| a221oi_1 B2 rise when !A1&!A2&B1&!C1 | delay | 0 | 0 | 0 | 11 | 15 | 0 | 0 | 0 |
| a221oi_1 B2 rise when !A1&!A2&B1&!C1 | transition | 0 | 0 | 0 | 23 | 3 | 0 | 0 | 0 |
| a221oi_1 B2 fall when !A1&!A2&B1&!C1 | delay | 0 | 0 | 0 | 6 | 22 | 0 | 0 | 0 |
| a221oi_1 B2 fall when !A1&!A2&B1&!C1 | transition | 0 | 0 | 0 | 0 | 28 | 0 | 0 | 0 |
| a221oi_1 B2 rise when !A1&A2&B1&!C1 | delay | 0 | 0 | 0 | 14 | 12 | 0 | 0 | 0 |
| a221oi_1 B2 rise when !A1&A2&B1&!C1 | transition | 0 | 0 | 0 | 26 | 0 | 0 | 0 | 0 |
| a221oi_1 B2 fall when !A1&A2&B1&!C1 | delay | 0 | 0 | 0 | 6 | 22 | 0 | 0 | 0 |
| a221oi_1 B2 fall when !A1&A2&B1&!C1 | transition | 0 | 0 | 0 | 0 | 28 | 0 | 0 | 0 |
| a221oi_1 B2 rise when A1&!A2&B1&!C1 | delay | 0 | 0 | 0 | 14 | 12 | 0 | 0 | 0 |
| a221oi_1 B2 rise when A1&!A2&B1&!C1 | transition | 0 | 0 | 0 | 26 | 0 | 0 | 0 | 0 |
| a221oi_1 B2 fall when A1&!A2&B1&!C1 | delay | 0 | 0 | 0 | 5 | 23 | 0 | 0 | 0 |
| a221oi_1 B2 fall when A1&!A2&B1&!C1 | transition | 0 | 0 | 0 | 0 | 28 | 0 | 0 | 0 |
| a221oi_1 C1 rise when !A1&!A2&!B1&!B2 | delay | 0 | 0 | 0 | 11 | 10 | 5 | 0 | 0 |
| a221oi_1 C1 rise when !A1&!A2&!B1&!B2 | transition | 0 | 0 | 1 | 22 | 3 | 0 | 0 | 0 |
| a221oi_1 C1 fall when !A1&!A2&!B1&!B2 | delay | 0 | 0 | 3 | 6 | 18 | 2 | 0 | 0 |
| a221oi_1 C1 fall when !A1&!A2&!B1&!B2 | transition | 0 | 0 | 0 | 17 | 12 | 0 | 0 | 0 |
| a221oi_1 C1 rise when !A1&!A2&!B1&B2 | delay | 0 | 1 | 11 | 14 | 0 | 0 | 0 | 0 |
| a221oi_1 C1 rise when !A1&!A2&!B1&B2 | transition | 0 | 0 | 10 | 16 | 0 | 0 | 0 | 0 |
| a221oi_1 C1 fall when !A1&!A2&!B1&B2 | delay | 0 | 0 | 2 | 8 | 17 | 2 | 0 | 0 |
| a221oi_1 C1 fall when !A1&!A2&!B1&B2 | transition | 0 | 0 | 1 | 14 | 14 | 0 | 0 | 0 |
| a221oi_1 C1 rise when !A1&!A2&B1&!B2 | delay | 0 | 1 | 10 | 15 | 0 | 0 | 0 | 0 |
| a221oi_1 C1 rise when !A1&!A2&B1&!B2 | transition | 0 | 0 | 13 | 13 | 0 | 0 | 0 | 0 |
| a221oi_1 C1 fall when !A1&!A2&B1&!B2 | delay | 0 | 0 | 2 | 7 | 19 | 1 | 0 | 0 |
| a221oi_1 C1 fall when !A1&!A2&B1&!B2 | transition | 0 | 0 | 0 | 8 | 21 | 0 | 0 | 0 |
| a221oi_1 C1 rise when !A1&A2&!B1&!B2 | delay | 0 | 0 | 0 | 9 | 6 | 5 | 2 | 4 |
| a221oi_1 C1 rise when !A1&A2&!B1&!B2 | transition | 0 | 0 | 12 | 7 | 3 | 2 | 2 | 0 |
| a221oi_1 C1 fall when !A1&A2&!B1&!B2 | delay | 0 | 0 | 2 | 4 | 22 | 1 | 0 | 0 |
| a221oi_1 C1 fall when !A1&A2&!B1&!B2 | transition | 0 | 0 | 0 | 14 | 15 | 0 | 0 | 0 |
| a221oi_1 C1 rise when !A1&A2&!B1&B2 | delay | 0 | 0 | 0 | 17 | 5 | 4 | 0 | 0 |
| a221oi_1 C1 rise when !A1&A2&!B1&B2 | transition | 0 | 0 | 11 | 14 | 1 | 0 | 0 | 0 |
| a221oi_1 C1 fall when !A1&A2&!B1&B2 | delay | 0 | 0 | 3 | 7 | 17 | 2 | 0 | 0 |
| a221oi_1 C1 fall when !A1&A2&!B1&B2 | transition | 0 | 0 | 0 | 15 | 14 | 0 | 0 | 0 |
| a221oi_1 C1 rise when !A1&A2&B1&!B2 | delay | 0 | 0 | 0 | 21 | 5 | 0 | 0 | 0 |
| a221oi_1 C1 rise when !A1&A2&B1&!B2 | transition | 0 | 0 | 18 | 8 | 0 | 0 | 0 | 0 |
| a221oi_1 C1 fall when !A1&A2&B1&!B2 | delay | 0 | 0 | 4 | 5 | 20 | 0 | 0 | 0 |
| a221oi_1 C1 fall when !A1&A2&B1&!B2 | transition | 0 | 0 | 0 | 9 | 20 | 0 | 0 | 0 |
| a221oi_1 C1 rise when A1&!A2&!B1&!B2 | delay | 0 | 0 | 0 | 10 | 6 | 4 | 3 | 3 |
| a221oi_1 C1 rise when A1&!A2&!B1&!B2 | transition | 0 | 0 | 14 | 9 | 3 | 0 | 0 | 0 |
| a221oi_1 C1 fall when A1&!A2&!B1&!B2 | delay | 0 | 0 | 2 | 7 | 19 | 1 | 0 | 0 |
| a221oi_1 C1 fall when A1&!A2&!B1&!B2 | transition | 0 | 0 | 0 | 10 | 19 | 0 | 0 | 0 |
| a221oi_1 C1 rise when A1&!A2&!B1&B2 | delay | 0 | 0 | 0 | 19 | 7 | 0 | 0 | 0 |
| a221oi_1 C1 rise when A1&!A2&!B1&B2 | transition | 0 | 0 | 16 | 10 | 0 | 0 | 0 | 0 |
| a221oi_1 C1 fall when A1&!A2&!B1&B2 | delay | 0 | 0 | 2 | 5 | 22 | 0 | 0 | 0 |
| a221oi_1 C1 fall when A1&!A2&!B1&B2 | transition | 0 | 0 | 0 | 7 | 21 | 1 | 0 | 0 |
| a221oi_1 C1 rise when A1&!A2&B1&!B2 | delay | 0 | 0 | 0 | 20 | 6 | 0 | 0 | 0 |
| a221oi_1 C1 rise when A1&!A2&B1&!B2 | transition | 0 | 0 | 17 | 9 | 0 | 0 | 0 | 0 |
| a221oi_1 C1 fall when A1&!A2&B1&!B2 | delay | 0 | 0 | 2 | 5 | 22 | 0 | 0 | 0 |
| a221oi_1 C1 fall when A1&!A2&B1&!B2 | transition | 0 | 0 | 0 | 9 | 17 | 3 | 0 | 0 |
| a221oi_1 A1 rise default group | delay | 0 | 5 | 11 | 14 | 0 | 0 | 0 | 0 |
| a221oi_1 A1 rise default group | transition | 0 | 0 | 13 | 16 | 1 | 0 | 0 | 0 |
| a221oi_1 A1 fall default group | delay | 0 | 0 | 0 | 0 | 20 | 3 | 5 | 8 |
| a221oi_1 A1 fall default group | transition | 1 | 2 | 14 | 10 | 9 | 0 | 0 | 0 |
| a221oi_1 A2 rise default group | delay | 0 | 3 | 15 | 12 | 0 | 0 | 0 | 0 |
| a221oi_1 A2 rise default group | transition | 0 | 0 | 14 | 14 | 2 | 0 | 0 | 0 |
| a221oi_1 A2 fall default group | delay | 0 | 0 | 0 | 3 | 19 | 3 | 11 | 0 |
| a221oi_1 A2 fall default group | transition | 0 | 0 | 0 | 21 | 15 | 0 | 0 | 0 |
| a221oi_1 B1 rise default group | delay | 0 | 0 | 0 | 11 | 19 | 0 | 0 | 0 |
| a221oi_1 B1 rise default group | transition | 0 | 0 | 0 | 30 | 0 | 0 | 0 | 0 |
| a221oi_1 B1 fall default group | delay | 0 | 0 | 0 | 6 | 30 | 0 | 0 | 0 |
| a221oi_1 B1 fall default group | transition | 0 | 0 | 0 | 10 | 26 | 0 | 0 | 0 |
| a221oi_1 B2 rise default group | delay | 0 | 0 | 0 | 17 | 13 | 0 | 0 | 0 |
| a221oi_1 B2 rise default group | transition | 0 | 0 | 0 | 30 | 0 | 0 | 0 | 0 |
| a221oi_1 B2 fall default group | delay | 0 | 0 | 0 | 8 | 28 | 0 | 0 | 0 |
| a221oi_1 B2 fall default group | transition | 0 | 0 | 0 | 0 | 36 | 0 | 0 | 0 |
| a221oi_1 C1 rise default group | delay | 0 | 0 | 0 | 26 | 16 | 0 | 0 | 0 |
| a221oi_1 C1 rise default group | transition | 0 | 0 | 18 | 24 | 0 | 0 | 0 | 0 |
| a221oi_1 C1 fall default group | delay | 0 | 0 | 4 | 5 | 52 | 0 | 0 | 0 |
| a221oi_1 C1 fall default group | transition | 0 | 0 | 0 | 9 | 50 | 2 | 0 | 0 |
| o311ai_1 A1 rise when !A2&!A3&B1&C1 | delay | 0 | 3 | 8 | 15 | 0 | 0 | 0 | 0 |
| o311ai_1 A1 rise when !A2&!A3&B1&C1 | transition | 0 | 2 | 8 | 14 | 2 | 0 | 0 | 0 |
| o311ai_1 A1 fall when !A2&!A3&B1&C1 | delay | 0 | 0 | 8 | 16 | 4 | 0 | 0 | 0 |
| o311ai_1 A1 fall when !A2&!A3&B1&C1 | transition | 0 | 6 | 4 | 14 | 4 | 0 | 0 | 0 |
| o311ai_1 A2 rise when !A1&!A3&B1&C1 | delay | 0 | 0 | 0 | 22 | 4 | 0 | 0 | 0 |
| o311ai_1 A2 rise when !A1&!A3&B1&C1 | transition | 0 | 0 | 7 | 19 | 0 | 0 | 0 | 0 |
| o311ai_1 A2 fall when !A1&!A3&B1&C1 | delay | 0 | 0 | 6 | 18 | 4 | 0 | 0 | 0 |
| o311ai_1 A2 fall when !A1&!A3&B1&C1 | transition | 0 | 0 | 0 | 15 | 13 | 0 | 0 | 0 |
| o311ai_1 A3 rise when !A1&!A2&B1&C1 | delay | 0 | 0 | 0 | 22 | 4 | 0 | 0 | 0 |
| o311ai_1 A3 rise when !A1&!A2&B1&C1 | transition | 0 | 3 | 21 | 2 | 0 | 0 | 0 | 0 |
| o311ai_1 A3 fall when !A1&!A2&B1&C1 | delay | 1 | 2 | 5 | 16 | 4 | 0 | 0 | 0 |
| o311ai_1 A3 fall when !A1&!A2&B1&C1 | transition | 0 | 0 | 2 | 15 | 11 | 0 | 0 | 0 |
| o311ai_1 B1 rise when !A1&!A2&A3&C1 | delay | 0 | 0 | 0 | 12 | 16 | 0 | 0 | 0 |
| o311ai_1 B1 rise when !A1&!A2&A3&C1 | transition | 0 | 0 | 0 | 3 | 25 | 0 | 0 | 0 |
| o311ai_1 B1 fall when !A1&!A2&A3&C1 | delay | 0 | 0 | 0 | 6 | 22 | 0 | 0 | 0 |
| o311ai_1 B1 fall when !A1&!A2&A3&C1 | transition | 0 | 0 | 0 | 15 | 13 | 0 | 0 | 0 |
| o311ai_1 B1 rise when !A1&A2&!A3&C1 | delay | 0 | 0 | 0 | 8 | 20 | 0 | 0 | 0 |
| o311ai_1 B1 rise when !A1&A2&!A3&C1 | transition | 0 | 0 | 0 | 0 | 26 | 2 | 0 | 0 |
| o311ai_1 B1 fall when !A1&A2&!A3&C1 | delay | 0 | 0 | 0 | 12 | 16 | 0 | 0 | 0 |
| o311ai_1 B1 fall when !A1&A2&!A3&C1 | transition | 0 | 0 | 0 | 12 | 16 | 0 | 0 | 0 |
| o311ai_1 B1 rise when !A1&A2&A3&C1 | delay | 0 | 0 | 0 | 9 | 19 | 0 | 0 | 0 |
| o311ai_1 B1 rise when !A1&A2&A3&C1 | transition | 0 | 0 | 0 | 1 | 27 | 0 | 0 | 0 |
| o311ai_1 B1 fall when !A1&A2&A3&C1 | delay | 0 | 0 | 0 | 5 | 23 | 0 | 0 | 0 |
| o311ai_1 B1 fall when !A1&A2&A3&C1 | transition | 0 | 0 | 0 | 2 | 26 | 0 | 0 | 0 |
| o311ai_1 B1 rise when A1&!A2&!A3&C1 | delay | 0 | 0 | 0 | 7 | 21 | 0 | 0 | 0 |
| o311ai_1 B1 rise when A1&!A2&!A3&C1 | transition | 0 | 0 | 0 | 0 | 26 | 2 | 0 | 0 |
| o311ai_1 B1 fall when A1&!A2&!A3&C1 | delay | 0 | 0 | 0 | 18 | 10 | 0 | 0 | 0 |
| o311ai_1 B1 fall when A1&!A2&!A3&C1 | transition | 0 | 0 | 0 | 15 | 13 | 0 | 0 | 0 |
| o311ai_1 B1 rise when A1&!A2&A3&C1 | delay | 0 | 0 | 0 | 6 | 22 | 0 | 0 | 0 |
| o311ai_1 B1 rise when A1&!A2&A3&C1 | transition | 0 | 0 | 0 | 1 | 27 | 0 | 0 | 0 |
| o311ai_1 B1 fall when A1&!A2&A3&C1 | delay | 0 | 0 | 0 | 5 | 23 | 0 | 0 | 0 |
| o311ai_1 B1 fall when A1&!A2&A3&C1 | transition | 0 | 0 | 0 | 2 | 26 | 0 | 0 | 0 |
| o311ai_1 B1 rise when A1&A2&!A3&C1 | delay | 0 | 0 | 0 | 5 | 23 | 0 | 0 | 0 |
| o311ai_1 B1 rise when A1&A2&!A3&C1 | transition | 0 | 0 | 0 | 0 | 20 | 8 | 0 | 0 |
| o311ai_1 B1 fall when A1&A2&!A3&C1 | delay | 0 | 0 | 0 | 7 | 21 | 0 | 0 | 0 |
| o311ai_1 B1 fall when A1&A2&!A3&C1 | transition | 0 | 0 | 0 | 1 | 27 | 0 | 0 | 0 |
| o311ai_1 B1 rise when A1&A2&A3&C1 | delay | 0 | 0 | 0 | 7 | 21 | 0 | 0 | 0 |
| o311ai_1 B1 rise when A1&A2&A3&C1 | transition | 0 | 0 | 0 | 1 | 27 | 0 | 0 | 0 |
| o311ai_1 B1 fall when A1&A2&A3&C1 | delay | 0 | 0 | 0 | 4 | 24 | 0 | 0 | 0 |
| o311ai_1 B1 fall when A1&A2&A3&C1 | transition | 0 | 0 | 0 | 0 | 28 | 0 | 0 | 0 |
| o311ai_1 C1 rise when !A1&!A2&A3&B1 | delay | 0 | 0 | 0 | 12 | 16 | 0 | 0 | 0 |
| o311ai_1 C1 rise when !A1&!A2&A3&B1 | transition | 0 | 0 | 0 | 4 | 24 | 0 | 0 | 0 |
| o311ai_1 C1 fall when !A1&!A2&A3&B1 | delay | 0 | 0 | 0 | 5 | 21 | 1 | 1 | 0 |
| o311ai_1 C1 fall when !A1&!A2&A3&B1 | transition | 0 | 0 | 2 | 26 | 0 | 0 | 0 | 0 |
| o311ai_1 C1 rise when !A1&A2&!A3&B1 | delay | 0 | 0 | 0 | 9 | 19 | 0 | 0 | 0 |
| o311ai_1 C1 rise when !A1&A2&!A3&B1 | transition | 0 | 0 | 0 | 0 | 25 | 3 | 0 | 0 |
| o311ai_1 C1 fall when !A1&A2&!A3&B1 | delay | 0 | 0 | 0 | 8 | 20 | 0 | 0 | 0 |
| o311ai_1 C1 fall when !A1&A2&!A3&B1 | transition | 0 | 0 | 0 | 26 | 2 | 0 | 0 | 0 |
| o311ai_1 C1 rise when !A1&A2&A3&B1 | delay | 0 | 0 | 0 | 12 | 16 | 0 | 0 | 0 |
| o311ai_1 C1 rise when !A1&A2&A3&B1 | transition | 0 | 0 | 0 | 5 | 23 | 0 | 0 | 0 |
| o311ai_1 C1 fall when !A1&A2&A3&B1 | delay | 0 | 0 | 0 | 11 | 16 | 0 | 2 | 0 |
| o311ai_1 C1 fall when !A1&A2&A3&B1 | transition | 0 | 0 | 1 | 27 | 1 | 0 | 0 | 0 |
| o311ai_1 C1 rise when A1&!A2&!A3&B1 | delay | 0 | 0 | 0 | 9 | 19 | 0 | 0 | 0 |
| o311ai_1 C1 rise when A1&!A2&!A3&B1 | transition | 0 | 0 | 0 | 0 | 25 | 3 | 0 | 0 |
| o311ai_1 C1 fall when A1&!A2&!A3&B1 | delay | 0 | 0 | 0 | 12 | 16 | 0 | 0 | 0 |
| o311ai_1 C1 fall when A1&!A2&!A3&B1 | transition | 0 | 0 | 4 | 20 | 4 | 0 | 0 | 0 |
| o311ai_1 C1 rise when A1&!A2&A3&B1 | delay | 0 | 0 | 0 | 10 | 18 | 0 | 0 | 0 |
| o311ai_1 C1 rise when A1&!A2&A3&B1 | transition | 0 | 0 | 0 | 4 | 24 | 0 | 0 | 0 |
| o311ai_1 C1 fall when A1&!A2&A3&B1 | delay | 0 | 0 | 0 | 15 | 11 | 1 | 2 | 0 |
| o311ai_1 C1 fall when A1&!A2&A3&B1 | transition | 0 | 0 | 1 | 27 | 1 | 0 | 0 | 0 |
| o311ai_1 C1 rise when A1&A2&!A3&B1 | delay | 0 | 0 | 0 | 12 | 16 | 0 | 0 | 0 |
| o311ai_1 C1 rise when A1&A2&!A3&B1 | transition | 0 | 0 | 0 | 0 | 16 | 12 | 0 | 0 |
| o311ai_1 C1 fall when A1&A2&!A3&B1 | delay | 0 | 0 | 0 | 20 | 8 | 0 | 0 | 0 |
| o311ai_1 C1 fall when A1&A2&!A3&B1 | transition | 0 | 0 | 0 | 27 | 1 | 0 | 0 | 0 |
| o311ai_1 C1 rise when A1&A2&A3&B1 | delay | 0 | 0 | 0 | 11 | 17 | 0 | 0 | 0 |
| o311ai_1 C1 rise when A1&A2&A3&B1 | transition | 0 | 0 | 0 | 7 | 21 | 0 | 0 | 0 |
| o311ai_1 C1 fall when A1&A2&A3&B1 | delay | 0 | 0 | 3 | 15 | 9 | 1 | 1 | 0 |
| o311ai_1 C1 fall when A1&A2&A3&B1 | transition | 0 | 0 | 0 | 29 | 0 | 0 | 0 | 0 |
| o311ai_1 B1 rise default group | delay | 0 | 0 | 0 | 8 | 44 | 0 | 0 | 0 |
| o311ai_1 B1 rise default group | transition | 0 | 0 | 0 | 0 | 48 | 4 | 0 | 0 |
| o311ai_1 B1 fall default group | delay | 0 | 0 | 0 | 13 | 39 | 0 | 0 | 0 |
| o311ai_1 B1 fall default group | transition | 0 | 0 | 0 | 28 | 24 | 0 | 0 | 0 |
| o311ai_1 C1 rise default group | delay | 0 | 0 | 0 | 9 | 43 | 0 | 0 | 0 |
| o311ai_1 C1 rise default group | transition | 0 | 0 | 0 | 0 | 32 | 20 | 0 | 0 |
| o311ai_1 C1 fall default group | delay | 0 | 0 | 0 | 19 | 33 | 0 | 0 | 0 |
| o311ai_1 C1 fall default group | transition | 0 | 0 | 4 | 44 | 4 | 0 | 0 | 0 |

## Closed forms (reported only)

| arc | worst delay | at | worst transition | at | points over |
|---|---:|---|---:|---|---:|
| inv_8 A rise when - | +211.18 ps (+99.1 %) | 1500.00 ps, 0.50 fF (corner) | +87.52 ps (+77.6 %) | 1500.00 ps, 0.50 fF (corner) | 19 |
| inv_8 A fall when - | -37.95 ps (-215.6 %) | 982.03 ps, 4.79 fF (sweep) | -126.88 ps (-23.1 %) | 10.00 ps, 1035.47 fF (corner) | 25 |
| nand4_1 A rise when B&C&D | +80.02 ps (+28.8 %) | 1500.00 ps, 0.50 fF (corner) | -274.77 ps (-20.8 %) | 10.00 ps, 124.52 fF (corner) | 25 |
| nand4_1 A fall when B&C&D | +276.57 ps (+685.7 %) | 1500.00 ps, 0.50 fF (corner) | -343.05 ps (-20.1 %) | 1500.00 ps, 124.52 fF (corner) | 22 |
| nand4_1 B rise when A&C&D | -13.98 ps (-41.9 %) | 10.00 ps, 0.50 fF (corner) | -19.00 ps (-26.1 %) | 23.98 ps, 4.95 fF (sweep) | 25 |
| nand4_1 B fall when A&C&D | +378.09 ps (+606.1 %) | 1500.00 ps, 0.50 fF (corner) | +40.12 ps (+23.3 %) | 1500.00 ps, 0.50 fF (corner) | 21 |
| nand4_1 C rise when A&B&D | -17.18 ps (-43.5 %) | 10.00 ps, 0.50 fF (corner) | -13.61 ps (-32.4 %) | 37.80 ps, 1.40 fF (sweep) | 26 |
| nand4_1 C fall when A&B&D | +360.85 ps (+536.9 %) | 1500.00 ps, 0.50 fF (corner) | +87.77 ps (+53.3 %) | 1500.00 ps, 0.50 fF (corner) | 20 |
| nand4_1 D rise when A&B&C | -17.74 ps (-41.1 %) | 10.00 ps, 0.50 fF (corner) | -14.71 ps (-36.7 %) | 14.61 ps, 0.60 fF (sweep) | 26 |
| nand4_1 D fall when A&B&C | +266.49 ps (+380.3 %) | 1500.00 ps, 0.50 fF (corner) | +141.62 ps (+102.6 %) | 1418.34 ps, 0.54 fF (sweep) | 16 |
| nor3_2 A rise when !B&!C | +604.41 ps (+164.0 %) | 1500.00 ps, 0.50 fF (corner) | +225.08 ps (+130.4 %) | 1500.00 ps, 0.50 fF (corner) | 18 |
| nor3_2 A fall when !B&!C | -89.44 ps (-131.2 %) | 704.97 ps, 0.95 fF (sweep) | -16.23 ps (-25.7 %) | 39.50 ps, 24.47 fF (sweep) | 28 |
| nor3_2 B rise when !A&!C | +660.60 ps (+184.6 %) | 1500.00 ps, 0.50 fF (corner) | +157.41 ps (+79.1 %) | 1500.00 ps, 0.50 fF (corner) | 16 |
| nor3_2 B fall when !A&!C | -80.98 ps (-164.8 %) | 671.07 ps, 0.84 fF (sweep) | -15.02 ps (-24.6 %) | 18.41 ps, 25.12 fF (sweep) | 28 |
| nor3_2 C rise when !A&!B | +471.38 ps (+139.9 %) | 1500.00 ps, 0.50 fF (corner) | +92.78 ps (+51.7 %) | 1500.00 ps, 0.50 fF (corner) | 23 |
| nor3_2 C fall when !A&!B | -35.20 ps (-12212.7 %) | 777.46 ps, 0.50 fF (zero) | -43.78 ps (-21.9 %) | 10.00 ps, 92.48 fF (corner) | 24 |
| nand2_1 A rise when B | +124.85 ps (+48.7 %) | 1500.00 ps, 0.50 fF (corner) | -366.71 ps (-20.9 %) | 10.00 ps, 166.64 fF (corner) | 23 |
| nand2_1 A fall when B | +123.81 ps (+451.3 %) | 1500.00 ps, 0.50 fF (corner) | -231.40 ps (-19.3 %) | 10.00 ps, 166.64 fF (corner) | 23 |
| nand2_1 B rise when A | -11.72 ps (-41.4 %) | 10.00 ps, 0.50 fF (corner) | -12.27 ps (-27.4 %) | 25.43 ps, 2.79 fF (sweep) | 26 |
| nand2_1 B fall when A | +114.31 ps (+1188.3 %) | 1500.00 ps, 0.50 fF (corner) | +18.02 ps (+47.7 %) | 244.41 ps, 0.77 fF (sweep) | 25 |
| nor2_1 A rise when !B | +523.58 ps (+165.9 %) | 1500.00 ps, 0.50 fF (corner) | +163.48 ps (+96.8 %) | 1500.00 ps, 0.50 fF (corner) | 20 |
| nor2_1 A fall when !B | -90.70 ps (-180.9 %) | 809.76 ps, 0.88 fF (sweep) | -13.66 ps (-24.5 %) | 25.44 ps, 11.55 fF (sweep) | 28 |
| nor2_1 B rise when !A | +381.41 ps (+125.9 %) | 1500.00 ps, 0.50 fF (corner) | +82.49 ps (+50.6 %) | 1500.00 ps, 0.50 fF (corner) | 23 |
| nor2_1 B fall when !A | -87.43 ps (-3291.6 %) | 1437.48 ps, 1.78 fF (sweep) | -83.55 ps (-22.8 %) | 10.00 ps, 86.07 fF (corner) | 26 |
| a221oi_1 A1 rise when A2&!B1&!B2&!C1 | +407.64 ps (+94.9 %) | 1500.00 ps, 0.50 fF (corner) | +156.96 ps (+89.4 %) | 1500.00 ps, 0.50 fF (corner) | 21 |
| a221oi_1 A1 fall when A2&!B1&!B2&!C1 | -38.51 ps (-32.3 %) | 1500.00 ps, 0.50 fF (corner) | -15.69 ps (-32.2 %) | 25.52 ps, 3.18 fF (sweep) | 28 |
| a221oi_1 A1 rise when A2&!B1&B2&!C1 | +465.73 ps (+112.1 %) | 1500.00 ps, 0.50 fF (corner) | +182.15 ps (+105.8 %) | 1500.00 ps, 0.50 fF (corner) | 20 |
| a221oi_1 A1 fall when A2&!B1&B2&!C1 | -16.09 ps (-27.2 %) | 12.64 ps, 5.68 fF (sweep) | -14.04 ps (-28.8 %) | 19.40 ps, 3.63 fF (sweep) | 28 |
| a221oi_1 A1 rise when A2&B1&!B2&!C1 | +404.89 ps (+84.4 %) | 1500.00 ps, 0.50 fF (corner) | +170.76 ps (+91.6 %) | 1500.00 ps, 0.50 fF (corner) | 23 |
| a221oi_1 A1 fall when A2&B1&!B2&!C1 | -30.36 ps (-29.8 %) | 1500.00 ps, 0.50 fF (corner) | -17.73 ps (-51.3 %) | 10.00 ps, 0.50 fF (corner) | 28 |
| a221oi_1 A2 rise when A1&!B1&!B2&!C1 | +295.04 ps (+60.1 %) | 1500.00 ps, 0.50 fF (corner) | +182.14 ps (+98.3 %) | 1500.00 ps, 0.50 fF (corner) | 23 |
| a221oi_1 A2 fall when A1&!B1&!B2&!C1 | -51.21 ps (-40.1 %) | 1500.00 ps, 0.50 fF (corner) | +30.65 ps (+41.2 %) | 416.08 ps, 1.32 fF (sweep) | 23 |
| a221oi_1 A2 rise when A1&!B1&B2&!C1 | +356.71 ps (+74.4 %) | 1500.00 ps, 0.50 fF (corner) | +209.02 ps (+112.2 %) | 1500.00 ps, 0.50 fF (corner) | 24 |
| a221oi_1 A2 fall when A1&!B1&B2&!C1 | -43.57 ps (-40.3 %) | 1500.00 ps, 0.50 fF (corner) | +30.73 ps (+44.9 %) | 428.62 ps, 0.83 fF (sweep) | 27 |
| a221oi_1 A2 rise when A1&B1&!B2&!C1 | -95.76 ps (-60.5 %) | 10.00 ps, 0.50 fF (corner) | +195.92 ps (+96.7 %) | 1500.00 ps, 0.50 fF (corner) | 21 |
| a221oi_1 A2 fall when A1&B1&!B2&!C1 | -47.30 ps (-42.3 %) | 1500.00 ps, 0.50 fF (corner) | -17.95 ps (-52.5 %) | 10.00 ps, 0.50 fF (corner) | 25 |
| a221oi_1 B1 rise when !A1&!A2&B2&!C1 | +491.44 ps (+135.9 %) | 1500.00 ps, 0.50 fF (corner) | +106.08 ps (+54.5 %) | 1500.00 ps, 0.50 fF (corner) | 19 |
| a221oi_1 B1 fall when !A1&!A2&B2&!C1 | -12.07 ps (-32.4 %) | 10.91 ps, 2.55 fF (sweep) | -13.69 ps (-23.6 %) | 41.16 ps, 5.94 fF (sweep) | 28 |
| a221oi_1 B1 rise when !A1&A2&B2&!C1 | +534.56 ps (+139.5 %) | 1500.00 ps, 0.50 fF (corner) | +99.63 ps (+47.2 %) | 1500.00 ps, 0.50 fF (corner) | 15 |
| a221oi_1 B1 fall when !A1&A2&B2&!C1 | -14.32 ps (-28.5 %) | 15.40 ps, 4.53 fF (sweep) | -11.06 ps (-25.1 %) | 29.69 ps, 4.01 fF (sweep) | 28 |
| a221oi_1 B1 rise when A1&!A2&B2&!C1 | +456.58 ps (+98.1 %) | 1500.00 ps, 0.50 fF (corner) | +87.27 ps (+38.5 %) | 1500.00 ps, 0.50 fF (corner) | 24 |
| a221oi_1 B1 fall when A1&!A2&B2&!C1 | -13.95 ps (-29.7 %) | 15.71 ps, 3.86 fF (sweep) | -15.60 ps (-40.2 %) | 30.58 ps, 2.19 fF (sweep) | 28 |
| a221oi_1 B2 rise when !A1&!A2&B1&!C1 | +361.57 ps (+82.8 %) | 1500.00 ps, 0.50 fF (corner) | +127.59 ps (+61.8 %) | 1500.00 ps, 0.50 fF (corner) | 24 |
| a221oi_1 B2 fall when !A1&!A2&B1&!C1 | -12.86 ps (-46.1 %) | 10.00 ps, 0.50 fF (corner) | +21.60 ps (+50.7 %) | 253.44 ps, 0.55 fF (sweep) | 20 |
| a221oi_1 B2 rise when !A1&A2&B1&!C1 | +400.82 ps (+86.2 %) | 1500.00 ps, 0.50 fF (corner) | +121.52 ps (+53.7 %) | 1500.00 ps, 0.50 fF (corner) | 24 |
| a221oi_1 B2 fall when !A1&A2&B1&!C1 | -34.98 ps (-52.3 %) | 1500.00 ps, 0.50 fF (corner) | +17.41 ps (+47.9 %) | 175.91 ps, 0.85 fF (sweep) | 25 |
| a221oi_1 B2 rise when A1&!A2&B1&!C1 | +338.74 ps (+63.6 %) | 1500.00 ps, 0.50 fF (corner) | -51.23 ps (-48.3 %) | 10.00 ps, 0.50 fF (corner) | 25 |
| a221oi_1 B2 fall when A1&!A2&B1&!C1 | -38.73 ps (-54.8 %) | 1500.00 ps, 0.50 fF (corner) | -14.84 ps (-54.6 %) | 10.00 ps, 0.50 fF (corner) | 22 |
| a221oi_1 C1 rise when !A1&!A2&!B1&!B2 | +375.40 ps (+117.1 %) | 1500.00 ps, 0.50 fF (corner) | +76.66 ps (+43.7 %) | 1500.00 ps, 0.50 fF (corner) | 21 |
| a221oi_1 C1 fall when !A1&!A2&!B1&!B2 | -45.32 ps (-8834.0 %) | 924.80 ps, 0.50 fF (zero) | -52.54 ps (-22.2 %) | 10.00 ps, 54.94 fF (corner) | 23 |
| a221oi_1 C1 rise when !A1&!A2&!B1&B2 | +423.33 ps (+124.6 %) | 1500.00 ps, 0.50 fF (corner) | +79.92 ps (+43.0 %) | 1500.00 ps, 0.50 fF (corner) | 22 |
| a221oi_1 C1 fall when !A1&!A2&!B1&B2 | -46.08 ps (-8488.5 %) | 916.97 ps, 0.50 fF (zero) | -52.54 ps (-22.2 %) | 10.00 ps, 54.94 fF (corner) | 23 |
| a221oi_1 C1 rise when !A1&!A2&B1&!B2 | +355.94 ps (+85.1 %) | 1500.00 ps, 0.50 fF (corner) | +63.83 ps (+30.6 %) | 1500.00 ps, 0.50 fF (corner) | 25 |
| a221oi_1 C1 fall when !A1&!A2&B1&!B2 | -54.25 ps (-12879.3 %) | 973.09 ps, 0.50 fF (zero) | -53.58 ps (-39.5 %) | 973.09 ps, 0.50 fF (zero) | 25 |
| a221oi_1 C1 rise when !A1&A2&!B1&!B2 | +425.32 ps (+125.9 %) | 1500.00 ps, 0.50 fF (corner) | +79.94 ps (+43.0 %) | 1500.00 ps, 0.50 fF (corner) | 25 |
| a221oi_1 C1 fall when !A1&A2&!B1&!B2 | -46.38 ps (-11518.9 %) | 918.03 ps, 0.50 fF (zero) | -52.54 ps (-22.2 %) | 10.00 ps, 54.94 fF (corner) | 25 |
| a221oi_1 C1 rise when !A1&A2&!B1&B2 | +461.30 ps (+129.5 %) | 1500.00 ps, 0.50 fF (corner) | +82.43 ps (+42.1 %) | 1500.00 ps, 0.50 fF (corner) | 23 |
| a221oi_1 C1 fall when !A1&A2&!B1&B2 | -87.08 ps (-176.8 %) | 1316.31 ps, 2.90 fF (sweep) | -38.59 ps (-22.8 %) | 1316.31 ps, 2.90 fF (sweep) | 24 |
| a221oi_1 C1 rise when !A1&A2&B1&!B2 | +388.16 ps (+88.1 %) | 1500.00 ps, 0.50 fF (corner) | +63.36 ps (+28.5 %) | 1500.00 ps, 0.50 fF (corner) | 25 |
| a221oi_1 C1 fall when !A1&A2&B1&!B2 | -54.72 ps (-17289.1 %) | 966.11 ps, 0.50 fF (zero) | -53.62 ps (-39.7 %) | 966.11 ps, 0.50 fF (zero) | 26 |
| a221oi_1 C1 rise when A1&!A2&!B1&!B2 | +358.52 ps (+86.2 %) | 1500.00 ps, 0.50 fF (corner) | +64.06 ps (+30.7 %) | 1500.00 ps, 0.50 fF (corner) | 26 |
| a221oi_1 C1 fall when A1&!A2&!B1&!B2 | -103.65 ps (-156.8 %) | 1475.59 ps, 3.67 fF (sweep) | -54.13 ps (-39.3 %) | 982.49 ps, 0.65 fF (sweep) | 26 |
| a221oi_1 C1 rise when A1&!A2&!B1&B2 | +388.16 ps (+88.1 %) | 1500.00 ps, 0.50 fF (corner) | +63.36 ps (+28.5 %) | 1500.00 ps, 0.50 fF (corner) | 26 |
| a221oi_1 C1 fall when A1&!A2&!B1&B2 | -54.72 ps (-17289.1 %) | 966.11 ps, 0.50 fF (zero) | -53.62 ps (-39.7 %) | 966.11 ps, 0.50 fF (zero) | 26 |
| a221oi_1 C1 rise when A1&!A2&B1&!B2 | +312.46 ps (+61.0 %) | 1500.00 ps, 0.50 fF (corner) | -37.57 ps (-35.6 %) | 10.00 ps, 0.50 fF (corner) | 26 |
| a221oi_1 C1 fall when A1&!A2&B1&!B2 | -67.59 ps (-112.5 %) | 1002.83 ps, 2.58 fF (sweep) | -31.95 ps (-45.5 %) | 275.38 ps, 0.75 fF (sweep) | 29 |
| a221oi_1 A1 rise default group | +404.89 ps (+84.4 %) | 1500.00 ps, 0.50 fF (corner) | +170.76 ps (+91.6 %) | 1500.00 ps, 0.50 fF (corner) | 28 |
| a221oi_1 A1 fall default group | -38.51 ps (-32.3 %) | 1500.00 ps, 0.50 fF (corner) | -18.02 ps (-44.6 %) | 13.71 ps, 1.32 fF (sweep) | 36 |
| a221oi_1 A2 rise default group | -95.76 ps (-60.5 %) | 10.00 ps, 0.50 fF (corner) | +195.92 ps (+96.7 %) | 1500.00 ps, 0.50 fF (corner) | 25 |
| a221oi_1 A2 fall default group | -51.21 ps (-40.1 %) | 1500.00 ps, 0.50 fF (corner) | -17.09 ps (-50.0 %) | 10.00 ps, 0.50 fF (corner) | 33 |
| a221oi_1 B1 rise default group | +456.58 ps (+98.1 %) | 1500.00 ps, 0.50 fF (corner) | +87.27 ps (+38.5 %) | 1500.00 ps, 0.50 fF (corner) | 29 |
| a221oi_1 B1 fall default group | -11.73 ps (-34.7 %) | 10.94 ps, 1.85 fF (sweep) | -15.87 ps (-43.4 %) | 10.94 ps, 1.85 fF (sweep) | 36 |
| a221oi_1 B2 rise default group | +338.74 ps (+63.6 %) | 1500.00 ps, 0.50 fF (corner) | -51.23 ps (-48.3 %) | 10.00 ps, 0.50 fF (corner) | 28 |
| a221oi_1 B2 fall default group | -13.49 ps (-47.3 %) | 10.00 ps, 0.50 fF (corner) | -14.84 ps (-54.6 %) | 10.00 ps, 0.50 fF (corner) | 32 |
| a221oi_1 C1 rise default group | +316.64 ps (+61.8 %) | 1500.00 ps, 0.50 fF (corner) | -37.34 ps (-33.0 %) | 232.26 ps, 0.50 fF (tinref-) | 42 |
| a221oi_1 C1 fall default group | -64.71 ps (-119.8 %) | 1012.19 ps, 2.34 fF (sweep) | -66.96 ps (-47.8 %) | 761.45 ps, 0.84 fF (sweep) | 61 |
| o311ai_1 A1 rise when !A2&!A3&B1&C1 | -93.54 ps (-61.5 %) | 10.00 ps, 0.50 fF (corner) | +153.43 ps (+71.6 %) | 1500.00 ps, 0.50 fF (corner) | 26 |
| o311ai_1 A1 fall when !A2&!A3&B1&C1 | +82.24 ps (+44.0 %) | 1135.18 ps, 2.78 fF (sweep) | +87.62 ps (+90.3 %) | 815.71 ps, 0.56 fF (sweep) | 25 |
| o311ai_1 A2 rise when !A1&!A3&B1&C1 | -84.60 ps (-59.9 %) | 10.00 ps, 0.50 fF (corner) | -54.81 ps (-49.1 %) | 10.00 ps, 0.50 fF (corner) | 25 |
| o311ai_1 A2 fall when !A1&!A3&B1&C1 | +48.16 ps (+49.0 %) | 1500.00 ps, 0.50 fF (corner) | +63.38 ps (+98.2 %) | 472.91 ps, 0.77 fF (sweep) | 24 |
| o311ai_1 A3 rise when !A1&!A2&B1&C1 | -60.10 ps (-53.1 %) | 10.00 ps, 0.50 fF (corner) | -54.68 ps (-49.0 %) | 10.00 ps, 0.50 fF (corner) | 25 |
| o311ai_1 A3 fall when !A1&!A2&B1&C1 | +158.07 ps (+394.8 %) | 1500.00 ps, 0.50 fF (corner) | +20.59 ps (+96.4 %) | 72.25 ps, 0.50 fF (tinref-) | 16 |
| o311ai_1 B1 rise when !A1&!A2&A3&C1 | -13.07 ps (-42.1 %) | 10.00 ps, 0.50 fF (corner) | -12.34 ps (-28.4 %) | 14.44 ps, 2.41 fF (sweep) | 26 |
| o311ai_1 B1 fall when !A1&!A2&A3&C1 | +288.65 ps (+1075.2 %) | 1500.00 ps, 0.50 fF (corner) | +13.19 ps (+27.4 %) | 245.06 ps, 0.76 fF (sweep) | 22 |
| o311ai_1 B1 rise when !A1&A2&!A3&C1 | -14.08 ps (-36.3 %) | 14.52 ps, 1.19 fF (sweep) | -19.77 ps (-48.4 %) | 14.52 ps, 1.19 fF (sweep) | 28 |
| o311ai_1 B1 fall when !A1&A2&!A3&C1 | +226.20 ps (+231.5 %) | 1500.00 ps, 0.50 fF (corner) | +43.96 ps (+28.6 %) | 1500.00 ps, 0.50 fF (corner) | 20 |
| o311ai_1 B1 rise when !A1&A2&A3&C1 | -13.98 ps (-34.9 %) | 11.92 ps, 1.58 fF (sweep) | -10.45 ps (-30.1 %) | 11.92 ps, 1.58 fF (sweep) | 28 |
| o311ai_1 B1 fall when !A1&A2&A3&C1 | +220.66 ps (+1384.6 %) | 1500.00 ps, 0.50 fF (corner) | +29.89 ps (+32.6 %) | 781.22 ps, 0.54 fF (sweep) | 21 |
| o311ai_1 B1 rise when A1&!A2&!A3&C1 | -13.95 ps (-35.2 %) | 16.29 ps, 1.20 fF (sweep) | -20.05 ps (-48.7 %) | 16.29 ps, 1.20 fF (sweep) | 28 |
| o311ai_1 B1 fall when A1&!A2&!A3&C1 | +183.87 ps (+131.3 %) | 1500.00 ps, 0.50 fF (corner) | -9.62 ps (-27.1 %) | 10.00 ps, 0.50 fF (corner) | 24 |
| o311ai_1 B1 rise when A1&!A2&A3&C1 | -12.72 ps (-41.4 %) | 10.00 ps, 0.50 fF (corner) | -11.49 ps (-29.1 %) | 21.48 ps, 2.04 fF (sweep) | 28 |
| o311ai_1 B1 fall when A1&!A2&A3&C1 | +220.66 ps (+1384.6 %) | 1500.00 ps, 0.50 fF (corner) | +9.63 ps (+34.5 %) | 119.17 ps, 0.65 fF (sweep) | 23 |
| o311ai_1 B1 rise when A1&A2&!A3&C1 | -13.69 ps (-38.2 %) | 11.73 ps, 0.99 fF (sweep) | -19.13 ps (-49.6 %) | 11.73 ps, 0.99 fF (sweep) | 28 |
| o311ai_1 B1 fall when A1&A2&!A3&C1 | +163.00 ps (+197.5 %) | 1500.00 ps, 0.50 fF (corner) | +48.71 ps (+33.6 %) | 1500.00 ps, 0.50 fF (corner) | 21 |
| o311ai_1 B1 rise when A1&A2&A3&C1 | -12.56 ps (-41.1 %) | 10.00 ps, 0.50 fF (corner) | -14.06 ps (-27.3 %) | 18.96 ps, 3.17 fF (sweep) | 26 |
| o311ai_1 B1 fall when A1&A2&A3&C1 | +191.68 ps (+1578.2 %) | 1500.00 ps, 0.50 fF (corner) | +25.17 ps (+38.2 %) | 488.04 ps, 0.67 fF (sweep) | 22 |
| o311ai_1 C1 rise when !A1&!A2&A3&B1 | +95.82 ps (+35.8 %) | 1500.00 ps, 0.50 fF (corner) | -98.57 ps (-20.0 %) | 10.00 ps, 45.79 fF (corner) | 24 |
| o311ai_1 C1 fall when !A1&!A2&A3&B1 | +217.40 ps (+3164.4 %) | 1500.00 ps, 0.50 fF (corner) | -87.24 ps (-18.1 %) | 10.00 ps, 45.79 fF (corner) | 23 |
| o311ai_1 C1 rise when !A1&A2&!A3&B1 | +91.78 ps (+33.8 %) | 1500.00 ps, 0.50 fF (corner) | -61.68 ps (-33.0 %) | 971.24 ps, 1.08 fF (sweep) | 28 |
| o311ai_1 C1 fall when !A1&A2&!A3&B1 | +151.99 ps (+191.6 %) | 1500.00 ps, 0.50 fF (corner) | -94.37 ps (-19.3 %) | 10.00 ps, 45.79 fF (corner) | 24 |
| o311ai_1 C1 rise when !A1&A2&A3&B1 | +105.52 ps (+39.3 %) | 1500.00 ps, 0.50 fF (corner) | -98.56 ps (-20.0 %) | 10.00 ps, 45.79 fF (corner) | 24 |
| o311ai_1 C1 fall when !A1&A2&A3&B1 | +176.01 ps (+6347.2 %) | 1500.00 ps, 0.50 fF (corner) | -70.01 ps (-17.3 %) | 10.00 ps, 45.79 fF (corner) | 25 |
| o311ai_1 C1 rise when A1&!A2&!A3&B1 | +91.78 ps (+33.8 %) | 1500.00 ps, 0.50 fF (corner) | -91.27 ps (-43.6 %) | 961.32 ps, 0.74 fF (sweep) | 28 |
| o311ai_1 C1 fall when A1&!A2&!A3&B1 | +107.28 ps (+86.5 %) | 1500.00 ps, 0.50 fF (corner) | -9.96 ps (-25.3 %) | 13.09 ps, 0.85 fF (sweep) | 28 |
| o311ai_1 C1 rise when A1&!A2&A3&B1 | +105.52 ps (+39.3 %) | 1500.00 ps, 0.50 fF (corner) | -98.56 ps (-20.0 %) | 10.00 ps, 45.79 fF (corner) | 23 |
| o311ai_1 C1 fall when A1&!A2&A3&B1 | +176.01 ps (+6347.2 %) | 1500.00 ps, 0.50 fF (corner) | -70.01 ps (-17.3 %) | 10.00 ps, 45.79 fF (corner) | 24 |
| o311ai_1 C1 rise when A1&A2&!A3&B1 | +101.48 ps (+37.2 %) | 1500.00 ps, 0.50 fF (corner) | -46.22 ps (-36.9 %) | 523.30 ps, 0.82 fF (sweep) | 28 |
| o311ai_1 C1 fall when A1&A2&!A3&B1 | +114.66 ps (+173.7 %) | 1500.00 ps, 0.50 fF (corner) | -75.91 ps (-18.4 %) | 10.00 ps, 45.79 fF (corner) | 21 |
| o311ai_1 C1 rise when A1&A2&A3&B1 | +109.66 ps (+40.8 %) | 1500.00 ps, 0.50 fF (corner) | -98.56 ps (-20.0 %) | 10.00 ps, 45.79 fF (corner) | 25 |
| o311ai_1 C1 fall when A1&A2&A3&B1 | +159.98 ps (+2622.7 %) | 1500.00 ps, 0.50 fF (corner) | -65.61 ps (-17.2 %) | 10.00 ps, 45.79 fF (corner) | 25 |
| o311ai_1 B1 rise default group | -14.73 ps (-36.0 %) | 12.48 ps, 1.56 fF (sweep) | -19.73 ps (-49.2 %) | 16.35 ps, 1.11 fF (sweep) | 52 |
| o311ai_1 B1 fall default group | +183.87 ps (+131.3 %) | 1500.00 ps, 0.50 fF (corner) | -9.62 ps (-27.1 %) | 10.00 ps, 0.50 fF (corner) | 47 |
| o311ai_1 C1 rise default group | +105.85 ps (+38.8 %) | 1500.00 ps, 0.50 fF (corner) | -56.37 ps (-42.6 %) | 510.21 ps, 0.67 fF (sweep) | 52 |
| o311ai_1 C1 fall default group | +107.28 ps (+86.5 %) | 1500.00 ps, 0.50 fF (corner) | -16.34 ps (-23.7 %) | 17.82 ps, 3.72 fF (sweep) | 52 |

## Cost

CPU times are those of the ngspice processes, read from the operating system for each session. The one-point session was run by this report, in the same run, to measure the model load.

| cell | arcs | transients | sessions | ngspice CPU (s) | mean per transient (s) |
|---|---:|---:|---:|---:|---:|
| inv_8 | 2 | 55 | 1 | 18.2 | 0.331 |
| nand4_1 | 8 | 208 | 3 | 56.1 | 0.270 |
| nor3_2 | 6 | 163 | 3 | 61.7 | 0.379 |
| nand2_1 | 4 | 106 | 2 | 24.4 | 0.230 |
| nor2_1 | 4 | 109 | 2 | 25.1 | 0.230 |
| a221oi_1 | 52 | 1510 | 8 | 531.3 | 0.352 |
| o311ai_1 | 38 | 1157 | 8 | 405.6 | 0.351 |
| all | 114 | 3308 | 27 | 1122.5 | 0.339 |

A session with one point took 8.8 s, so the model loads took about 239 s of the 1122 s, and a transient took 0.267 s on average without them.

The eight plain first-release cells need about 3300 transients. At 0.267 s each in 42 sessions of 80 points, with one model load per session, that is 20.9 CPU minutes, over the architecture's budget of about 17 CPU minutes for plain netlists.
