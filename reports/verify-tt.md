# Dense verification against ngspice at tt

Made by `python -m impel.verify.report --corner tt_025C_1v80 --cells cells.txt -o reports/verify-tt.md` on 2026-12-21 00:01 UTC, from the records that `impel verify CELL --spice --pending signoff/pending` wrote with the default seed (1).

Each arc of the written per-cell Liberty is compared with ngspice transients of the kit's netlist at its four table corners, at 20 slews spread in log scale over the grid's slews and moved off the grid, each with a load drawn the same way, and at the smallest and largest load where the table's delay crosses zero and 2 % either side of the closed forms' Tinref. The Liberty value between grid points is bilinear interpolation, as OpenSTA does it. A point passes when |Liberty - ngspice| is at most 5 % of |ngspice| or 2 ps, whichever is larger, for the delay and the transition separately. Arcs switched at bottom or intermediate positions are held to the class bound of 10 % or 2 ps instead, and so is a default group at a point where its slowest vector in ngspice is such an arc. The bound column of the table gives the bound of each arc, the widest of its vectors' for a default group. The closed forms are reported beside the tables and gate nothing.

ngspice options `method=trap reltol=1e-5 abstol=1e-13 vntol=1e-7 gmin=1e-18`, time step Tin/200 while the input moves, ngspice-45.

## Class bound

Arcs switched at the bottom or an intermediate position of a stack carry a class bound of 10 %
(with the 2 ps floor). The method merges the devices between the output and the switching device into one
element of equivalent width (equation 10 of "Delay Model for Static CMOS Complex Gates", with our stack factor),
and likewise the devices below it, except that in each group the device nearest the output is solved on
its own. The junctions of a stack start charged from the output and drain through upper devices that the
body effect holds near threshold, so a merged top device would conduct before that charge has gone. The
junctions below the solved node still follow the stack's DC balance, which leaves the bottom arcs of the
deepest stacks fast at the smallest load. The measurements behind the bound are those of
design review row 27, made on nand4_1 D fall at 0.5 fF for that review and not in this run. signoff holds
every arc to 5 % and has no class bound, so an arc inside the class bound but over 5 % stays
out of the library by an arc row whose reason starts with 'tool:'.

## Arcs

Worst points are the ones with the largest error relative to their bound. An arc left out of the library stands on signoff/pending with the figure given here.

| arc | position | bound | points | worst delay | at | worst transition | at | points over | result |
|---|---|---:|---:|---:|---|---:|---|---:|---|
| inv_8 A rise when - | top | 5 % | 26 | -1.29 ps (-0.6 %) | 1500.00 ps, 0.50 fF (corner) | +14.26 ps (+2.1 %) | 984.81 ps, 473.80 fF (sweep) | 0 | pass |
| inv_8 A fall when - | top | 5 % | 29 | -7.15 ps (-1.7 %) | 10.00 ps, 1035.47 fF (corner) | +5.52 ps (+2.0 %) | 487.49 ps, 415.11 fF (sweep) | 0 | pass |
| nand4_1 A rise when B&C&D | top | 5 % | 26 | +0.36 ps (+0.5 %) | 77.43 ps, 2.30 fF (sweep) | +0.40 ps (+1.0 %) | 77.43 ps, 2.30 fF (sweep) | 0 | pass |
| nand4_1 A fall when B&C&D | top | 5 % | 26 | +1.37 ps (+3.4 %) | 1500.00 ps, 0.50 fF (corner) | -1.04 ps (-1.3 %) | 149.49 ps, 3.30 fF (sweep) | 0 | pass |
| nand4_1 B rise when A&C&D | top | 5 % | 26 | +0.33 ps (+0.5 %) | 85.16 ps, 0.93 fF (sweep) | +0.61 ps (+0.6 %) | 182.43 ps, 6.36 fF (sweep) | 0 | pass |
| nand4_1 B fall when A&C&D | intermediate | 10 % | 26 | -1.69 ps (-1.4 %) | 1240.93 ps, 1.62 fF (sweep) | -0.52 ps (-1.4 %) | 97.79 ps, 0.50 fF (tinref+) | 0 | pass |
| nand4_1 C rise when A&B&D | top | 5 % | 26 | +0.33 ps (+0.6 %) | 41.07 ps, 0.50 fF (tinref-) | +1.12 ps (+0.8 %) | 318.60 ps, 9.20 fF (sweep) | 0 | pass |
| nand4_1 C fall when A&B&D | intermediate | 10 % | 26 | -1.57 ps (-1.2 %) | 1024.54 ps, 1.70 fF (sweep) | -0.44 ps (-1.2 %) | 104.36 ps, 0.50 fF (tinref-) | 0 | pass |
| nand4_1 D rise when A&B&C | top | 5 % | 26 | +0.49 ps (+0.9 %) | 41.07 ps, 0.50 fF (tinref-) | +2.50 ps (+0.7 %) | 324.55 ps, 28.99 fF (sweep) | 0 | pass |
| nand4_1 D fall when A&B&C | bottom | 10 % | 26 | -4.57 ps (-6.5 %) | 1500.00 ps, 0.50 fF (corner) | +2.86 ps (+2.7 %) | 1016.30 ps, 0.58 fF (sweep) | 0 | left out, within its bound |
| nor3_2 A rise when !B&!C | bottom | 10 % | 26 | +1.52 ps (+1.0 %) | 204.38 ps, 0.50 fF (tinref-) | -1.07 ps (-1.9 %) | 10.00 ps, 0.50 fF (corner) | 0 | pass |
| nor3_2 A fall when !B&!C | top | 5 % | 28 | -2.87 ps (-1.7 %) | 10.00 ps, 92.48 fF (corner) | -0.37 ps (-0.8 %) | 159.62 ps, 5.42 fF (sweep) | 0 | pass |
| nor3_2 B rise when !A&!C | intermediate | 10 % | 26 | -11.52 ps (-1.0 %) | 10.00 ps, 92.48 fF (corner) | -1.09 ps (-1.9 %) | 14.89 ps, 0.52 fF (sweep) | 0 | pass |
| nor3_2 B fall when !A&!C | top | 5 % | 28 | -2.77 ps (-1.7 %) | 10.00 ps, 92.48 fF (corner) | +0.43 ps (+1.1 %) | 66.44 ps, 13.43 fF (sweep) | 0 | pass |
| nor3_2 C rise when !A&!B | top | 5 % | 26 | -11.18 ps (-1.0 %) | 10.00 ps, 92.48 fF (corner) | -2.09 ps (-2.6 %) | 191.30 ps, 0.94 fF (sweep) | 0 | pass |
| nor3_2 C fall when !A&!B | top | 5 % | 29 | -2.72 ps (-1.7 %) | 10.00 ps, 92.48 fF (corner) | -0.92 ps (-1.0 %) | 552.18 ps, 6.14 fF (sweep) | 0 | pass |
| nand2_1 A rise when B | top | 5 % | 26 | -3.98 ps (-0.5 %) | 1091.70 ps, 35.04 fF (sweep) | +1.44 ps (+1.2 %) | 143.63 ps, 10.31 fF (sweep) | 0 | pass |
| nand2_1 A fall when B | top | 5 % | 27 | +1.13 ps (+4.1 %) | 1500.00 ps, 0.50 fF (corner) | +0.47 ps (+0.9 %) | 61.59 ps, 6.56 fF (sweep) | 0 | pass |
| nand2_1 B rise when A | top | 5 % | 26 | +0.26 ps (+0.6 %) | 48.68 ps, 0.66 fF (sweep) | +4.28 ps (+1.2 %) | 490.01 ps, 30.52 fF (sweep) | 0 | pass |
| nand2_1 B fall when A | bottom | 10 % | 27 | +0.47 ps (+1.7 %) | 38.91 ps, 0.50 fF (tinref-) | +16.03 ps (+2.4 %) | 1234.51 ps, 81.97 fF (sweep) | 0 | pass |
| nor2_1 A rise when !B | bottom | 10 % | 26 | +0.85 ps (+0.9 %) | 128.91 ps, 0.50 fF (tinref-) | +1.42 ps (+1.4 %) | 449.85 ps, 1.87 fF (sweep) | 0 | pass |
| nor2_1 A fall when !B | top | 5 % | 28 | +0.71 ps (+11.8 %) | 1500.00 ps, 0.50 fF (corner) | +1.00 ps (+1.1 %) | 169.04 ps, 17.35 fF (sweep) | 0 | pass |
| nor2_1 B rise when !A | top | 5 % | 26 | -2.98 ps (-0.7 %) | 536.71 ps, 12.50 fF (sweep) | -1.47 ps (-1.2 %) | 309.42 ps, 2.94 fF (sweep) | 0 | pass |
| nor2_1 B fall when !A | top | 5 % | 29 | -4.91 ps (-1.7 %) | 10.00 ps, 86.07 fF (corner) | +1.58 ps (+1.6 %) | 162.72 ps, 19.89 fF (sweep) | 0 | pass |
| a221oi_1 A1 rise when A2&!B1&!B2&!C1 | bottom | 10 % | 26 | -11.88 ps (-1.0 %) | 10.00 ps, 54.94 fF (corner) | -1.25 ps (-2.3 %) | 10.00 ps, 0.50 fF (corner) | 0 | pass |
| a221oi_1 A1 fall when A2&!B1&!B2&!C1 | top | 5 % | 28 | -1.26 ps (-1.0 %) | 762.66 ps, 0.64 fF (sweep) | -0.68 ps (-1.4 %) | 113.95 ps, 2.14 fF (sweep) | 0 | pass |
| a221oi_1 A1 rise when A2&!B1&B2&!C1 | bottom | 10 % | 26 | -13.67 ps (-1.0 %) | 10.00 ps, 54.94 fF (corner) | -1.25 ps (-1.9 %) | 10.00 ps, 0.50 fF (corner) | 0 | pass |
| a221oi_1 A1 fall when A2&!B1&B2&!C1 | top | 5 % | 28 | -0.79 ps (-0.7 %) | 762.66 ps, 0.64 fF (sweep) | -0.59 ps (-1.2 %) | 113.95 ps, 2.14 fF (sweep) | 0 | pass |
| a221oi_1 A1 rise when A2&B1&!B2&!C1 | bottom | 10 % | 26 | -14.01 ps (-1.0 %) | 10.00 ps, 54.94 fF (corner) | -1.48 ps (-1.7 %) | 10.00 ps, 0.50 fF (corner) | 0 | pass |
| a221oi_1 A1 fall when A2&B1&!B2&!C1 | top | 5 % | 28 | -0.83 ps (-0.7 %) | 762.66 ps, 0.64 fF (sweep) | -0.46 ps (-0.7 %) | 214.09 ps, 0.63 fF (sweep) | 0 | pass |
| a221oi_1 A2 rise when A1&!B1&!B2&!C1 | bottom | 10 % | 26 | -12.02 ps (-1.0 %) | 10.00 ps, 54.94 fF (corner) | -1.51 ps (-2.1 %) | 14.99 ps, 0.52 fF (sweep) | 0 | pass |
| a221oi_1 A2 fall when A1&!B1&!B2&!C1 | bottom | 10 % | 28 | -2.79 ps (-2.2 %) | 1500.00 ps, 0.50 fF (corner) | +12.21 ps (+2.2 %) | 1500.00 ps, 54.94 fF (corner) | 0 | pass |
| a221oi_1 A2 rise when A1&!B1&B2&!C1 | bottom | 10 % | 26 | -13.82 ps (-1.0 %) | 10.00 ps, 54.94 fF (corner) | -1.50 ps (-1.7 %) | 14.99 ps, 0.52 fF (sweep) | 0 | pass |
| a221oi_1 A2 fall when A1&!B1&B2&!C1 | bottom | 10 % | 28 | -2.59 ps (-1.9 %) | 907.06 ps, 1.45 fF (sweep) | +12.06 ps (+2.1 %) | 1500.00 ps, 54.94 fF (corner) | 0 | pass |
| a221oi_1 A2 rise when A1&B1&!B2&!C1 | bottom | 10 % | 26 | -14.16 ps (-1.0 %) | 10.00 ps, 54.94 fF (corner) | +3.59 ps (+1.8 %) | 1500.00 ps, 0.50 fF (corner) | 0 | pass |
| a221oi_1 A2 fall when A1&B1&!B2&!C1 | bottom | 10 % | 28 | -2.16 ps (-1.9 %) | 1500.00 ps, 0.50 fF (corner) | +2.31 ps (+2.1 %) | 314.77 ps, 6.76 fF (sweep) | 0 | pass |
| a221oi_1 B1 rise when !A1&!A2&B2&!C1 | intermediate | 10 % | 26 | +1.11 ps (+0.8 %) | 201.70 ps, 0.50 fF (tinref+) | -0.76 ps (-1.5 %) | 10.00 ps, 0.50 fF (corner) | 0 | pass |
| a221oi_1 B1 fall when !A1&!A2&B2&!C1 | top | 5 % | 28 | +0.62 ps (+1.2 %) | 1500.00 ps, 0.50 fF (corner) | -0.51 ps (-1.9 %) | 74.57 ps, 0.75 fF (sweep) | 0 | pass |
| a221oi_1 B1 rise when !A1&A2&B2&!C1 | intermediate | 10 % | 26 | -13.73 ps (-1.0 %) | 10.00 ps, 54.94 fF (corner) | -1.24 ps (-1.9 %) | 10.00 ps, 0.50 fF (corner) | 0 | pass |
| a221oi_1 B1 fall when !A1&A2&B2&!C1 | top | 5 % | 28 | +0.56 ps (+1.1 %) | 1500.00 ps, 0.50 fF (corner) | -0.51 ps (-1.9 %) | 74.57 ps, 0.75 fF (sweep) | 0 | pass |
| a221oi_1 B1 rise when A1&!A2&B2&!C1 | intermediate | 10 % | 26 | -14.08 ps (-1.0 %) | 10.00 ps, 54.94 fF (corner) | -1.47 ps (-1.7 %) | 10.00 ps, 0.50 fF (corner) | 0 | pass |
| a221oi_1 B1 fall when A1&!A2&B2&!C1 | top | 5 % | 28 | +0.27 ps (+0.9 %) | 27.07 ps, 0.50 fF (tinref+) | +0.31 ps (+1.2 %) | 27.07 ps, 0.50 fF (tinref+) | 0 | pass |
| a221oi_1 B2 rise when !A1&!A2&B1&!C1 | intermediate | 10 % | 26 | -8.17 ps (-0.7 %) | 10.00 ps, 54.94 fF (corner) | -1.00 ps (-1.4 %) | 125.99 ps, 0.50 fF (tinref-) | 0 | pass |
| a221oi_1 B2 fall when !A1&!A2&B1&!C1 | bottom | 10 % | 28 | -1.38 ps (-2.1 %) | 1500.00 ps, 0.50 fF (corner) | +0.83 ps (+2.2 %) | 117.92 ps, 2.12 fF (sweep) | 0 | pass |
| a221oi_1 B2 rise when !A1&A2&B1&!C1 | intermediate | 10 % | 26 | -13.89 ps (-1.0 %) | 10.00 ps, 54.94 fF (corner) | -1.48 ps (-1.7 %) | 10.00 ps, 0.50 fF (corner) | 0 | pass |
| a221oi_1 B2 fall when !A1&A2&B1&!C1 | bottom | 10 % | 28 | -1.45 ps (-2.2 %) | 1500.00 ps, 0.50 fF (corner) | +0.82 ps (+2.2 %) | 117.92 ps, 2.12 fF (sweep) | 0 | pass |
| a221oi_1 B2 rise when A1&!A2&B1&!C1 | intermediate | 10 % | 26 | -14.24 ps (-1.0 %) | 10.00 ps, 54.94 fF (corner) | -1.62 ps (-1.5 %) | 10.00 ps, 0.50 fF (corner) | 0 | pass |
| a221oi_1 B2 fall when A1&!A2&B1&!C1 | bottom | 10 % | 28 | -1.61 ps (-2.3 %) | 1500.00 ps, 0.50 fF (corner) | +12.02 ps (+2.1 %) | 1500.00 ps, 54.94 fF (corner) | 0 | pass |
| a221oi_1 C1 rise when !A1&!A2&!B1&!B2 | top | 5 % | 26 | -7.16 ps (-0.8 %) | 10.00 ps, 54.94 fF (corner) | -1.44 ps (-1.3 %) | 15.51 ps, 3.94 fF (sweep) | 0 | pass |
| a221oi_1 C1 fall when !A1&!A2&!B1&!B2 | top | 5 % | 29 | +0.86 ps (+2.3 %) | 1274.84 ps, 2.34 fF (sweep) | +1.65 ps (+1.0 %) | 247.69 ps, 32.98 fF (sweep) | 0 | pass |
| a221oi_1 C1 rise when !A1&!A2&!B1&B2 | top | 5 % | 26 | -7.86 ps (-0.7 %) | 10.00 ps, 54.94 fF (corner) | -0.92 ps (-1.3 %) | 29.88 ps, 1.36 fF (sweep) | 0 | pass |
| a221oi_1 C1 fall when !A1&!A2&!B1&B2 | top | 5 % | 29 | +0.83 ps (+2.3 %) | 1274.84 ps, 2.34 fF (sweep) | +1.65 ps (+1.0 %) | 247.69 ps, 32.98 fF (sweep) | 0 | pass |
| a221oi_1 C1 rise when !A1&!A2&B1&!B2 | top | 5 % | 26 | -8.09 ps (-0.7 %) | 10.00 ps, 54.94 fF (corner) | -1.28 ps (-1.5 %) | 208.21 ps, 0.50 fF (tinref+) | 0 | pass |
| a221oi_1 C1 fall when !A1&!A2&B1&!B2 | top | 5 % | 29 | -3.23 ps (-1.7 %) | 10.00 ps, 54.94 fF (corner) | +0.47 ps (+3.4 %) | 15.44 ps, 1.35 fF (sweep) | 0 | pass |
| a221oi_1 C1 rise when !A1&A2&!B1&!B2 | top | 5 % | 26 | +0.84 ps (+1.3 %) | 67.35 ps, 0.82 fF (sweep) | -2.92 ps (-1.7 %) | 11.56 ps, 5.09 fF (sweep) | 0 | pass |
| a221oi_1 C1 fall when !A1&A2&!B1&!B2 | top | 5 % | 29 | +0.82 ps (+2.3 %) | 1274.84 ps, 2.34 fF (sweep) | +1.65 ps (+1.0 %) | 247.69 ps, 32.98 fF (sweep) | 0 | pass |
| a221oi_1 C1 rise when !A1&A2&!B1&B2 | top | 5 % | 26 | -13.31 ps (-1.0 %) | 10.00 ps, 54.94 fF (corner) | -1.40 ps (-1.6 %) | 29.88 ps, 1.36 fF (sweep) | 0 | pass |
| a221oi_1 C1 fall when !A1&A2&!B1&B2 | top | 5 % | 29 | +0.80 ps (+2.2 %) | 1274.84 ps, 2.34 fF (sweep) | +1.65 ps (+1.0 %) | 247.69 ps, 32.98 fF (sweep) | 0 | pass |
| a221oi_1 C1 rise when !A1&A2&B1&!B2 | top | 5 % | 26 | -13.66 ps (-1.0 %) | 10.00 ps, 54.94 fF (corner) | -2.07 ps (-2.0 %) | 249.58 ps, 0.50 fF (tinref+) | 0 | pass |
| a221oi_1 C1 fall when !A1&A2&B1&!B2 | top | 5 % | 29 | -3.23 ps (-1.7 %) | 10.00 ps, 54.94 fF (corner) | +0.45 ps (+3.3 %) | 15.44 ps, 1.35 fF (sweep) | 0 | pass |
| a221oi_1 C1 rise when A1&!A2&!B1&!B2 | top | 5 % | 26 | -11.61 ps (-1.1 %) | 10.00 ps, 54.94 fF (corner) | -2.59 ps (-1.6 %) | 15.51 ps, 3.94 fF (sweep) | 0 | pass |
| a221oi_1 C1 fall when A1&!A2&!B1&!B2 | top | 5 % | 29 | -3.18 ps (-1.7 %) | 10.00 ps, 54.94 fF (corner) | +0.47 ps (+3.4 %) | 15.44 ps, 1.35 fF (sweep) | 0 | pass |
| a221oi_1 C1 rise when A1&!A2&!B1&B2 | top | 5 % | 26 | -13.66 ps (-1.0 %) | 10.00 ps, 54.94 fF (corner) | -2.07 ps (-2.0 %) | 249.58 ps, 0.50 fF (tinref+) | 0 | pass |
| a221oi_1 C1 fall when A1&!A2&!B1&B2 | top | 5 % | 29 | -3.23 ps (-1.7 %) | 10.00 ps, 54.94 fF (corner) | +0.45 ps (+3.3 %) | 15.44 ps, 1.35 fF (sweep) | 0 | pass |
| a221oi_1 C1 rise when A1&!A2&B1&!B2 | top | 5 % | 26 | -14.01 ps (-1.0 %) | 10.00 ps, 54.94 fF (corner) | -3.40 ps (-2.6 %) | 352.52 ps, 0.52 fF (sweep) | 0 | pass |
| a221oi_1 C1 fall when A1&!A2&B1&!B2 | top | 5 % | 29 | -3.25 ps (-1.7 %) | 10.00 ps, 54.94 fF (corner) | +0.62 ps (+3.3 %) | 15.44 ps, 1.35 fF (sweep) | 0 | pass |
| a221oi_1 A1 rise default group | default | 10 % | 30 | -14.01 ps (-1.0 %) | 10.00 ps, 54.94 fF (corner) | -1.61 ps (-1.8 %) | 203.57 ps, 0.50 fF (tinref-) | 0 | pass |
| a221oi_1 A1 fall default group | default | 5 % | 36 | -1.26 ps (-1.0 %) | 762.66 ps, 0.64 fF (sweep) | -0.46 ps (-0.7 %) | 214.09 ps, 0.63 fF (sweep) | 0 | pass |
| a221oi_1 A2 rise default group | default | 10 % | 30 | -14.16 ps (-1.0 %) | 10.00 ps, 54.94 fF (corner) | +3.59 ps (+1.8 %) | 1500.00 ps, 0.50 fF (corner) | 0 | pass |
| a221oi_1 A2 fall default group | default | 10 % | 36 | -2.79 ps (-2.2 %) | 1500.00 ps, 0.50 fF (corner) | +2.31 ps (+2.1 %) | 314.77 ps, 6.76 fF (sweep) | 0 | pass |
| a221oi_1 B1 rise default group | default | 10 % | 30 | -14.08 ps (-1.0 %) | 10.00 ps, 54.94 fF (corner) | -1.47 ps (-1.7 %) | 10.00 ps, 0.50 fF (corner) | 0 | pass |
| a221oi_1 B1 fall default group | default | 5 % | 36 | +0.27 ps (+0.9 %) | 27.07 ps, 0.50 fF (tinref+) | +0.31 ps (+1.2 %) | 27.07 ps, 0.50 fF (tinref+) | 0 | pass |
| a221oi_1 B2 rise default group | default | 10 % | 30 | -14.24 ps (-1.0 %) | 10.00 ps, 54.94 fF (corner) | -1.62 ps (-1.5 %) | 10.00 ps, 0.50 fF (corner) | 0 | pass |
| a221oi_1 B2 fall default group | default | 10 % | 36 | -1.61 ps (-2.3 %) | 1500.00 ps, 0.50 fF (corner) | +12.02 ps (+2.1 %) | 1500.00 ps, 54.94 fF (corner) | 0 | pass |
| a221oi_1 C1 rise default group | default | 5 % | 42 | -14.01 ps (-1.0 %) | 10.00 ps, 54.94 fF (corner) | -3.40 ps (-2.6 %) | 352.52 ps, 0.52 fF (sweep) | 0 | pass |
| a221oi_1 C1 fall default group | default | 5 % | 61 | -3.25 ps (-1.7 %) | 10.00 ps, 54.94 fF (corner) | +0.62 ps (+3.3 %) | 15.44 ps, 1.35 fF (sweep) | 0 | pass |
| o311ai_1 A1 rise when !A2&!A3&B1&C1 | bottom | 10 % | 26 | -12.15 ps (-1.0 %) | 10.00 ps, 45.79 fF (corner) | -1.87 ps (-1.7 %) | 10.00 ps, 0.50 fF (corner) | 0 | pass |
| o311ai_1 A1 fall when !A2&!A3&B1&C1 | bottom | 10 % | 28 | -3.43 ps (-2.1 %) | 1423.74 ps, 1.54 fF (sweep) | +3.18 ps (+1.7 %) | 719.31 ps, 10.02 fF (sweep) | 0 | pass |
| o311ai_1 A2 rise when !A1&!A3&B1&C1 | intermediate | 10 % | 26 | -12.23 ps (-1.0 %) | 10.00 ps, 45.79 fF (corner) | -1.86 ps (-1.7 %) | 10.00 ps, 0.50 fF (corner) | 0 | pass |
| o311ai_1 A2 fall when !A1&!A3&B1&C1 | bottom | 10 % | 28 | -2.00 ps (-2.0 %) | 1500.00 ps, 0.50 fF (corner) | +1.37 ps (+1.9 %) | 312.43 ps, 3.12 fF (sweep) | 0 | pass |
| o311ai_1 A3 rise when !A1&!A2&B1&C1 | top | 5 % | 26 | -11.90 ps (-1.0 %) | 10.00 ps, 45.79 fF (corner) | -1.85 ps (-1.7 %) | 10.00 ps, 0.50 fF (corner) | 0 | pass |
| o311ai_1 A3 fall when !A1&!A2&B1&C1 | bottom | 10 % | 28 | -1.18 ps (-2.9 %) | 1500.00 ps, 0.50 fF (corner) | +1.35 ps (+1.6 %) | 327.64 ps, 4.95 fF (sweep) | 0 | pass |
| o311ai_1 B1 rise when !A1&!A2&A3&C1 | top | 5 % | 28 | +0.34 ps (+0.5 %) | 75.38 ps, 2.61 fF (sweep) | +0.50 ps (+1.1 %) | 75.38 ps, 2.61 fF (sweep) | 0 | pass |
| o311ai_1 B1 fall when !A1&!A2&A3&C1 | intermediate | 10 % | 28 | -0.85 ps (-1.3 %) | 616.92 ps, 0.58 fF (sweep) | -0.32 ps (-1.3 %) | 67.98 ps, 0.50 fF (tinref+) | 0 | pass |
| o311ai_1 B1 rise when !A1&A2&!A3&C1 | top | 5 % | 28 | +0.23 ps (+0.5 %) | 38.74 ps, 0.50 fF (tinref+) | +0.71 ps (+0.8 %) | 291.66 ps, 0.64 fF (sweep) | 0 | pass |
| o311ai_1 B1 fall when !A1&A2&!A3&C1 | intermediate | 10 % | 28 | -1.50 ps (-1.4 %) | 616.92 ps, 0.58 fF (sweep) | +0.86 ps (+1.0 %) | 616.92 ps, 0.58 fF (sweep) | 0 | pass |
| o311ai_1 B1 rise when !A1&A2&A3&C1 | top | 5 % | 28 | +0.20 ps (+0.5 %) | 38.64 ps, 0.50 fF (tinref+) | +0.49 ps (+1.0 %) | 75.38 ps, 2.61 fF (sweep) | 0 | pass |
| o311ai_1 B1 fall when !A1&A2&A3&C1 | intermediate | 10 % | 28 | +0.55 ps (+1.5 %) | 53.82 ps, 0.50 fF (tinref-) | +7.78 ps (+1.4 %) | 1500.00 ps, 45.79 fF (corner) | 0 | pass |
| o311ai_1 B1 rise when A1&!A2&!A3&C1 | top | 5 % | 28 | +0.23 ps (+0.5 %) | 38.74 ps, 0.50 fF (tinref+) | +1.26 ps (+0.8 %) | 678.29 ps, 1.03 fF (sweep) | 0 | pass |
| o311ai_1 B1 fall when A1&!A2&!A3&C1 | intermediate | 10 % | 28 | -2.01 ps (-1.5 %) | 616.92 ps, 0.58 fF (sweep) | -0.50 ps (-1.4 %) | 10.00 ps, 0.50 fF (corner) | 0 | pass |
| o311ai_1 B1 rise when A1&!A2&A3&C1 | top | 5 % | 28 | +0.20 ps (+0.5 %) | 38.64 ps, 0.50 fF (tinref+) | +0.49 ps (+1.0 %) | 75.38 ps, 2.61 fF (sweep) | 0 | pass |
| o311ai_1 B1 fall when A1&!A2&A3&C1 | intermediate | 10 % | 28 | +0.55 ps (+1.5 %) | 53.82 ps, 0.50 fF (tinref-) | +7.78 ps (+1.4 %) | 1500.00 ps, 45.79 fF (corner) | 0 | pass |
| o311ai_1 B1 rise when A1&A2&!A3&C1 | top | 5 % | 28 | +0.23 ps (+0.5 %) | 38.74 ps, 0.50 fF (tinref+) | +0.71 ps (+0.8 %) | 291.66 ps, 0.64 fF (sweep) | 0 | pass |
| o311ai_1 B1 fall when A1&A2&!A3&C1 | intermediate | 10 % | 28 | -1.24 ps (-1.5 %) | 1500.00 ps, 0.50 fF (corner) | +0.57 ps (+1.6 %) | 134.38 ps, 0.87 fF (sweep) | 0 | pass |
| o311ai_1 B1 rise when A1&A2&A3&C1 | top | 5 % | 28 | +0.20 ps (+0.5 %) | 38.64 ps, 0.50 fF (tinref+) | +0.49 ps (+1.0 %) | 75.38 ps, 2.61 fF (sweep) | 0 | pass |
| o311ai_1 B1 fall when A1&A2&A3&C1 | intermediate | 10 % | 28 | +0.57 ps (+1.6 %) | 52.01 ps, 0.50 fF (tinref+) | +8.77 ps (+1.6 %) | 1500.00 ps, 45.79 fF (corner) | 0 | pass |
| o311ai_1 C1 rise when !A1&!A2&A3&B1 | top | 5 % | 28 | +0.24 ps (+0.4 %) | 92.28 ps, 0.66 fF (sweep) | +0.70 ps (+0.8 %) | 187.44 ps, 5.90 fF (sweep) | 0 | pass |
| o311ai_1 C1 fall when !A1&!A2&A3&B1 | top | 5 % | 28 | +1.23 ps (+17.9 %) | 1500.00 ps, 0.50 fF (corner) | -1.13 ps (-4.2 %) | 61.92 ps, 0.70 fF (sweep) | 0 | pass |
| o311ai_1 C1 rise when !A1&A2&!A3&B1 | top | 5 % | 28 | +0.31 ps (+0.5 %) | 92.28 ps, 0.66 fF (sweep) | +0.74 ps (+0.7 %) | 187.44 ps, 5.90 fF (sweep) | 0 | pass |
| o311ai_1 C1 fall when !A1&A2&!A3&B1 | top | 5 % | 28 | +0.61 ps (+0.8 %) | 1500.00 ps, 0.50 fF (corner) | -1.03 ps (-1.4 %) | 167.04 ps, 3.36 fF (sweep) | 0 | pass |
| o311ai_1 C1 rise when !A1&A2&A3&B1 | top | 5 % | 28 | +0.24 ps (+0.4 %) | 92.28 ps, 0.66 fF (sweep) | +0.69 ps (+0.8 %) | 187.44 ps, 5.90 fF (sweep) | 0 | pass |
| o311ai_1 C1 fall when !A1&A2&A3&B1 | top | 5 % | 29 | +1.25 ps (+45.0 %) | 1500.00 ps, 0.50 fF (corner) | -0.75 ps (-1.5 %) | 113.25 ps, 2.92 fF (sweep) | 0 | pass |
| o311ai_1 C1 rise when A1&!A2&!A3&B1 | top | 5 % | 28 | +0.31 ps (+0.5 %) | 92.28 ps, 0.66 fF (sweep) | +1.85 ps (+0.7 %) | 555.80 ps, 15.23 fF (sweep) | 0 | pass |
| o311ai_1 C1 fall when A1&!A2&!A3&B1 | top | 5 % | 28 | -0.94 ps (-0.8 %) | 167.04 ps, 3.36 fF (sweep) | -0.80 ps (-1.4 %) | 124.52 ps, 1.90 fF (sweep) | 0 | pass |
| o311ai_1 C1 rise when A1&!A2&A3&B1 | top | 5 % | 28 | +0.24 ps (+0.4 %) | 92.28 ps, 0.66 fF (sweep) | +0.69 ps (+0.8 %) | 187.44 ps, 5.90 fF (sweep) | 0 | pass |
| o311ai_1 C1 fall when A1&!A2&A3&B1 | top | 5 % | 29 | +1.25 ps (+45.0 %) | 1500.00 ps, 0.50 fF (corner) | -0.75 ps (-1.5 %) | 113.25 ps, 2.92 fF (sweep) | 0 | pass |
| o311ai_1 C1 rise when A1&A2&!A3&B1 | top | 5 % | 28 | +0.31 ps (+0.5 %) | 92.28 ps, 0.66 fF (sweep) | +0.74 ps (+0.7 %) | 187.44 ps, 5.90 fF (sweep) | 0 | pass |
| o311ai_1 C1 fall when A1&A2&!A3&B1 | top | 5 % | 28 | +0.43 ps (+1.1 %) | 36.35 ps, 0.60 fF (sweep) | -0.63 ps (-0.9 %) | 167.04 ps, 3.36 fF (sweep) | 0 | pass |
| o311ai_1 C1 rise when A1&A2&A3&B1 | top | 5 % | 28 | +0.24 ps (+0.4 %) | 92.28 ps, 0.66 fF (sweep) | +0.69 ps (+0.8 %) | 187.44 ps, 5.90 fF (sweep) | 0 | pass |
| o311ai_1 C1 fall when A1&A2&A3&B1 | top | 5 % | 29 | +1.22 ps (+20.1 %) | 1500.00 ps, 0.50 fF (corner) | -0.68 ps (-1.4 %) | 113.25 ps, 2.92 fF (sweep) | 0 | pass |
| o311ai_1 B1 rise default group | default | 5 % | 52 | +0.23 ps (+0.5 %) | 38.74 ps, 0.50 fF (tinref+) | +1.26 ps (+0.8 %) | 678.29 ps, 1.03 fF (sweep) | 0 | pass |
| o311ai_1 B1 fall default group | default | 10 % | 52 | -2.01 ps (-1.5 %) | 616.92 ps, 0.58 fF (sweep) | -0.57 ps (-1.6 %) | 53.82 ps, 0.50 fF (tinref-) | 0 | pass |
| o311ai_1 C1 rise default group | default | 5 % | 52 | +0.31 ps (+0.5 %) | 92.28 ps, 0.66 fF (sweep) | +1.85 ps (+0.7 %) | 555.80 ps, 15.23 fF (sweep) | 0 | pass |
| o311ai_1 C1 fall default group | default | 5 % | 52 | -0.94 ps (-0.8 %) | 167.04 ps, 3.36 fF (sweep) | -0.59 ps (-1.7 %) | 52.54 ps, 0.50 fF (tinref-) | 0 | pass |
| a2111oi_2 A1 rise when A2&!B1&!C1&!D1 | bottom | 10 % | 26 | -12.29 ps (-8.3 %) | 10.00 ps, 0.50 fF (corner) | +5.28 ps (+3.1 %) | 1405.66 ps, 0.53 fF (sweep) | 0 | left out, within its bound |
| a2111oi_2 A1 fall when A2&!B1&!C1&!D1 | top | 5 % | 28 | +0.49 ps (+1.0 %) | 20.24 ps, 6.94 fF (sweep) | -0.63 ps (-1.3 %) | 125.49 ps, 2.82 fF (sweep) | 0 | pass |
| a2111oi_2 A2 rise when A1&!B1&!C1&!D1 | bottom | 10 % | 26 | -12.67 ps (-6.9 %) | 10.00 ps, 0.50 fF (corner) | +5.51 ps (+2.8 %) | 1500.00 ps, 0.50 fF (corner) | 0 | left out, within its bound |
| a2111oi_2 A2 fall when A1&!B1&!C1&!D1 | bottom | 10 % | 28 | -3.59 ps (-2.1 %) | 1451.29 ps, 4.18 fF (sweep) | +5.51 ps (+2.0 %) | 737.99 ps, 48.48 fF (sweep) | 0 | pass |
| a2111oi_2 B1 rise when !A1&!A2&!C1&!D1 | intermediate | 10 % | 26 | +1.62 ps (+0.8 %) | 280.15 ps, 0.50 fF (tinref-) | -1.45 ps (-1.9 %) | 10.00 ps, 0.50 fF (corner) | 0 | pass |
| a2111oi_2 B1 fall when !A1&!A2&!C1&!D1 | top | 5 % | 28 | -1.91 ps (-1.7 %) | 10.00 ps, 56.77 fF (corner) | -0.41 ps (-1.1 %) | 179.02 ps, 1.39 fF (sweep) | 0 | pass |
| a2111oi_2 B1 rise when !A1&A2&!C1&!D1 | intermediate | 10 % | 26 | -9.99 ps (-1.0 %) | 10.00 ps, 56.77 fF (corner) | -2.04 ps (-2.2 %) | 10.00 ps, 0.50 fF (corner) | 0 | pass |
| a2111oi_2 B1 fall when !A1&A2&!C1&!D1 | top | 5 % | 28 | -1.90 ps (-1.7 %) | 10.00 ps, 56.77 fF (corner) | -0.42 ps (-1.1 %) | 179.02 ps, 1.39 fF (sweep) | 0 | pass |
| a2111oi_2 B1 rise when A1&!A2&!C1&!D1 | intermediate | 10 % | 26 | -10.47 ps (-1.0 %) | 10.00 ps, 56.77 fF (corner) | -2.28 ps (-1.9 %) | 10.00 ps, 0.50 fF (corner) | 0 | pass |
| a2111oi_2 B1 fall when A1&!A2&!C1&!D1 | top | 5 % | 28 | -1.90 ps (-1.7 %) | 10.00 ps, 56.77 fF (corner) | +0.54 ps (+3.2 %) | 14.30 ps, 0.50 fF (tinref+) | 0 | pass |
| a2111oi_2 C1 rise when !A1&!A2&!B1&!D1 | intermediate | 10 % | 26 | -6.94 ps (-0.8 %) | 10.00 ps, 56.77 fF (corner) | -1.42 ps (-1.8 %) | 10.00 ps, 0.50 fF (corner) | 0 | pass |
| a2111oi_2 C1 fall when !A1&!A2&!B1&!D1 | top | 5 % | 28 | -1.78 ps (-1.6 %) | 10.00 ps, 56.77 fF (corner) | +0.95 ps (+1.0 %) | 165.88 ps, 34.88 fF (sweep) | 0 | pass |
| a2111oi_2 C1 rise when !A1&A2&!B1&!D1 | intermediate | 10 % | 26 | -9.51 ps (-1.0 %) | 10.00 ps, 56.77 fF (corner) | -2.00 ps (-2.2 %) | 10.00 ps, 0.50 fF (corner) | 0 | pass |
| a2111oi_2 C1 fall when !A1&A2&!B1&!D1 | top | 5 % | 28 | -1.79 ps (-1.7 %) | 10.00 ps, 56.77 fF (corner) | +0.96 ps (+1.0 %) | 165.88 ps, 34.88 fF (sweep) | 0 | pass |
| a2111oi_2 C1 rise when A1&!A2&!B1&!D1 | intermediate | 10 % | 26 | -9.99 ps (-1.0 %) | 10.00 ps, 56.77 fF (corner) | -2.28 ps (-1.9 %) | 10.00 ps, 0.50 fF (corner) | 0 | pass |
| a2111oi_2 C1 fall when A1&!A2&!B1&!D1 | top | 5 % | 28 | -1.80 ps (-1.7 %) | 10.00 ps, 56.77 fF (corner) | +0.47 ps (+1.2 %) | 67.42 ps, 11.08 fF (sweep) | 0 | pass |
| a2111oi_2 D1 rise when !A1&!A2&!B1&!C1 | top | 5 % | 26 | -0.60 ps (-1.1 %) | 10.00 ps, 0.50 fF (corner) | -1.26 ps (-1.7 %) | 10.00 ps, 0.50 fF (corner) | 0 | pass |
| a2111oi_2 D1 fall when !A1&!A2&!B1&!C1 | top | 5 % | 29 | -1.76 ps (-1.7 %) | 10.00 ps, 56.77 fF (corner) | -0.79 ps (-0.9 %) | 524.02 ps, 5.70 fF (sweep) | 0 | pass |
| a2111oi_2 D1 rise when !A1&A2&!B1&!C1 | top | 5 % | 26 | +0.98 ps (+1.5 %) | 11.96 ps, 1.08 fF (sweep) | -5.73 ps (-1.6 %) | 14.58 ps, 13.42 fF (sweep) | 0 | pass |
| a2111oi_2 D1 fall when !A1&A2&!B1&!C1 | top | 5 % | 29 | -1.76 ps (-1.7 %) | 10.00 ps, 56.77 fF (corner) | -0.60 ps (-0.9 %) | 415.89 ps, 3.37 fF (sweep) | 0 | pass |
| a2111oi_2 D1 rise when A1&!A2&!B1&!C1 | top | 5 % | 26 | +1.66 ps (+1.1 %) | 160.54 ps, 0.80 fF (sweep) | -3.32 ps (-2.4 %) | 336.92 ps, 0.50 fF (tinref+) | 0 | pass |
| a2111oi_2 D1 fall when A1&!A2&!B1&!C1 | top | 5 % | 29 | -1.76 ps (-1.7 %) | 10.00 ps, 56.77 fF (corner) | +0.42 ps (+4.1 %) | 13.53 ps, 0.71 fF (sweep) | 0 | pass |
| a2111oi_2 B1 rise default group | default | 10 % | 30 | -10.47 ps (-1.0 %) | 10.00 ps, 56.77 fF (corner) | -2.45 ps (-1.9 %) | 280.15 ps, 0.50 fF (tinref-) | 0 | pass |
| a2111oi_2 B1 fall default group | default | 5 % | 36 | -1.90 ps (-1.7 %) | 10.00 ps, 56.77 fF (corner) | +0.54 ps (+3.2 %) | 14.30 ps, 0.50 fF (tinref+) | 0 | pass |
| a2111oi_2 C1 rise default group | default | 10 % | 30 | -9.99 ps (-1.0 %) | 10.00 ps, 56.77 fF (corner) | -2.28 ps (-1.9 %) | 10.00 ps, 0.50 fF (corner) | 0 | pass |
| a2111oi_2 C1 fall default group | default | 5 % | 36 | -1.80 ps (-1.7 %) | 10.00 ps, 56.77 fF (corner) | +0.47 ps (+1.2 %) | 67.42 ps, 11.08 fF (sweep) | 0 | pass |
| a2111oi_2 D1 rise default group | default | 5 % | 30 | +1.66 ps (+1.1 %) | 160.54 ps, 0.80 fF (sweep) | -3.32 ps (-2.4 %) | 336.92 ps, 0.50 fF (tinref+) | 0 | pass |
| a2111oi_2 D1 fall default group | default | 5 % | 37 | -1.76 ps (-1.7 %) | 10.00 ps, 56.77 fF (corner) | +0.42 ps (+4.1 %) | 13.53 ps, 0.71 fF (sweep) | 0 | pass |

Signed error over its bound, counted per bin, for the written tables:

| arc | figure | < -1 | -1..-0.5 | -0.5..-0.25 | -0.25..0 | 0..0.25 | 0.25..0.5 | 0.5..1 | > 1 |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|
| inv_8 A rise when - | delay | 0 | 0 | 0 | 11 | 15 | 0 | 0 | 0 |
| inv_8 A rise when - | transition | 0 | 0 | 0 | 6 | 19 | 1 | 0 | 0 |
| inv_8 A fall when - | delay | 0 | 0 | 2 | 6 | 19 | 2 | 0 | 0 |
| inv_8 A fall when - | transition | 0 | 0 | 1 | 16 | 11 | 1 | 0 | 0 |
| nand4_1 A rise when B&C&D | delay | 0 | 0 | 0 | 12 | 14 | 0 | 0 | 0 |
| nand4_1 A rise when B&C&D | transition | 0 | 0 | 0 | 3 | 23 | 0 | 0 | 0 |
| nand4_1 A fall when B&C&D | delay | 0 | 0 | 0 | 13 | 9 | 3 | 1 | 0 |
| nand4_1 A fall when B&C&D | transition | 0 | 0 | 1 | 23 | 2 | 0 | 0 | 0 |
| nand4_1 B rise when A&C&D | delay | 0 | 0 | 0 | 11 | 15 | 0 | 0 | 0 |
| nand4_1 B rise when A&C&D | transition | 0 | 0 | 0 | 0 | 26 | 0 | 0 | 0 |
| nand4_1 B fall when A&C&D | delay | 0 | 0 | 0 | 18 | 8 | 0 | 0 | 0 |
| nand4_1 B fall when A&C&D | transition | 0 | 0 | 0 | 19 | 7 | 0 | 0 | 0 |
| nand4_1 C rise when A&B&D | delay | 0 | 0 | 0 | 10 | 16 | 0 | 0 | 0 |
| nand4_1 C rise when A&B&D | transition | 0 | 0 | 0 | 0 | 26 | 0 | 0 | 0 |
| nand4_1 C fall when A&B&D | delay | 0 | 0 | 0 | 15 | 11 | 0 | 0 | 0 |
| nand4_1 C fall when A&B&D | transition | 0 | 0 | 0 | 18 | 8 | 0 | 0 | 0 |
| nand4_1 D rise when A&B&C | delay | 0 | 0 | 0 | 3 | 23 | 0 | 0 | 0 |
| nand4_1 D rise when A&B&C | transition | 0 | 0 | 0 | 2 | 24 | 0 | 0 | 0 |
| nand4_1 D fall when A&B&C | delay | 0 | 2 | 2 | 19 | 3 | 0 | 0 | 0 |
| nand4_1 D fall when A&B&C | transition | 0 | 0 | 0 | 20 | 5 | 1 | 0 | 0 |
| nor3_2 A rise when !B&!C | delay | 0 | 0 | 0 | 14 | 12 | 0 | 0 | 0 |
| nor3_2 A rise when !B&!C | transition | 0 | 0 | 0 | 22 | 4 | 0 | 0 | 0 |
| nor3_2 A fall when !B&!C | delay | 0 | 0 | 2 | 15 | 11 | 0 | 0 | 0 |
| nor3_2 A fall when !B&!C | transition | 0 | 0 | 0 | 9 | 19 | 0 | 0 | 0 |
| nor3_2 B rise when !A&!C | delay | 0 | 0 | 0 | 21 | 5 | 0 | 0 | 0 |
| nor3_2 B rise when !A&!C | transition | 0 | 0 | 0 | 24 | 2 | 0 | 0 | 0 |
| nor3_2 B fall when !A&!C | delay | 0 | 0 | 1 | 11 | 13 | 3 | 0 | 0 |
| nor3_2 B fall when !A&!C | transition | 0 | 0 | 0 | 8 | 20 | 0 | 0 | 0 |
| nor3_2 C rise when !A&!B | delay | 0 | 0 | 0 | 15 | 11 | 0 | 0 | 0 |
| nor3_2 C rise when !A&!B | transition | 0 | 1 | 15 | 10 | 0 | 0 | 0 | 0 |
| nor3_2 C fall when !A&!B | delay | 0 | 0 | 2 | 5 | 21 | 1 | 0 | 0 |
| nor3_2 C fall when !A&!B | transition | 0 | 0 | 0 | 14 | 15 | 0 | 0 | 0 |
| nand2_1 A rise when B | delay | 0 | 0 | 0 | 13 | 13 | 0 | 0 | 0 |
| nand2_1 A rise when B | transition | 0 | 0 | 0 | 3 | 23 | 0 | 0 | 0 |
| nand2_1 A fall when B | delay | 0 | 0 | 0 | 6 | 19 | 1 | 1 | 0 |
| nand2_1 A fall when B | transition | 0 | 0 | 0 | 11 | 16 | 0 | 0 | 0 |
| nand2_1 B rise when A | delay | 0 | 0 | 0 | 10 | 16 | 0 | 0 | 0 |
| nand2_1 B rise when A | transition | 0 | 0 | 0 | 1 | 25 | 0 | 0 | 0 |
| nand2_1 B fall when A | delay | 0 | 0 | 0 | 7 | 20 | 0 | 0 | 0 |
| nand2_1 B fall when A | transition | 0 | 0 | 0 | 0 | 27 | 0 | 0 | 0 |
| nor2_1 A rise when !B | delay | 0 | 0 | 0 | 12 | 14 | 0 | 0 | 0 |
| nor2_1 A rise when !B | transition | 0 | 0 | 0 | 19 | 7 | 0 | 0 | 0 |
| nor2_1 A fall when !B | delay | 0 | 0 | 2 | 10 | 15 | 1 | 0 | 0 |
| nor2_1 A fall when !B | transition | 0 | 0 | 0 | 7 | 21 | 0 | 0 | 0 |
| nor2_1 B rise when !A | delay | 0 | 0 | 0 | 23 | 3 | 0 | 0 | 0 |
| nor2_1 B rise when !A | transition | 0 | 0 | 0 | 26 | 0 | 0 | 0 | 0 |
| nor2_1 B fall when !A | delay | 0 | 0 | 3 | 5 | 19 | 2 | 0 | 0 |
| nor2_1 B fall when !A | transition | 0 | 0 | 0 | 14 | 14 | 1 | 0 | 0 |
| a221oi_1 A1 rise when A2&!B1&!B2&!C1 | delay | 0 | 0 | 0 | 14 | 12 | 0 | 0 | 0 |
| a221oi_1 A1 rise when A2&!B1&!B2&!C1 | transition | 0 | 0 | 0 | 23 | 3 | 0 | 0 | 0 |
| a221oi_1 A1 fall when A2&!B1&!B2&!C1 | delay | 0 | 0 | 0 | 9 | 19 | 0 | 0 | 0 |
| a221oi_1 A1 fall when A2&!B1&!B2&!C1 | transition | 0 | 0 | 2 | 15 | 11 | 0 | 0 | 0 |
| a221oi_1 A1 rise when A2&!B1&B2&!C1 | delay | 0 | 0 | 0 | 14 | 12 | 0 | 0 | 0 |
| a221oi_1 A1 rise when A2&!B1&B2&!C1 | transition | 0 | 0 | 0 | 23 | 3 | 0 | 0 | 0 |
| a221oi_1 A1 fall when A2&!B1&B2&!C1 | delay | 0 | 0 | 0 | 7 | 21 | 0 | 0 | 0 |
| a221oi_1 A1 fall when A2&!B1&B2&!C1 | transition | 0 | 0 | 0 | 11 | 17 | 0 | 0 | 0 |
| a221oi_1 A1 rise when A2&B1&!B2&!C1 | delay | 0 | 0 | 0 | 17 | 9 | 0 | 0 | 0 |
| a221oi_1 A1 rise when A2&B1&!B2&!C1 | transition | 0 | 0 | 0 | 23 | 3 | 0 | 0 | 0 |
| a221oi_1 A1 fall when A2&B1&!B2&!C1 | delay | 0 | 0 | 0 | 6 | 22 | 0 | 0 | 0 |
| a221oi_1 A1 fall when A2&B1&!B2&!C1 | transition | 0 | 0 | 0 | 12 | 16 | 0 | 0 | 0 |
| a221oi_1 A2 rise when A1&!B1&!B2&!C1 | delay | 0 | 0 | 0 | 12 | 14 | 0 | 0 | 0 |
| a221oi_1 A2 rise when A1&!B1&!B2&!C1 | transition | 0 | 0 | 0 | 22 | 4 | 0 | 0 | 0 |
| a221oi_1 A2 fall when A1&!B1&!B2&!C1 | delay | 0 | 0 | 0 | 6 | 22 | 0 | 0 | 0 |
| a221oi_1 A2 fall when A1&!B1&!B2&!C1 | transition | 0 | 0 | 0 | 8 | 20 | 0 | 0 | 0 |
| a221oi_1 A2 rise when A1&!B1&B2&!C1 | delay | 0 | 0 | 0 | 17 | 9 | 0 | 0 | 0 |
| a221oi_1 A2 rise when A1&!B1&B2&!C1 | transition | 0 | 0 | 0 | 23 | 3 | 0 | 0 | 0 |
| a221oi_1 A2 fall when A1&!B1&B2&!C1 | delay | 0 | 0 | 0 | 6 | 22 | 0 | 0 | 0 |
| a221oi_1 A2 fall when A1&!B1&B2&!C1 | transition | 0 | 0 | 0 | 0 | 28 | 0 | 0 | 0 |
| a221oi_1 A2 rise when A1&B1&!B2&!C1 | delay | 0 | 0 | 0 | 19 | 7 | 0 | 0 | 0 |
| a221oi_1 A2 rise when A1&B1&!B2&!C1 | transition | 0 | 0 | 0 | 23 | 3 | 0 | 0 | 0 |
| a221oi_1 A2 fall when A1&B1&!B2&!C1 | delay | 0 | 0 | 0 | 6 | 22 | 0 | 0 | 0 |
| a221oi_1 A2 fall when A1&B1&!B2&!C1 | transition | 0 | 0 | 0 | 0 | 28 | 0 | 0 | 0 |
| a221oi_1 B1 rise when !A1&!A2&B2&!C1 | delay | 0 | 0 | 0 | 21 | 5 | 0 | 0 | 0 |
| a221oi_1 B1 rise when !A1&!A2&B2&!C1 | transition | 0 | 0 | 0 | 21 | 5 | 0 | 0 | 0 |
| a221oi_1 B1 fall when !A1&!A2&B2&!C1 | delay | 0 | 0 | 0 | 3 | 25 | 0 | 0 | 0 |
| a221oi_1 B1 fall when !A1&!A2&B2&!C1 | transition | 0 | 0 | 1 | 10 | 17 | 0 | 0 | 0 |
| a221oi_1 B1 rise when !A1&A2&B2&!C1 | delay | 0 | 0 | 0 | 23 | 3 | 0 | 0 | 0 |
| a221oi_1 B1 rise when !A1&A2&B2&!C1 | transition | 0 | 0 | 0 | 24 | 2 | 0 | 0 | 0 |
| a221oi_1 B1 fall when !A1&A2&B2&!C1 | delay | 0 | 0 | 0 | 3 | 25 | 0 | 0 | 0 |
| a221oi_1 B1 fall when !A1&A2&B2&!C1 | transition | 0 | 0 | 1 | 10 | 17 | 0 | 0 | 0 |
| a221oi_1 B1 rise when A1&!A2&B2&!C1 | delay | 0 | 0 | 0 | 23 | 3 | 0 | 0 | 0 |
| a221oi_1 B1 rise when A1&!A2&B2&!C1 | transition | 0 | 0 | 0 | 22 | 4 | 0 | 0 | 0 |
| a221oi_1 B1 fall when A1&!A2&B2&!C1 | delay | 0 | 0 | 0 | 5 | 23 | 0 | 0 | 0 |
| a221oi_1 B1 fall when A1&!A2&B2&!C1 | transition | 0 | 0 | 0 | 12 | 16 | 0 | 0 | 0 |
| a221oi_1 B2 rise when !A1&!A2&B1&!C1 | delay | 0 | 0 | 0 | 19 | 7 | 0 | 0 | 0 |
| a221oi_1 B2 rise when !A1&!A2&B1&!C1 | transition | 0 | 0 | 0 | 19 | 7 | 0 | 0 | 0 |
| a221oi_1 B2 fall when !A1&!A2&B1&!C1 | delay | 0 | 0 | 0 | 6 | 22 | 0 | 0 | 0 |
| a221oi_1 B2 fall when !A1&!A2&B1&!C1 | transition | 0 | 0 | 0 | 0 | 28 | 0 | 0 | 0 |
| a221oi_1 B2 rise when !A1&A2&B1&!C1 | delay | 0 | 0 | 0 | 25 | 1 | 0 | 0 | 0 |
| a221oi_1 B2 rise when !A1&A2&B1&!C1 | transition | 0 | 0 | 0 | 21 | 5 | 0 | 0 | 0 |
| a221oi_1 B2 fall when !A1&A2&B1&!C1 | delay | 0 | 0 | 0 | 6 | 22 | 0 | 0 | 0 |
| a221oi_1 B2 fall when !A1&A2&B1&!C1 | transition | 0 | 0 | 0 | 0 | 28 | 0 | 0 | 0 |
| a221oi_1 B2 rise when A1&!A2&B1&!C1 | delay | 0 | 0 | 0 | 25 | 1 | 0 | 0 | 0 |
| a221oi_1 B2 rise when A1&!A2&B1&!C1 | transition | 0 | 0 | 0 | 21 | 5 | 0 | 0 | 0 |
| a221oi_1 B2 fall when A1&!A2&B1&!C1 | delay | 0 | 0 | 0 | 6 | 22 | 0 | 0 | 0 |
| a221oi_1 B2 fall when A1&!A2&B1&!C1 | transition | 0 | 0 | 0 | 0 | 28 | 0 | 0 | 0 |
| a221oi_1 C1 rise when !A1&!A2&!B1&!B2 | delay | 0 | 0 | 0 | 17 | 9 | 0 | 0 | 0 |
| a221oi_1 C1 rise when !A1&!A2&!B1&!B2 | transition | 0 | 0 | 2 | 24 | 0 | 0 | 0 | 0 |
| a221oi_1 C1 fall when !A1&!A2&!B1&!B2 | delay | 0 | 0 | 2 | 7 | 17 | 3 | 0 | 0 |
| a221oi_1 C1 fall when !A1&!A2&!B1&!B2 | transition | 0 | 0 | 0 | 16 | 13 | 0 | 0 | 0 |
| a221oi_1 C1 rise when !A1&!A2&!B1&B2 | delay | 0 | 0 | 0 | 19 | 7 | 0 | 0 | 0 |
| a221oi_1 C1 rise when !A1&!A2&!B1&B2 | transition | 0 | 0 | 1 | 25 | 0 | 0 | 0 | 0 |
| a221oi_1 C1 fall when !A1&!A2&!B1&B2 | delay | 0 | 0 | 2 | 7 | 18 | 2 | 0 | 0 |
| a221oi_1 C1 fall when !A1&!A2&!B1&B2 | transition | 0 | 0 | 0 | 17 | 12 | 0 | 0 | 0 |
| a221oi_1 C1 rise when !A1&!A2&B1&!B2 | delay | 0 | 0 | 0 | 24 | 2 | 0 | 0 | 0 |
| a221oi_1 C1 rise when !A1&!A2&B1&!B2 | transition | 0 | 0 | 2 | 24 | 0 | 0 | 0 | 0 |
| a221oi_1 C1 fall when !A1&!A2&B1&!B2 | delay | 0 | 0 | 2 | 7 | 19 | 1 | 0 | 0 |
| a221oi_1 C1 fall when !A1&!A2&B1&!B2 | transition | 0 | 0 | 0 | 10 | 19 | 0 | 0 | 0 |
| a221oi_1 C1 rise when !A1&A2&!B1&!B2 | delay | 0 | 0 | 0 | 17 | 8 | 1 | 0 | 0 |
| a221oi_1 C1 rise when !A1&A2&!B1&!B2 | transition | 0 | 0 | 15 | 11 | 0 | 0 | 0 | 0 |
| a221oi_1 C1 fall when !A1&A2&!B1&!B2 | delay | 0 | 0 | 2 | 7 | 18 | 2 | 0 | 0 |
| a221oi_1 C1 fall when !A1&A2&!B1&!B2 | transition | 0 | 0 | 0 | 17 | 12 | 0 | 0 | 0 |
| a221oi_1 C1 rise when !A1&A2&!B1&B2 | delay | 0 | 0 | 0 | 18 | 8 | 0 | 0 | 0 |
| a221oi_1 C1 rise when !A1&A2&!B1&B2 | transition | 0 | 0 | 16 | 10 | 0 | 0 | 0 | 0 |
| a221oi_1 C1 fall when !A1&A2&!B1&B2 | delay | 0 | 0 | 2 | 8 | 17 | 2 | 0 | 0 |
| a221oi_1 C1 fall when !A1&A2&!B1&B2 | transition | 0 | 0 | 0 | 17 | 12 | 0 | 0 | 0 |
| a221oi_1 C1 rise when !A1&A2&B1&!B2 | delay | 0 | 0 | 0 | 25 | 1 | 0 | 0 | 0 |
| a221oi_1 C1 rise when !A1&A2&B1&!B2 | transition | 0 | 0 | 20 | 6 | 0 | 0 | 0 | 0 |
| a221oi_1 C1 fall when !A1&A2&B1&!B2 | delay | 0 | 0 | 2 | 8 | 18 | 1 | 0 | 0 |
| a221oi_1 C1 fall when !A1&A2&B1&!B2 | transition | 0 | 0 | 0 | 8 | 21 | 0 | 0 | 0 |
| a221oi_1 C1 rise when A1&!A2&!B1&!B2 | delay | 0 | 0 | 0 | 18 | 8 | 0 | 0 | 0 |
| a221oi_1 C1 rise when A1&!A2&!B1&!B2 | transition | 0 | 0 | 16 | 10 | 0 | 0 | 0 | 0 |
| a221oi_1 C1 fall when A1&!A2&!B1&!B2 | delay | 0 | 0 | 2 | 7 | 19 | 1 | 0 | 0 |
| a221oi_1 C1 fall when A1&!A2&!B1&!B2 | transition | 0 | 0 | 0 | 9 | 20 | 0 | 0 | 0 |
| a221oi_1 C1 rise when A1&!A2&!B1&B2 | delay | 0 | 0 | 0 | 25 | 1 | 0 | 0 | 0 |
| a221oi_1 C1 rise when A1&!A2&!B1&B2 | transition | 0 | 0 | 20 | 6 | 0 | 0 | 0 | 0 |
| a221oi_1 C1 fall when A1&!A2&!B1&B2 | delay | 0 | 0 | 2 | 8 | 18 | 1 | 0 | 0 |
| a221oi_1 C1 fall when A1&!A2&!B1&B2 | transition | 0 | 0 | 0 | 8 | 21 | 0 | 0 | 0 |
| a221oi_1 C1 rise when A1&!A2&B1&!B2 | delay | 0 | 0 | 0 | 26 | 0 | 0 | 0 | 0 |
| a221oi_1 C1 rise when A1&!A2&B1&!B2 | transition | 0 | 1 | 18 | 6 | 1 | 0 | 0 | 0 |
| a221oi_1 C1 fall when A1&!A2&B1&!B2 | delay | 0 | 0 | 2 | 8 | 19 | 0 | 0 | 0 |
| a221oi_1 C1 fall when A1&!A2&B1&!B2 | transition | 0 | 0 | 0 | 8 | 20 | 1 | 0 | 0 |
| a221oi_1 A1 rise default group | delay | 0 | 0 | 0 | 17 | 13 | 0 | 0 | 0 |
| a221oi_1 A1 rise default group | transition | 0 | 0 | 0 | 27 | 3 | 0 | 0 | 0 |
| a221oi_1 A1 fall default group | delay | 0 | 0 | 0 | 10 | 26 | 0 | 0 | 0 |
| a221oi_1 A1 fall default group | transition | 0 | 0 | 0 | 12 | 24 | 0 | 0 | 0 |
| a221oi_1 A2 rise default group | delay | 0 | 0 | 0 | 19 | 11 | 0 | 0 | 0 |
| a221oi_1 A2 rise default group | transition | 0 | 0 | 0 | 27 | 3 | 0 | 0 | 0 |
| a221oi_1 A2 fall default group | delay | 0 | 0 | 0 | 6 | 30 | 0 | 0 | 0 |
| a221oi_1 A2 fall default group | transition | 0 | 0 | 0 | 0 | 36 | 0 | 0 | 0 |
| a221oi_1 B1 rise default group | delay | 0 | 0 | 0 | 24 | 6 | 0 | 0 | 0 |
| a221oi_1 B1 rise default group | transition | 0 | 0 | 0 | 26 | 4 | 0 | 0 | 0 |
| a221oi_1 B1 fall default group | delay | 0 | 0 | 0 | 5 | 31 | 0 | 0 | 0 |
| a221oi_1 B1 fall default group | transition | 0 | 0 | 0 | 12 | 24 | 0 | 0 | 0 |
| a221oi_1 B2 rise default group | delay | 0 | 0 | 0 | 29 | 1 | 0 | 0 | 0 |
| a221oi_1 B2 rise default group | transition | 0 | 0 | 0 | 25 | 5 | 0 | 0 | 0 |
| a221oi_1 B2 fall default group | delay | 0 | 0 | 0 | 6 | 30 | 0 | 0 | 0 |
| a221oi_1 B2 fall default group | transition | 0 | 0 | 0 | 0 | 36 | 0 | 0 | 0 |
| a221oi_1 C1 rise default group | delay | 0 | 0 | 0 | 38 | 4 | 0 | 0 | 0 |
| a221oi_1 C1 rise default group | transition | 0 | 1 | 27 | 13 | 1 | 0 | 0 | 0 |
| a221oi_1 C1 fall default group | delay | 0 | 0 | 2 | 8 | 51 | 0 | 0 | 0 |
| a221oi_1 C1 fall default group | transition | 0 | 0 | 0 | 8 | 52 | 1 | 0 | 0 |
| o311ai_1 A1 rise when !A2&!A3&B1&C1 | delay | 0 | 0 | 0 | 18 | 8 | 0 | 0 | 0 |
| o311ai_1 A1 rise when !A2&!A3&B1&C1 | transition | 0 | 0 | 0 | 24 | 2 | 0 | 0 | 0 |
| o311ai_1 A1 fall when !A2&!A3&B1&C1 | delay | 0 | 0 | 0 | 11 | 17 | 0 | 0 | 0 |
| o311ai_1 A1 fall when !A2&!A3&B1&C1 | transition | 0 | 0 | 0 | 15 | 13 | 0 | 0 | 0 |
| o311ai_1 A2 rise when !A1&!A3&B1&C1 | delay | 0 | 0 | 0 | 24 | 2 | 0 | 0 | 0 |
| o311ai_1 A2 rise when !A1&!A3&B1&C1 | transition | 0 | 0 | 0 | 24 | 2 | 0 | 0 | 0 |
| o311ai_1 A2 fall when !A1&!A3&B1&C1 | delay | 0 | 0 | 0 | 10 | 18 | 0 | 0 | 0 |
| o311ai_1 A2 fall when !A1&!A3&B1&C1 | transition | 0 | 0 | 0 | 15 | 13 | 0 | 0 | 0 |
| o311ai_1 A3 rise when !A1&!A2&B1&C1 | delay | 0 | 0 | 0 | 26 | 0 | 0 | 0 | 0 |
| o311ai_1 A3 rise when !A1&!A2&B1&C1 | transition | 0 | 0 | 20 | 6 | 0 | 0 | 0 | 0 |
| o311ai_1 A3 fall when !A1&!A2&B1&C1 | delay | 0 | 0 | 1 | 7 | 20 | 0 | 0 | 0 |
| o311ai_1 A3 fall when !A1&!A2&B1&C1 | transition | 0 | 0 | 0 | 15 | 13 | 0 | 0 | 0 |
| o311ai_1 B1 rise when !A1&!A2&A3&C1 | delay | 0 | 0 | 0 | 6 | 22 | 0 | 0 | 0 |
| o311ai_1 B1 rise when !A1&!A2&A3&C1 | transition | 0 | 0 | 0 | 1 | 27 | 0 | 0 | 0 |
| o311ai_1 B1 fall when !A1&!A2&A3&C1 | delay | 0 | 0 | 0 | 11 | 17 | 0 | 0 | 0 |
| o311ai_1 B1 fall when !A1&!A2&A3&C1 | transition | 0 | 0 | 0 | 15 | 13 | 0 | 0 | 0 |
| o311ai_1 B1 rise when !A1&A2&!A3&C1 | delay | 0 | 0 | 0 | 5 | 23 | 0 | 0 | 0 |
| o311ai_1 B1 rise when !A1&A2&!A3&C1 | transition | 0 | 0 | 0 | 4 | 24 | 0 | 0 | 0 |
| o311ai_1 B1 fall when !A1&A2&!A3&C1 | delay | 0 | 0 | 0 | 15 | 13 | 0 | 0 | 0 |
| o311ai_1 B1 fall when !A1&A2&!A3&C1 | transition | 0 | 0 | 0 | 11 | 17 | 0 | 0 | 0 |
| o311ai_1 B1 rise when !A1&A2&A3&C1 | delay | 0 | 0 | 0 | 6 | 22 | 0 | 0 | 0 |
| o311ai_1 B1 rise when !A1&A2&A3&C1 | transition | 0 | 0 | 0 | 1 | 27 | 0 | 0 | 0 |
| o311ai_1 B1 fall when !A1&A2&A3&C1 | delay | 0 | 0 | 0 | 8 | 20 | 0 | 0 | 0 |
| o311ai_1 B1 fall when !A1&A2&A3&C1 | transition | 0 | 0 | 0 | 2 | 26 | 0 | 0 | 0 |
| o311ai_1 B1 rise when A1&!A2&!A3&C1 | delay | 0 | 0 | 0 | 5 | 23 | 0 | 0 | 0 |
| o311ai_1 B1 rise when A1&!A2&!A3&C1 | transition | 0 | 0 | 0 | 6 | 22 | 0 | 0 | 0 |
| o311ai_1 B1 fall when A1&!A2&!A3&C1 | delay | 0 | 0 | 0 | 21 | 7 | 0 | 0 | 0 |
| o311ai_1 B1 fall when A1&!A2&!A3&C1 | transition | 0 | 0 | 0 | 14 | 14 | 0 | 0 | 0 |
| o311ai_1 B1 rise when A1&!A2&A3&C1 | delay | 0 | 0 | 0 | 6 | 22 | 0 | 0 | 0 |
| o311ai_1 B1 rise when A1&!A2&A3&C1 | transition | 0 | 0 | 0 | 1 | 27 | 0 | 0 | 0 |
| o311ai_1 B1 fall when A1&!A2&A3&C1 | delay | 0 | 0 | 0 | 8 | 20 | 0 | 0 | 0 |
| o311ai_1 B1 fall when A1&!A2&A3&C1 | transition | 0 | 0 | 0 | 2 | 26 | 0 | 0 | 0 |
| o311ai_1 B1 rise when A1&A2&!A3&C1 | delay | 0 | 0 | 0 | 5 | 23 | 0 | 0 | 0 |
| o311ai_1 B1 rise when A1&A2&!A3&C1 | transition | 0 | 0 | 0 | 4 | 24 | 0 | 0 | 0 |
| o311ai_1 B1 fall when A1&A2&!A3&C1 | delay | 0 | 0 | 0 | 8 | 20 | 0 | 0 | 0 |
| o311ai_1 B1 fall when A1&A2&!A3&C1 | transition | 0 | 0 | 0 | 2 | 26 | 0 | 0 | 0 |
| o311ai_1 B1 rise when A1&A2&A3&C1 | delay | 0 | 0 | 0 | 6 | 22 | 0 | 0 | 0 |
| o311ai_1 B1 rise when A1&A2&A3&C1 | transition | 0 | 0 | 0 | 1 | 27 | 0 | 0 | 0 |
| o311ai_1 B1 fall when A1&A2&A3&C1 | delay | 0 | 0 | 0 | 9 | 19 | 0 | 0 | 0 |
| o311ai_1 B1 fall when A1&A2&A3&C1 | transition | 0 | 0 | 0 | 0 | 28 | 0 | 0 | 0 |
| o311ai_1 C1 rise when !A1&!A2&A3&B1 | delay | 0 | 0 | 0 | 7 | 21 | 0 | 0 | 0 |
| o311ai_1 C1 rise when !A1&!A2&A3&B1 | transition | 0 | 0 | 0 | 4 | 24 | 0 | 0 | 0 |
| o311ai_1 C1 fall when !A1&!A2&A3&B1 | delay | 0 | 0 | 0 | 6 | 21 | 0 | 1 | 0 |
| o311ai_1 C1 fall when !A1&!A2&A3&B1 | transition | 0 | 1 | 5 | 22 | 0 | 0 | 0 | 0 |
| o311ai_1 C1 rise when !A1&A2&!A3&B1 | delay | 0 | 0 | 0 | 6 | 22 | 0 | 0 | 0 |
| o311ai_1 C1 rise when !A1&A2&!A3&B1 | transition | 0 | 0 | 0 | 8 | 20 | 0 | 0 | 0 |
| o311ai_1 C1 fall when !A1&A2&!A3&B1 | delay | 0 | 0 | 0 | 12 | 16 | 0 | 0 | 0 |
| o311ai_1 C1 fall when !A1&A2&!A3&B1 | transition | 0 | 0 | 2 | 25 | 1 | 0 | 0 | 0 |
| o311ai_1 C1 rise when !A1&A2&A3&B1 | delay | 0 | 0 | 0 | 7 | 21 | 0 | 0 | 0 |
| o311ai_1 C1 rise when !A1&A2&A3&B1 | transition | 0 | 0 | 0 | 4 | 24 | 0 | 0 | 0 |
| o311ai_1 C1 fall when !A1&A2&A3&B1 | delay | 0 | 0 | 0 | 2 | 23 | 2 | 2 | 0 |
| o311ai_1 C1 fall when !A1&A2&A3&B1 | transition | 0 | 0 | 2 | 19 | 8 | 0 | 0 | 0 |
| o311ai_1 C1 rise when A1&!A2&!A3&B1 | delay | 0 | 0 | 0 | 6 | 22 | 0 | 0 | 0 |
| o311ai_1 C1 rise when A1&!A2&!A3&B1 | transition | 0 | 0 | 0 | 8 | 20 | 0 | 0 | 0 |
| o311ai_1 C1 fall when A1&!A2&!A3&B1 | delay | 0 | 0 | 0 | 15 | 13 | 0 | 0 | 0 |
| o311ai_1 C1 fall when A1&!A2&!A3&B1 | transition | 0 | 0 | 3 | 24 | 1 | 0 | 0 | 0 |
| o311ai_1 C1 rise when A1&!A2&A3&B1 | delay | 0 | 0 | 0 | 7 | 21 | 0 | 0 | 0 |
| o311ai_1 C1 rise when A1&!A2&A3&B1 | transition | 0 | 0 | 0 | 4 | 24 | 0 | 0 | 0 |
| o311ai_1 C1 fall when A1&!A2&A3&B1 | delay | 0 | 0 | 0 | 2 | 23 | 2 | 2 | 0 |
| o311ai_1 C1 fall when A1&!A2&A3&B1 | transition | 0 | 0 | 2 | 19 | 8 | 0 | 0 | 0 |
| o311ai_1 C1 rise when A1&A2&!A3&B1 | delay | 0 | 0 | 0 | 6 | 22 | 0 | 0 | 0 |
| o311ai_1 C1 rise when A1&A2&!A3&B1 | transition | 0 | 0 | 0 | 8 | 20 | 0 | 0 | 0 |
| o311ai_1 C1 fall when A1&A2&!A3&B1 | delay | 0 | 0 | 0 | 4 | 24 | 0 | 0 | 0 |
| o311ai_1 C1 fall when A1&A2&!A3&B1 | transition | 0 | 0 | 0 | 17 | 11 | 0 | 0 | 0 |
| o311ai_1 C1 rise when A1&A2&A3&B1 | delay | 0 | 0 | 0 | 7 | 21 | 0 | 0 | 0 |
| o311ai_1 C1 rise when A1&A2&A3&B1 | transition | 0 | 0 | 0 | 4 | 24 | 0 | 0 | 0 |
| o311ai_1 C1 fall when A1&A2&A3&B1 | delay | 0 | 0 | 0 | 2 | 23 | 2 | 2 | 0 |
| o311ai_1 C1 fall when A1&A2&A3&B1 | transition | 0 | 0 | 1 | 17 | 11 | 0 | 0 | 0 |
| o311ai_1 B1 rise default group | delay | 0 | 0 | 0 | 5 | 47 | 0 | 0 | 0 |
| o311ai_1 B1 rise default group | transition | 0 | 0 | 0 | 18 | 34 | 0 | 0 | 0 |
| o311ai_1 B1 fall default group | delay | 0 | 0 | 0 | 21 | 31 | 0 | 0 | 0 |
| o311ai_1 B1 fall default group | transition | 0 | 0 | 0 | 26 | 26 | 0 | 0 | 0 |
| o311ai_1 C1 rise default group | delay | 0 | 0 | 0 | 6 | 46 | 0 | 0 | 0 |
| o311ai_1 C1 rise default group | transition | 0 | 0 | 0 | 8 | 44 | 0 | 0 | 0 |
| o311ai_1 C1 fall default group | delay | 0 | 0 | 0 | 19 | 33 | 0 | 0 | 0 |
| o311ai_1 C1 fall default group | transition | 0 | 0 | 5 | 46 | 1 | 0 | 0 | 0 |
| a2111oi_2 A1 rise when A2&!B1&!C1&!D1 | delay | 0 | 6 | 9 | 11 | 0 | 0 | 0 | 0 |
| a2111oi_2 A1 rise when A2&!B1&!C1&!D1 | transition | 0 | 0 | 3 | 20 | 1 | 2 | 0 | 0 |
| a2111oi_2 A1 fall when A2&!B1&!C1&!D1 | delay | 0 | 0 | 0 | 7 | 21 | 0 | 0 | 0 |
| a2111oi_2 A1 fall when A2&!B1&!C1&!D1 | transition | 0 | 0 | 1 | 9 | 18 | 0 | 0 | 0 |
| a2111oi_2 A2 rise when A1&!B1&!C1&!D1 | delay | 0 | 5 | 10 | 11 | 0 | 0 | 0 | 0 |
| a2111oi_2 A2 rise when A1&!B1&!C1&!D1 | transition | 0 | 0 | 0 | 25 | 0 | 1 | 0 | 0 |
| a2111oi_2 A2 fall when A1&!B1&!C1&!D1 | delay | 0 | 0 | 0 | 7 | 21 | 0 | 0 | 0 |
| a2111oi_2 A2 fall when A1&!B1&!C1&!D1 | transition | 0 | 0 | 0 | 0 | 28 | 0 | 0 | 0 |
| a2111oi_2 B1 rise when !A1&!A2&!C1&!D1 | delay | 0 | 0 | 0 | 15 | 11 | 0 | 0 | 0 |
| a2111oi_2 B1 rise when !A1&!A2&!C1&!D1 | transition | 0 | 0 | 0 | 22 | 4 | 0 | 0 | 0 |
| a2111oi_2 B1 fall when !A1&!A2&!C1&!D1 | delay | 0 | 0 | 3 | 9 | 16 | 0 | 0 | 0 |
| a2111oi_2 B1 fall when !A1&!A2&!C1&!D1 | transition | 0 | 0 | 0 | 13 | 15 | 0 | 0 | 0 |
| a2111oi_2 B1 rise when !A1&A2&!C1&!D1 | delay | 0 | 0 | 0 | 21 | 5 | 0 | 0 | 0 |
| a2111oi_2 B1 rise when !A1&A2&!C1&!D1 | transition | 0 | 0 | 0 | 24 | 2 | 0 | 0 | 0 |
| a2111oi_2 B1 fall when !A1&A2&!C1&!D1 | delay | 0 | 0 | 3 | 9 | 16 | 0 | 0 | 0 |
| a2111oi_2 B1 fall when !A1&A2&!C1&!D1 | transition | 0 | 0 | 0 | 13 | 15 | 0 | 0 | 0 |
| a2111oi_2 B1 rise when A1&!A2&!C1&!D1 | delay | 0 | 0 | 0 | 21 | 5 | 0 | 0 | 0 |
| a2111oi_2 B1 rise when A1&!A2&!C1&!D1 | transition | 0 | 0 | 0 | 23 | 3 | 0 | 0 | 0 |
| a2111oi_2 B1 fall when A1&!A2&!C1&!D1 | delay | 0 | 0 | 3 | 9 | 16 | 0 | 0 | 0 |
| a2111oi_2 B1 fall when A1&!A2&!C1&!D1 | transition | 0 | 0 | 0 | 10 | 15 | 3 | 0 | 0 |
| a2111oi_2 C1 rise when !A1&!A2&!B1&!D1 | delay | 0 | 0 | 0 | 14 | 12 | 0 | 0 | 0 |
| a2111oi_2 C1 rise when !A1&!A2&!B1&!D1 | transition | 0 | 0 | 0 | 26 | 0 | 0 | 0 | 0 |
| a2111oi_2 C1 fall when !A1&!A2&!B1&!D1 | delay | 0 | 0 | 2 | 7 | 19 | 0 | 0 | 0 |
| a2111oi_2 C1 fall when !A1&!A2&!B1&!D1 | transition | 0 | 0 | 0 | 10 | 18 | 0 | 0 | 0 |
| a2111oi_2 C1 rise when !A1&A2&!B1&!D1 | delay | 0 | 0 | 0 | 15 | 11 | 0 | 0 | 0 |
| a2111oi_2 C1 rise when !A1&A2&!B1&!D1 | transition | 0 | 0 | 0 | 26 | 0 | 0 | 0 | 0 |
| a2111oi_2 C1 fall when !A1&A2&!B1&!D1 | delay | 0 | 0 | 2 | 7 | 19 | 0 | 0 | 0 |
| a2111oi_2 C1 fall when !A1&A2&!B1&!D1 | transition | 0 | 0 | 0 | 11 | 17 | 0 | 0 | 0 |
| a2111oi_2 C1 rise when A1&!A2&!B1&!D1 | delay | 0 | 0 | 0 | 24 | 2 | 0 | 0 | 0 |
| a2111oi_2 C1 rise when A1&!A2&!B1&!D1 | transition | 0 | 0 | 0 | 26 | 0 | 0 | 0 | 0 |
| a2111oi_2 C1 fall when A1&!A2&!B1&!D1 | delay | 0 | 0 | 2 | 7 | 19 | 0 | 0 | 0 |
| a2111oi_2 C1 fall when A1&!A2&!B1&!D1 | transition | 0 | 0 | 0 | 8 | 20 | 0 | 0 | 0 |
| a2111oi_2 D1 rise when !A1&!A2&!B1&!C1 | delay | 0 | 0 | 0 | 24 | 2 | 0 | 0 | 0 |
| a2111oi_2 D1 rise when !A1&!A2&!B1&!C1 | transition | 0 | 0 | 15 | 11 | 0 | 0 | 0 | 0 |
| a2111oi_2 D1 fall when !A1&!A2&!B1&!C1 | delay | 0 | 0 | 3 | 6 | 18 | 2 | 0 | 0 |
| a2111oi_2 D1 fall when !A1&!A2&!B1&!C1 | transition | 0 | 0 | 0 | 18 | 11 | 0 | 0 | 0 |
| a2111oi_2 D1 rise when !A1&A2&!B1&!C1 | delay | 0 | 0 | 0 | 14 | 11 | 1 | 0 | 0 |
| a2111oi_2 D1 rise when !A1&A2&!B1&!C1 | transition | 0 | 0 | 13 | 11 | 2 | 0 | 0 | 0 |
| a2111oi_2 D1 fall when !A1&A2&!B1&!C1 | delay | 0 | 0 | 3 | 6 | 19 | 1 | 0 | 0 |
| a2111oi_2 D1 fall when !A1&A2&!B1&!C1 | transition | 0 | 0 | 0 | 18 | 11 | 0 | 0 | 0 |
| a2111oi_2 D1 rise when A1&!A2&!B1&!C1 | delay | 0 | 0 | 0 | 15 | 11 | 0 | 0 | 0 |
| a2111oi_2 D1 rise when A1&!A2&!B1&!C1 | transition | 0 | 0 | 16 | 10 | 0 | 0 | 0 | 0 |
| a2111oi_2 D1 fall when A1&!A2&!B1&!C1 | delay | 0 | 0 | 3 | 5 | 21 | 0 | 0 | 0 |
| a2111oi_2 D1 fall when A1&!A2&!B1&!C1 | transition | 0 | 0 | 0 | 13 | 16 | 0 | 0 | 0 |
| a2111oi_2 B1 rise default group | delay | 0 | 0 | 0 | 21 | 9 | 0 | 0 | 0 |
| a2111oi_2 B1 rise default group | transition | 0 | 0 | 0 | 27 | 3 | 0 | 0 | 0 |
| a2111oi_2 B1 fall default group | delay | 0 | 0 | 3 | 13 | 20 | 0 | 0 | 0 |
| a2111oi_2 B1 fall default group | transition | 0 | 0 | 0 | 10 | 19 | 7 | 0 | 0 |
| a2111oi_2 C1 rise default group | delay | 0 | 0 | 0 | 24 | 6 | 0 | 0 | 0 |
| a2111oi_2 C1 rise default group | transition | 0 | 0 | 0 | 30 | 0 | 0 | 0 | 0 |
| a2111oi_2 C1 fall default group | delay | 0 | 0 | 2 | 11 | 23 | 0 | 0 | 0 |
| a2111oi_2 C1 fall default group | transition | 0 | 0 | 0 | 8 | 28 | 0 | 0 | 0 |
| a2111oi_2 D1 rise default group | delay | 0 | 0 | 0 | 15 | 15 | 0 | 0 | 0 |
| a2111oi_2 D1 rise default group | transition | 0 | 0 | 17 | 13 | 0 | 0 | 0 | 0 |
| a2111oi_2 D1 fall default group | delay | 0 | 0 | 3 | 5 | 29 | 0 | 0 | 0 |
| a2111oi_2 D1 fall default group | transition | 0 | 0 | 0 | 13 | 24 | 0 | 0 | 0 |

## Closed forms (reported only)

| arc | worst delay | at | worst transition | at | points over |
|---|---:|---|---:|---|---:|
| inv_8 A rise when - | +211.18 ps (+99.1 %) | 1500.00 ps, 0.50 fF (corner) | +87.52 ps (+77.6 %) | 1500.00 ps, 0.50 fF (corner) | 20 |
| inv_8 A fall when - | -61.68 ps (-116.5 %) | 1164.53 ps, 25.49 fF (sweep) | -126.88 ps (-23.1 %) | 10.00 ps, 1035.47 fF (corner) | 26 |
| nand4_1 A rise when B&C&D | +80.02 ps (+28.8 %) | 1500.00 ps, 0.50 fF (corner) | -274.78 ps (-20.8 %) | 10.00 ps, 124.52 fF (corner) | 23 |
| nand4_1 A fall when B&C&D | +276.57 ps (+685.7 %) | 1500.00 ps, 0.50 fF (corner) | -343.04 ps (-20.1 %) | 1500.00 ps, 124.52 fF (corner) | 21 |
| nand4_1 B rise when A&C&D | -13.98 ps (-41.9 %) | 10.00 ps, 0.50 fF (corner) | -11.28 ps (-30.6 %) | 16.14 ps, 1.54 fF (sweep) | 25 |
| nand4_1 B fall when A&C&D | +374.93 ps (+601.0 %) | 1500.00 ps, 0.50 fF (corner) | +38.21 ps (+22.2 %) | 1500.00 ps, 0.50 fF (corner) | 22 |
| nand4_1 C rise when A&B&D | -20.10 ps (-50.9 %) | 10.00 ps, 0.50 fF (corner) | -16.30 ps (-45.0 %) | 10.37 ps, 0.84 fF (sweep) | 26 |
| nand4_1 C fall when A&B&D | +359.13 ps (+534.4 %) | 1500.00 ps, 0.50 fF (corner) | +85.83 ps (+52.2 %) | 1500.00 ps, 0.50 fF (corner) | 21 |
| nand4_1 D rise when A&B&C | -23.73 ps (-55.0 %) | 10.00 ps, 0.50 fF (corner) | -22.20 ps (-55.4 %) | 20.50 ps, 0.59 fF (sweep) | 26 |
| nand4_1 D fall when A&B&C | +265.66 ps (+379.1 %) | 1500.00 ps, 0.50 fF (corner) | +111.47 ps (+104.0 %) | 1016.30 ps, 0.58 fF (sweep) | 13 |
| nor3_2 A rise when !B&!C | +591.76 ps (+160.5 %) | 1500.00 ps, 0.50 fF (corner) | +218.05 ps (+126.4 %) | 1500.00 ps, 0.50 fF (corner) | 19 |
| nor3_2 A fall when !B&!C | -169.13 ps (-198.1 %) | 1336.63 ps, 3.59 fF (sweep) | -12.53 ps (-31.9 %) | 13.01 ps, 13.15 fF (sweep) | 28 |
| nor3_2 B rise when !A&!C | +642.26 ps (+179.5 %) | 1500.00 ps, 0.50 fF (corner) | +149.44 ps (+75.1 %) | 1500.00 ps, 0.50 fF (corner) | 15 |
| nor3_2 B fall when !A&!C | -126.93 ps (-208.0 %) | 1164.71 ps, 3.22 fF (sweep) | -21.58 ps (-24.4 %) | 45.85 ps, 38.14 fF (sweep) | 28 |
| nor3_2 C rise when !A&!B | +471.38 ps (+139.9 %) | 1500.00 ps, 0.50 fF (corner) | +92.78 ps (+51.7 %) | 1500.00 ps, 0.50 fF (corner) | 23 |
| nor3_2 C fall when !A&!B | -51.24 ps (-212.5 %) | 921.96 ps, 2.55 fF (sweep) | -43.78 ps (-21.9 %) | 10.00 ps, 92.48 fF (corner) | 22 |
| nand2_1 A rise when B | +124.85 ps (+48.7 %) | 1500.00 ps, 0.50 fF (corner) | -366.71 ps (-20.9 %) | 10.00 ps, 166.64 fF (corner) | 25 |
| nand2_1 A fall when B | +123.81 ps (+451.3 %) | 1500.00 ps, 0.50 fF (corner) | -231.40 ps (-19.3 %) | 10.00 ps, 166.64 fF (corner) | 21 |
| nand2_1 B rise when A | -13.30 ps (-34.3 %) | 11.25 ps, 1.76 fF (sweep) | -12.52 ps (-26.8 %) | 42.30 ps, 2.98 fF (sweep) | 24 |
| nand2_1 B fall when A | +114.63 ps (+1191.6 %) | 1500.00 ps, 0.50 fF (corner) | +23.64 ps (+42.3 %) | 395.14 ps, 1.08 fF (sweep) | 24 |
| nor2_1 A rise when !B | +517.61 ps (+164.1 %) | 1500.00 ps, 0.50 fF (corner) | +159.25 ps (+94.3 %) | 1500.00 ps, 0.50 fF (corner) | 18 |
| nor2_1 A fall when !B | -67.66 ps (-85.1 %) | 582.89 ps, 2.28 fF (sweep) | -11.56 ps (-24.7 %) | 19.26 ps, 9.46 fF (sweep) | 28 |
| nor2_1 B rise when !A | +381.41 ps (+125.9 %) | 1500.00 ps, 0.50 fF (corner) | +82.49 ps (+50.6 %) | 1500.00 ps, 0.50 fF (corner) | 24 |
| nor2_1 B fall when !A | -78.33 ps (-91.5 %) | 1195.79 ps, 4.46 fF (sweep) | -83.55 ps (-22.8 %) | 10.00 ps, 86.07 fF (corner) | 25 |
| a221oi_1 A1 rise when A2&!B1&!B2&!C1 | +403.47 ps (+94.0 %) | 1500.00 ps, 0.50 fF (corner) | +154.31 ps (+87.9 %) | 1500.00 ps, 0.50 fF (corner) | 20 |
| a221oi_1 A1 fall when A2&!B1&!B2&!C1 | -70.23 ps (-58.9 %) | 1500.00 ps, 0.50 fF (corner) | -23.03 ps (-38.6 %) | 32.07 ps, 4.62 fF (sweep) | 28 |
| a221oi_1 A1 rise when A2&!B1&B2&!C1 | +451.67 ps (+108.7 %) | 1500.00 ps, 0.50 fF (corner) | +174.26 ps (+101.2 %) | 1500.00 ps, 0.50 fF (corner) | 18 |
| a221oi_1 A1 fall when A2&!B1&B2&!C1 | -52.11 ps (-53.8 %) | 1500.00 ps, 0.50 fF (corner) | -19.25 ps (-34.5 %) | 32.07 ps, 4.62 fF (sweep) | 28 |
| a221oi_1 A1 rise when A2&B1&!B2&!C1 | +398.53 ps (+83.0 %) | 1500.00 ps, 0.50 fF (corner) | +169.04 ps (+90.6 %) | 1500.00 ps, 0.50 fF (corner) | 24 |
| a221oi_1 A1 fall when A2&B1&!B2&!C1 | -57.14 ps (-56.0 %) | 1500.00 ps, 0.50 fF (corner) | -21.61 ps (-62.5 %) | 10.00 ps, 0.50 fF (corner) | 28 |
| a221oi_1 A2 rise when A1&!B1&!B2&!C1 | +296.52 ps (+60.4 %) | 1500.00 ps, 0.50 fF (corner) | +180.55 ps (+97.5 %) | 1500.00 ps, 0.50 fF (corner) | 23 |
| a221oi_1 A2 fall when A1&!B1&!B2&!C1 | -89.76 ps (-70.3 %) | 1500.00 ps, 0.50 fF (corner) | -14.69 ps (-54.4 %) | 10.00 ps, 0.50 fF (corner) | 25 |
| a221oi_1 A2 rise when A1&!B1&B2&!C1 | +344.52 ps (+71.8 %) | 1500.00 ps, 0.50 fF (corner) | +201.74 ps (+108.3 %) | 1500.00 ps, 0.50 fF (corner) | 22 |
| a221oi_1 A2 fall when A1&!B1&B2&!C1 | -76.01 ps (-70.3 %) | 1500.00 ps, 0.50 fF (corner) | -11.93 ps (-49.2 %) | 10.00 ps, 0.50 fF (corner) | 25 |
| a221oi_1 A2 rise when A1&B1&!B2&!C1 | -92.05 ps (-58.2 %) | 10.00 ps, 0.50 fF (corner) | +194.62 ps (+96.1 %) | 1500.00 ps, 0.50 fF (corner) | 23 |
| a221oi_1 A2 fall when A1&B1&!B2&!C1 | -79.73 ps (-71.3 %) | 1500.00 ps, 0.50 fF (corner) | -21.83 ps (-63.9 %) | 10.00 ps, 0.50 fF (corner) | 21 |
| a221oi_1 B1 rise when !A1&!A2&B2&!C1 | +478.05 ps (+132.2 %) | 1500.00 ps, 0.50 fF (corner) | +99.92 ps (+51.4 %) | 1500.00 ps, 0.50 fF (corner) | 18 |
| a221oi_1 B1 fall when !A1&!A2&B2&!C1 | -10.92 ps (-34.3 %) | 10.23 ps, 1.67 fF (sweep) | -13.55 ps (-23.9 %) | 35.71 ps, 5.76 fF (sweep) | 28 |
| a221oi_1 B1 rise when !A1&A2&B2&!C1 | +516.89 ps (+134.9 %) | 1500.00 ps, 0.50 fF (corner) | +92.27 ps (+43.7 %) | 1500.00 ps, 0.50 fF (corner) | 20 |
| a221oi_1 B1 fall when !A1&A2&B2&!C1 | -11.13 ps (-34.7 %) | 10.23 ps, 1.67 fF (sweep) | -13.56 ps (-23.9 %) | 35.71 ps, 5.76 fF (sweep) | 28 |
| a221oi_1 B1 rise when A1&!A2&B2&!C1 | +447.02 ps (+96.1 %) | 1500.00 ps, 0.50 fF (corner) | +86.07 ps (+38.0 %) | 1500.00 ps, 0.50 fF (corner) | 21 |
| a221oi_1 B1 fall when A1&!A2&B2&!C1 | -11.52 ps (-35.5 %) | 10.23 ps, 1.67 fF (sweep) | -15.73 ps (-41.1 %) | 27.74 ps, 2.11 fF (sweep) | 28 |
| a221oi_1 B2 rise when !A1&!A2&B1&!C1 | +351.72 ps (+80.6 %) | 1500.00 ps, 0.50 fF (corner) | +122.04 ps (+59.1 %) | 1500.00 ps, 0.50 fF (corner) | 24 |
| a221oi_1 B2 fall when !A1&!A2&B1&!C1 | -12.87 ps (-46.2 %) | 10.00 ps, 0.50 fF (corner) | +29.95 ps (+42.1 %) | 523.04 ps, 0.85 fF (sweep) | 27 |
| a221oi_1 B2 rise when !A1&A2&B1&!C1 | +386.94 ps (+83.2 %) | 1500.00 ps, 0.50 fF (corner) | +114.54 ps (+50.6 %) | 1500.00 ps, 0.50 fF (corner) | 24 |
| a221oi_1 B2 fall when !A1&A2&B1&!C1 | -34.78 ps (-52.0 %) | 1500.00 ps, 0.50 fF (corner) | +29.71 ps (+41.9 %) | 523.04 ps, 0.85 fF (sweep) | 27 |
| a221oi_1 B2 rise when A1&!A2&B1&!C1 | +335.61 ps (+63.0 %) | 1500.00 ps, 0.50 fF (corner) | +106.19 ps (+43.5 %) | 1500.00 ps, 0.50 fF (corner) | 24 |
| a221oi_1 B2 fall when A1&!A2&B1&!C1 | -38.53 ps (-54.5 %) | 1500.00 ps, 0.50 fF (corner) | -14.84 ps (-54.6 %) | 10.00 ps, 0.50 fF (corner) | 22 |
| a221oi_1 C1 rise when !A1&!A2&!B1&!B2 | +375.40 ps (+117.1 %) | 1500.00 ps, 0.50 fF (corner) | +76.66 ps (+43.7 %) | 1500.00 ps, 0.50 fF (corner) | 23 |
| a221oi_1 C1 fall when !A1&!A2&!B1&!B2 | -78.71 ps (-212.8 %) | 1274.84 ps, 2.34 fF (sweep) | -52.54 ps (-22.2 %) | 10.00 ps, 54.94 fF (corner) | 24 |
| a221oi_1 C1 rise when !A1&!A2&!B1&B2 | +423.33 ps (+124.6 %) | 1500.00 ps, 0.50 fF (corner) | +79.92 ps (+43.0 %) | 1500.00 ps, 0.50 fF (corner) | 23 |
| a221oi_1 C1 fall when !A1&!A2&!B1&B2 | -80.69 ps (-222.0 %) | 1274.84 ps, 2.34 fF (sweep) | -52.54 ps (-22.2 %) | 10.00 ps, 54.94 fF (corner) | 25 |
| a221oi_1 C1 rise when !A1&!A2&B1&!B2 | +355.94 ps (+85.1 %) | 1500.00 ps, 0.50 fF (corner) | +63.83 ps (+30.6 %) | 1500.00 ps, 0.50 fF (corner) | 26 |
| a221oi_1 C1 fall when !A1&!A2&B1&!B2 | -84.12 ps (-211.4 %) | 1274.84 ps, 2.34 fF (sweep) | -53.56 ps (-39.5 %) | 972.08 ps, 0.50 fF (zero) | 26 |
| a221oi_1 C1 rise when !A1&A2&!B1&!B2 | +425.32 ps (+125.9 %) | 1500.00 ps, 0.50 fF (corner) | +79.94 ps (+43.0 %) | 1500.00 ps, 0.50 fF (corner) | 24 |
| a221oi_1 C1 fall when !A1&A2&!B1&!B2 | -80.81 ps (-221.6 %) | 1274.84 ps, 2.34 fF (sweep) | -52.54 ps (-22.2 %) | 10.00 ps, 54.94 fF (corner) | 25 |
| a221oi_1 C1 rise when !A1&A2&!B1&B2 | +461.30 ps (+129.5 %) | 1500.00 ps, 0.50 fF (corner) | +82.43 ps (+42.1 %) | 1500.00 ps, 0.50 fF (corner) | 23 |
| a221oi_1 C1 fall when !A1&A2&!B1&B2 | -82.01 ps (-228.4 %) | 1274.84 ps, 2.34 fF (sweep) | -35.97 ps (-22.9 %) | 1274.84 ps, 2.34 fF (sweep) | 25 |
| a221oi_1 C1 rise when !A1&A2&B1&!B2 | +388.16 ps (+88.1 %) | 1500.00 ps, 0.50 fF (corner) | +63.36 ps (+28.5 %) | 1500.00 ps, 0.50 fF (corner) | 26 |
| a221oi_1 C1 fall when !A1&A2&B1&!B2 | -85.44 ps (-217.1 %) | 1274.84 ps, 2.34 fF (sweep) | -53.63 ps (-39.7 %) | 965.93 ps, 0.50 fF (zero) | 26 |
| a221oi_1 C1 rise when A1&!A2&!B1&!B2 | +358.52 ps (+86.2 %) | 1500.00 ps, 0.50 fF (corner) | +64.06 ps (+30.7 %) | 1500.00 ps, 0.50 fF (corner) | 26 |
| a221oi_1 C1 fall when A1&!A2&!B1&!B2 | -84.23 ps (-211.1 %) | 1274.84 ps, 2.34 fF (sweep) | -53.21 ps (-39.2 %) | 974.79 ps, 0.50 fF (zero) | 26 |
| a221oi_1 C1 rise when A1&!A2&!B1&B2 | +388.16 ps (+88.1 %) | 1500.00 ps, 0.50 fF (corner) | +63.36 ps (+28.5 %) | 1500.00 ps, 0.50 fF (corner) | 26 |
| a221oi_1 C1 fall when A1&!A2&!B1&B2 | -85.44 ps (-217.1 %) | 1274.84 ps, 2.34 fF (sweep) | -53.63 ps (-39.7 %) | 965.93 ps, 0.50 fF (zero) | 26 |
| a221oi_1 C1 rise when A1&!A2&B1&!B2 | +327.49 ps (+63.9 %) | 1500.00 ps, 0.50 fF (corner) | -31.63 ps (-27.0 %) | 259.98 ps, 0.50 fF (tinref-) | 24 |
| a221oi_1 C1 fall when A1&!A2&B1&!B2 | -89.26 ps (-206.7 %) | 1274.84 ps, 2.34 fF (sweep) | -51.14 ps (-48.8 %) | 501.56 ps, 0.68 fF (sweep) | 29 |
| a221oi_1 A1 rise default group | +398.53 ps (+83.0 %) | 1500.00 ps, 0.50 fF (corner) | +169.04 ps (+90.6 %) | 1500.00 ps, 0.50 fF (corner) | 28 |
| a221oi_1 A1 fall default group | -70.23 ps (-58.9 %) | 1500.00 ps, 0.50 fF (corner) | -21.61 ps (-62.5 %) | 10.00 ps, 0.50 fF (corner) | 36 |
| a221oi_1 A2 rise default group | -92.05 ps (-58.2 %) | 10.00 ps, 0.50 fF (corner) | +194.62 ps (+96.1 %) | 1500.00 ps, 0.50 fF (corner) | 27 |
| a221oi_1 A2 fall default group | -89.76 ps (-70.3 %) | 1500.00 ps, 0.50 fF (corner) | -21.83 ps (-63.9 %) | 10.00 ps, 0.50 fF (corner) | 29 |
| a221oi_1 B1 rise default group | +447.02 ps (+96.1 %) | 1500.00 ps, 0.50 fF (corner) | +86.07 ps (+38.0 %) | 1500.00 ps, 0.50 fF (corner) | 23 |
| a221oi_1 B1 fall default group | -11.52 ps (-35.5 %) | 10.23 ps, 1.67 fF (sweep) | -15.73 ps (-41.1 %) | 27.74 ps, 2.11 fF (sweep) | 36 |
| a221oi_1 B2 rise default group | +335.61 ps (+63.0 %) | 1500.00 ps, 0.50 fF (corner) | +106.19 ps (+43.5 %) | 1500.00 ps, 0.50 fF (corner) | 28 |
| a221oi_1 B2 fall default group | -13.50 ps (-47.3 %) | 10.00 ps, 0.50 fF (corner) | -14.84 ps (-54.6 %) | 10.00 ps, 0.50 fF (corner) | 31 |
| a221oi_1 C1 rise default group | +327.49 ps (+63.9 %) | 1500.00 ps, 0.50 fF (corner) | -31.63 ps (-27.0 %) | 259.98 ps, 0.50 fF (tinref-) | 40 |
| a221oi_1 C1 fall default group | -84.91 ps (-196.6 %) | 1274.84 ps, 2.34 fF (sweep) | -50.22 ps (-47.9 %) | 501.56 ps, 0.68 fF (sweep) | 61 |
| o311ai_1 A1 rise when !A2&!A3&B1&C1 | -102.97 ps (-67.7 %) | 10.00 ps, 0.50 fF (corner) | +132.12 ps (+61.7 %) | 1500.00 ps, 0.50 fF (corner) | 24 |
| o311ai_1 A1 fall when !A2&!A3&B1&C1 | -21.61 ps (-45.5 %) | 10.00 ps, 0.50 fF (corner) | +69.88 ps (+73.1 %) | 597.00 ps, 1.98 fF (sweep) | 22 |
| o311ai_1 A2 rise when !A1&!A3&B1&C1 | -93.78 ps (-66.4 %) | 10.00 ps, 0.50 fF (corner) | -65.81 ps (-58.9 %) | 10.00 ps, 0.50 fF (corner) | 24 |
| o311ai_1 A2 fall when !A1&!A3&B1&C1 | +89.01 ps (+55.4 %) | 1417.08 ps, 2.62 fF (sweep) | +70.01 ps (+90.9 %) | 548.16 ps, 1.27 fF (sweep) | 23 |
| o311ai_1 A3 rise when !A1&!A2&B1&C1 | -68.83 ps (-60.8 %) | 10.00 ps, 0.50 fF (corner) | -65.70 ps (-58.8 %) | 10.00 ps, 0.50 fF (corner) | 26 |
| o311ai_1 A3 fall when !A1&!A2&B1&C1 | +157.73 ps (+394.0 %) | 1500.00 ps, 0.50 fF (corner) | +34.55 ps (+97.5 %) | 221.32 ps, 0.63 fF (sweep) | 18 |
| o311ai_1 B1 rise when !A1&!A2&A3&C1 | -13.07 ps (-42.1 %) | 10.00 ps, 0.50 fF (corner) | -14.63 ps (-27.0 %) | 33.80 ps, 3.43 fF (sweep) | 28 |
| o311ai_1 B1 fall when !A1&!A2&A3&C1 | +287.16 ps (+1069.6 %) | 1500.00 ps, 0.50 fF (corner) | +23.42 ps (+28.0 %) | 616.92 ps, 0.58 fF (sweep) | 23 |
| o311ai_1 B1 rise when !A1&A2&!A3&C1 | -13.53 ps (-42.9 %) | 10.00 ps, 0.50 fF (corner) | -17.48 ps (-53.2 %) | 15.77 ps, 0.51 fF (sweep) | 28 |
| o311ai_1 B1 fall when !A1&A2&!A3&C1 | +224.63 ps (+229.9 %) | 1500.00 ps, 0.50 fF (corner) | +42.46 ps (+27.6 %) | 1500.00 ps, 0.50 fF (corner) | 21 |
| o311ai_1 B1 rise when !A1&A2&A3&C1 | -12.72 ps (-41.4 %) | 10.00 ps, 0.50 fF (corner) | -14.64 ps (-27.0 %) | 33.80 ps, 3.43 fF (sweep) | 28 |
| o311ai_1 B1 fall when !A1&A2&A3&C1 | +219.95 ps (+1380.1 %) | 1500.00 ps, 0.50 fF (corner) | +26.11 ps (+33.4 %) | 616.92 ps, 0.58 fF (sweep) | 25 |
| o311ai_1 B1 rise when A1&!A2&!A3&C1 | -13.53 ps (-42.9 %) | 10.00 ps, 0.50 fF (corner) | -17.61 ps (-53.3 %) | 15.77 ps, 0.51 fF (sweep) | 28 |
| o311ai_1 B1 fall when A1&!A2&!A3&C1 | +182.30 ps (+130.2 %) | 1500.00 ps, 0.50 fF (corner) | -9.62 ps (-27.1 %) | 10.00 ps, 0.50 fF (corner) | 22 |
| o311ai_1 B1 rise when A1&!A2&A3&C1 | -12.72 ps (-41.4 %) | 10.00 ps, 0.50 fF (corner) | -14.64 ps (-27.0 %) | 33.80 ps, 3.43 fF (sweep) | 28 |
| o311ai_1 B1 fall when A1&!A2&A3&C1 | +219.95 ps (+1380.1 %) | 1500.00 ps, 0.50 fF (corner) | +26.11 ps (+33.4 %) | 616.92 ps, 0.58 fF (sweep) | 25 |
| o311ai_1 B1 rise when A1&A2&!A3&C1 | -13.17 ps (-42.2 %) | 10.00 ps, 0.50 fF (corner) | -17.48 ps (-53.2 %) | 15.77 ps, 0.51 fF (sweep) | 28 |
| o311ai_1 B1 fall when A1&A2&!A3&C1 | +162.21 ps (+196.6 %) | 1500.00 ps, 0.50 fF (corner) | +47.39 ps (+32.7 %) | 1500.00 ps, 0.50 fF (corner) | 24 |
| o311ai_1 B1 rise when A1&A2&A3&C1 | -12.56 ps (-41.1 %) | 10.00 ps, 0.50 fF (corner) | -14.64 ps (-27.0 %) | 33.80 ps, 3.43 fF (sweep) | 28 |
| o311ai_1 B1 fall when A1&A2&A3&C1 | +191.25 ps (+1574.6 %) | 1500.00 ps, 0.50 fF (corner) | +27.28 ps (+35.8 %) | 616.92 ps, 0.58 fF (sweep) | 25 |
| o311ai_1 C1 rise when !A1&!A2&A3&B1 | +95.82 ps (+35.8 %) | 1500.00 ps, 0.50 fF (corner) | -98.58 ps (-20.1 %) | 10.00 ps, 45.79 fF (corner) | 24 |
| o311ai_1 C1 fall when !A1&!A2&A3&B1 | +217.40 ps (+3164.4 %) | 1500.00 ps, 0.50 fF (corner) | -87.24 ps (-18.1 %) | 10.00 ps, 45.79 fF (corner) | 24 |
| o311ai_1 C1 rise when !A1&A2&!A3&B1 | +91.77 ps (+33.8 %) | 1500.00 ps, 0.50 fF (corner) | -29.13 ps (-38.8 %) | 231.29 ps, 0.83 fF (sweep) | 28 |
| o311ai_1 C1 fall when !A1&A2&!A3&B1 | +151.99 ps (+191.6 %) | 1500.00 ps, 0.50 fF (corner) | -94.34 ps (-19.3 %) | 10.00 ps, 45.79 fF (corner) | 25 |
| o311ai_1 C1 rise when !A1&A2&A3&B1 | +105.51 ps (+39.3 %) | 1500.00 ps, 0.50 fF (corner) | -98.58 ps (-20.0 %) | 10.00 ps, 45.79 fF (corner) | 24 |
| o311ai_1 C1 fall when !A1&A2&A3&B1 | +176.01 ps (+6347.2 %) | 1500.00 ps, 0.50 fF (corner) | -50.11 ps (-17.4 %) | 1467.65 ps, 7.32 fF (sweep) | 25 |
| o311ai_1 C1 rise when A1&!A2&!A3&B1 | +91.77 ps (+33.8 %) | 1500.00 ps, 0.50 fF (corner) | -118.68 ps (-42.5 %) | 1500.00 ps, 0.50 fF (corner) | 28 |
| o311ai_1 C1 fall when A1&!A2&!A3&B1 | +107.28 ps (+86.5 %) | 1500.00 ps, 0.50 fF (corner) | -9.92 ps (-24.7 %) | 24.06 ps, 0.96 fF (sweep) | 28 |
| o311ai_1 C1 rise when A1&!A2&A3&B1 | +105.51 ps (+39.3 %) | 1500.00 ps, 0.50 fF (corner) | -98.58 ps (-20.0 %) | 10.00 ps, 45.79 fF (corner) | 24 |
| o311ai_1 C1 fall when A1&!A2&A3&B1 | +176.01 ps (+6347.2 %) | 1500.00 ps, 0.50 fF (corner) | -50.11 ps (-17.4 %) | 1467.65 ps, 7.32 fF (sweep) | 25 |
| o311ai_1 C1 rise when A1&A2&!A3&B1 | +101.48 ps (+37.2 %) | 1500.00 ps, 0.50 fF (corner) | -28.97 ps (-38.5 %) | 231.29 ps, 0.83 fF (sweep) | 28 |
| o311ai_1 C1 fall when A1&A2&!A3&B1 | +114.66 ps (+173.7 %) | 1500.00 ps, 0.50 fF (corner) | -75.94 ps (-18.4 %) | 10.00 ps, 45.79 fF (corner) | 22 |
| o311ai_1 C1 rise when A1&A2&A3&B1 | +109.65 ps (+40.8 %) | 1500.00 ps, 0.50 fF (corner) | -98.58 ps (-20.0 %) | 10.00 ps, 45.79 fF (corner) | 25 |
| o311ai_1 C1 fall when A1&A2&A3&B1 | +159.98 ps (+2622.7 %) | 1500.00 ps, 0.50 fF (corner) | -65.64 ps (-17.2 %) | 10.00 ps, 45.79 fF (corner) | 25 |
| o311ai_1 B1 rise default group | -13.53 ps (-42.9 %) | 10.00 ps, 0.50 fF (corner) | -17.61 ps (-53.3 %) | 15.77 ps, 0.51 fF (sweep) | 52 |
| o311ai_1 B1 fall default group | +182.30 ps (+130.2 %) | 1500.00 ps, 0.50 fF (corner) | -9.62 ps (-27.1 %) | 10.00 ps, 0.50 fF (corner) | 45 |
| o311ai_1 C1 rise default group | +105.83 ps (+38.8 %) | 1500.00 ps, 0.50 fF (corner) | -73.31 ps (-40.2 %) | 779.70 ps, 1.02 fF (sweep) | 52 |
| o311ai_1 C1 fall default group | +107.28 ps (+86.5 %) | 1500.00 ps, 0.50 fF (corner) | -9.92 ps (-24.7 %) | 24.06 ps, 0.96 fF (sweep) | 52 |
| a2111oi_2 A1 rise when A2&!B1&!C1&!D1 | +451.86 ps (+96.7 %) | 1500.00 ps, 0.50 fF (corner) | +199.33 ps (+112.8 %) | 1500.00 ps, 0.50 fF (corner) | 20 |
| a2111oi_2 A1 fall when A2&!B1&!C1&!D1 | -72.30 ps (-65.3 %) | 1500.00 ps, 0.50 fF (corner) | -20.10 ps (-39.1 %) | 20.24 ps, 6.94 fF (sweep) | 28 |
| a2111oi_2 A2 rise when A1&!B1&!C1&!D1 | +370.60 ps (+69.6 %) | 1500.00 ps, 0.50 fF (corner) | +236.29 ps (+120.0 %) | 1500.00 ps, 0.50 fF (corner) | 23 |
| a2111oi_2 A2 fall when A1&!B1&!C1&!D1 | -96.55 ps (-80.4 %) | 1500.00 ps, 0.50 fF (corner) | -12.23 ps (-50.1 %) | 10.00 ps, 0.50 fF (corner) | 25 |
| a2111oi_2 B1 rise when !A1&!A2&!C1&!D1 | +623.81 ps (+151.0 %) | 1500.00 ps, 0.50 fF (corner) | +197.79 ps (+99.0 %) | 1500.00 ps, 0.50 fF (corner) | 15 |
| a2111oi_2 B1 fall when !A1&!A2&!C1&!D1 | -136.88 ps (-121.9 %) | 1049.36 ps, 5.27 fF (sweep) | -24.08 ps (-27.6 %) | 48.50 ps, 35.25 fF (sweep) | 28 |
| a2111oi_2 B1 rise when !A1&A2&!C1&!D1 | +643.73 ps (+147.0 %) | 1500.00 ps, 0.50 fF (corner) | +182.60 ps (+83.7 %) | 1500.00 ps, 0.50 fF (corner) | 19 |
| a2111oi_2 B1 fall when !A1&A2&!C1&!D1 | -137.85 ps (-122.6 %) | 1049.36 ps, 5.27 fF (sweep) | -24.09 ps (-27.6 %) | 48.50 ps, 35.25 fF (sweep) | 28 |
| a2111oi_2 B1 rise when A1&!A2&!C1&!D1 | +563.67 ps (+108.5 %) | 1500.00 ps, 0.50 fF (corner) | +168.69 ps (+71.1 %) | 1500.00 ps, 0.50 fF (corner) | 23 |
| a2111oi_2 B1 fall when A1&!A2&!C1&!D1 | -140.01 ps (-122.2 %) | 1049.36 ps, 5.27 fF (sweep) | -12.50 ps (-41.7 %) | 24.18 ps, 6.38 fF (sweep) | 28 |
| a2111oi_2 C1 rise when !A1&!A2&!B1&!D1 | +657.93 ps (+165.5 %) | 1500.00 ps, 0.50 fF (corner) | +140.25 ps (+62.7 %) | 1500.00 ps, 0.50 fF (corner) | 14 |
| a2111oi_2 C1 fall when !A1&!A2&!B1&!D1 | -106.17 ps (-209.8 %) | 918.62 ps, 1.15 fF (sweep) | -16.38 ps (-24.7 %) | 13.73 ps, 27.14 fF (sweep) | 28 |
| a2111oi_2 C1 rise when !A1&A2&!B1&!D1 | +676.68 ps (+163.3 %) | 1500.00 ps, 0.50 fF (corner) | +133.55 ps (+56.1 %) | 1500.00 ps, 0.50 fF (corner) | 21 |
| a2111oi_2 C1 fall when !A1&A2&!B1&!D1 | -107.13 ps (-211.4 %) | 918.62 ps, 1.15 fF (sweep) | -16.38 ps (-24.7 %) | 13.73 ps, 27.14 fF (sweep) | 28 |
| a2111oi_2 C1 rise when A1&!A2&!B1&!D1 | +586.14 ps (+115.2 %) | 1500.00 ps, 0.50 fF (corner) | +117.37 ps (+45.1 %) | 1500.00 ps, 0.50 fF (corner) | 26 |
| a2111oi_2 C1 fall when A1&!A2&!B1&!D1 | -109.69 ps (-206.0 %) | 918.62 ps, 1.15 fF (sweep) | -39.50 ps (-30.7 %) | 918.62 ps, 1.15 fF (sweep) | 28 |
| a2111oi_2 D1 rise when !A1&!A2&!B1&!C1 | +492.46 ps (+131.8 %) | 1500.00 ps, 0.50 fF (corner) | +87.27 ps (+42.8 %) | 1500.00 ps, 0.50 fF (corner) | 25 |
| a2111oi_2 D1 fall when !A1&!A2&!B1&!C1 | -70.97 ps (-139.4 %) | 1103.63 ps, 4.72 fF (sweep) | -33.31 ps (-22.8 %) | 1103.63 ps, 4.72 fF (sweep) | 26 |
| a2111oi_2 D1 rise when !A1&A2&!B1&!C1 | +518.57 ps (+133.9 %) | 1500.00 ps, 0.50 fF (corner) | +89.02 ps (+41.8 %) | 1500.00 ps, 0.50 fF (corner) | 24 |
| a2111oi_2 D1 fall when !A1&A2&!B1&!C1 | -71.72 ps (-140.9 %) | 1103.63 ps, 4.72 fF (sweep) | -33.55 ps (-23.0 %) | 1103.63 ps, 4.72 fF (sweep) | 25 |
| a2111oi_2 D1 rise when A1&!A2&!B1&!C1 | +434.79 ps (+90.1 %) | 1500.00 ps, 0.50 fF (corner) | +64.05 ps (+26.0 %) | 1500.00 ps, 0.50 fF (corner) | 24 |
| a2111oi_2 D1 fall when A1&!A2&!B1&!C1 | -74.56 ps (-138.7 %) | 1103.63 ps, 4.72 fF (sweep) | -47.44 ps (-41.6 %) | 759.27 ps, 0.59 fF (sweep) | 25 |
| a2111oi_2 B1 rise default group | +563.67 ps (+108.5 %) | 1500.00 ps, 0.50 fF (corner) | +168.69 ps (+71.1 %) | 1500.00 ps, 0.50 fF (corner) | 23 |
| a2111oi_2 B1 fall default group | -139.20 ps (-121.5 %) | 1049.36 ps, 5.27 fF (sweep) | -12.50 ps (-41.7 %) | 24.18 ps, 6.38 fF (sweep) | 36 |
| a2111oi_2 C1 rise default group | +586.14 ps (+115.2 %) | 1500.00 ps, 0.50 fF (corner) | +117.37 ps (+45.1 %) | 1500.00 ps, 0.50 fF (corner) | 30 |
| a2111oi_2 C1 fall default group | -108.81 ps (-204.4 %) | 918.62 ps, 1.15 fF (sweep) | -39.50 ps (-30.7 %) | 918.62 ps, 1.15 fF (sweep) | 36 |
| a2111oi_2 D1 rise default group | +434.79 ps (+90.1 %) | 1500.00 ps, 0.50 fF (corner) | +64.05 ps (+26.0 %) | 1500.00 ps, 0.50 fF (corner) | 28 |
| a2111oi_2 D1 fall default group | -73.82 ps (-137.3 %) | 1103.63 ps, 4.72 fF (sweep) | -47.09 ps (-41.3 %) | 759.27 ps, 0.59 fF (sweep) | 33 |

## Cost

CPU times are those of the ngspice processes, read from the operating system for each session. The one-point session was run by this report, in the same run, to measure the model load. A pin's vectors share their points on each edge, so its default group is judged on their transients and adds only its own zero crossings.

| cell | arcs | points | transients | sessions | ngspice CPU (s) | mean per transient (s) |
|---|---:|---:|---:|---:|---:|---:|
| inv_8 | 2 | 55 | 55 | 1 | 24.8 | 0.450 |
| nand4_1 | 8 | 208 | 208 | 1 | 46.8 | 0.225 |
| nor3_2 | 6 | 163 | 163 | 1 | 47.5 | 0.291 |
| nand2_1 | 4 | 106 | 106 | 1 | 21.3 | 0.201 |
| nor2_1 | 4 | 109 | 109 | 1 | 22.8 | 0.209 |
| a221oi_1 | 52 | 1510 | 1601 | 5 | 398.5 | 0.249 |
| o311ai_1 | 38 | 1157 | 1621 | 5 | 380.3 | 0.235 |
| a2111oi_2 | 28 | 796 | 707 | 2 | 260.7 | 0.369 |
| all | 142 | 4104 | 4570 | 17 | 1202.6 | 0.263 |

A session with one point took 6.3 s, so the model loads took about 106 s of the 1203 s, and a transient took 0.240 s on average without them.

The 8 cells took 20.0 CPU minutes of ngspice, over the architecture's budget of about 17 CPU minutes for the plain netlists of the eight first-release cells.
