# Dense verification against ngspice at tt

Made by `python -m impel.verify.report --corner tt_025C_1v80 --cells cells.txt -o reports/verify-tt.md` on 2026-12-20 08:37 UTC, from the records that `impel verify CELL --spice --pending signoff/pending` wrote with the default seed (1).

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

## Cost

CPU times are those of the ngspice processes, read from the operating system for each session. The one-point session was run by this report, in the same run, to measure the model load.

| cell | arcs | transients | sessions | ngspice CPU (s) | mean per transient (s) |
|---|---:|---:|---:|---:|---:|
| inv_8 | 2 | 55 | 1 | 19.2 | 0.349 |
| nand4_1 | 8 | 208 | 3 | 56.1 | 0.270 |
| nor3_2 | 6 | 163 | 3 | 61.7 | 0.379 |
| nand2_1 | 4 | 106 | 2 | 24.4 | 0.230 |
| nor2_1 | 4 | 109 | 2 | 25.1 | 0.230 |
| all | 24 | 641 | 11 | 186.5 | 0.291 |

A session with one point took 9.6 s, so the model loads took about 105 s of the 187 s, and a transient took 0.127 s on average without them.

The eight plain first-release cells need about 3300 transients. At 0.127 s each in 42 sessions of 80 points, with one model load per session, that is 13.7 CPU minutes, within the architecture's budget of about 17 CPU minutes for plain netlists.
