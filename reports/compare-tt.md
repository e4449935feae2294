# Our tables against the kit's at tt

Made by `impel compare --shipped tt_025C_1v80 --report reports/compare-tt.md` on 2026-12-20 22:50 UTC, from the reference tables that `signoff run` left in build/signoff/impel/models/reference.tt.csv, build/signoff/impel_extracted/models/reference.tt.csv.

Every entry is one point of a delay or transition table that we wrote, at our own grid point, and the kit's table of the same arc interpolated there by signoff. The error is (ours - kit) / |kit|, and the medians are taken over |error|. The median over every entry must agree with the figure in signoff's report within 0.001 percentage points, or the command fails.

## Median over every entry

| configuration | entries | median (%) | signoff (%) |
|---|---:|---:|---:|
| impel | 70004 | 12.125 | 12.125 |
| impel_extracted | 24000 | 6.820 | 6.820 |

## Our tables against ngspice at signoff's points

signoff's arcs check simulates every delay and slew table again at one grid point, one point between grid points and any sharp bend. There the error is (table - ngspice) / |ngspice|, against the slowest side state that the group's when allows.

| configuration | points | median (%) | worst point | table (ps) | ngspice (ps) | error (%) |
|---|---:|---:|---|---:|---:|---:|
| impel | 672 | 0.53 | sky130_fd_sc_hd__o311ai_1/tt/delay/C1-Y@A1&!A2&A3&B1/fall | 11.12 | 9.99 | +11.27 |
| impel_extracted | 272 | 0.55 | sky130_fd_sc_hd__a221oi_1/tt/delay/C1-Y/rise | 1103.12 | 1079.52 | +2.19 |

## Signed error over every entry

Each column counts the entries from its edge (in %), which it holds, up to the next edge.

| configuration | <-50 | -50 | -25 | -10 | -5 | 0 | 5 | 10 | 25 | 50 |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| impel | 2000 | 11784 | 23212 | 10774 | 11065 | 6504 | 2001 | 2664 | 0 | 0 |
| impel_extracted | 1 | 529 | 2954 | 1530 | 2663 | 6574 | 5041 | 4618 | 90 | 0 |

## Median per cell

| cell | impel (%) | impel_extracted (%) |
|---|---:|---:|
| sky130_fd_sc_hd__a2111oi_2 | 17.32 | - |
| sky130_fd_sc_hd__a221oi_1 | 14.93 | 5.83 |
| sky130_fd_sc_hd__inv_8 | 10.43 | - |
| sky130_fd_sc_hd__nand2_1 | 6.47 | - |
| sky130_fd_sc_hd__nand4_1 | 6.88 | 11.71 |
| sky130_fd_sc_hd__nor2_1 | 8.72 | - |
| sky130_fd_sc_hd__nor3_2 | 7.12 | - |
| sky130_fd_sc_hd__o311ai_1 | 13.24 | - |

## Median per table kind

| table | impel (%) | impel_extracted (%) |
|---|---:|---:|
| cell_rise | 10.88 | 8.55 |
| cell_fall | 11.46 | 4.31 |
| rise_transition | 14.93 | 7.07 |
| fall_transition | 11.64 | 7.86 |

## Worst entries

The 5 entries of impel furthest from the kit:

| cell | arc | table | slew (ps) | load (fF) | ours (ps) | kit (ps) | error (%) |
|---|---|---|---:|---:|---:|---:|---:|
| sky130_fd_sc_hd__nor3_2 | C-Y@!A&!B | cell_fall | 1500.0 | 0.50 | -58.84 | -0.38 | -15186.5 |
| sky130_fd_sc_hd__nor3_2 | C-Y | cell_fall | 1500.0 | 0.50 | -58.84 | -0.38 | -15186.5 |
| sky130_fd_sc_hd__a2111oi_2 | D1-Y@!A1&A2&!B1&!C1 | cell_fall | 1287.7 | 0.50 | -30.29 | -1.91 | -1486.0 |
| sky130_fd_sc_hd__a2111oi_2 | D1-Y@!A1&!A2&!B1&!C1 | cell_fall | 1287.7 | 0.50 | -29.67 | -1.91 | -1453.8 |
| sky130_fd_sc_hd__a2111oi_2 | D1-Y@A1&!A2&!B1&!C1 | cell_fall | 1287.7 | 0.50 | -25.04 | -1.91 | -1211.5 |

The 5 entries of impel_extracted furthest from the kit:

| cell | arc | table | slew (ps) | load (fF) | ours (ps) | kit (ps) | error (%) |
|---|---|---|---:|---:|---:|---:|---:|
| sky130_fd_sc_hd__a221oi_1 | C1-Y@!A1&!A2&!B1&!B2 | cell_rise | 10.0 | 0.50 | 69.56 | 143.14 | -51.4 |
| sky130_fd_sc_hd__a221oi_1 | C1-Y@!A1&!A2&!B1&!B2 | cell_rise | 23.1 | 0.50 | 73.15 | 145.90 | -49.9 |
| sky130_fd_sc_hd__a221oi_1 | C1-Y@!A1&!A2&!B1&!B2 | cell_rise | 10.0 | 1.09 | 78.72 | 155.98 | -49.5 |
| sky130_fd_sc_hd__a221oi_1 | C1-Y@!A1&!A2&!B1&!B2 | rise_transition | 53.1 | 0.50 | 81.24 | 159.15 | -49.0 |
| sky130_fd_sc_hd__a221oi_1 | C1-Y@!A1&!A2&!B1&!B2 | rise_transition | 38.1 | 0.50 | 81.67 | 159.40 | -48.8 |

## Analysis

The figures here come from the fresh-clone `.ci/run` of commit 1526b9d on 2026-12-20, whose two `signoff run` folders this report reads.

Our tables follow ngspice closely, and the kit's tables lie apart from both. At signoff's own transient points our tables are a median 0.53 % from ngspice on the plain netlists (672 points) and 0.55 % on the extracted ones (272 points). Against the kit the medians are 12.13 % and 6.82 %. So nearly all of the distance to the kit is a difference between the kit's tables and ngspice on these netlists, and little of it is our model's.

The extracted netlists move our tables toward the kit for a221oi_1 (14.93 % plain, 5.83 % extracted) and past it for nand4_1 (6.88 % plain, 11.71 % extracted). On the plain netlist 84 % of all entries lie below the kit's value. On the extracted nand4_1, 98.9 % of the entries lie above the kit's value and 72.9 % lie 5 to 25 % above it. Its A, B and C fall delays at 1500 ps and 0.50 fF are 41.7, 62.4 and 66.5 ps plain, 94.5, 96.7 and 101.2 ps in the kit, and 115.9, 139.8 and 141.4 ps extracted. The kit's nand4_1 therefore carries more load than the kit's transistor netlist and less than our Magic extraction with junction areas and wiring capacitors. Which extraction and input waveform the kit was characterised with is not stated in the kit, so that cause is not known.

Two kinds of entry lie furthest from the kit in every configuration:

- The kit has one table per pin for these cells, with no `when`, and signoff sets each of our side-input vectors against it. A vector whose parallel side devices are all on is the fastest one, and it lies furthest: a221oi_1 C1 rise when !A1&!A2&!B1&!B2 is 69.6 ps against the kit's 143.1 ps at 10 ps and 0.50 fF on the extracted netlist (-51.4 %).
- Fall delays at the largest slews and the smallest load lie near zero or below it, so a few ps make a large relative error. nor3_2 C fall at 1500 ps and 0.50 fF is -58.8 ps in our plain table against -0.38 ps in the kit's.
