The figures here come from the fresh-clone `.ci/run` of commit 1526b9d on 2026-12-20, whose two `signoff run` folders this report reads.

Our tables follow ngspice closely, and the kit's tables lie apart from both. At signoff's own transient points our tables are a median 0.53 % from ngspice on the plain netlists (672 points) and 0.55 % on the extracted ones (272 points). Against the kit the medians are 12.13 % and 6.82 %. So nearly all of the distance to the kit is a difference between the kit's tables and ngspice on these netlists, and little of it is our model's.

The extracted netlists move our tables toward the kit for a221oi_1 (14.93 % plain, 5.83 % extracted) and past it for nand4_1 (6.88 % plain, 11.71 % extracted). On the plain netlist 84 % of all entries lie below the kit's value. On the extracted nand4_1, 98.9 % of the entries lie above the kit's value and 72.9 % lie 5 to 25 % above it. Its A, B and C fall delays at 1500 ps and 0.50 fF are 41.7, 62.4 and 66.5 ps plain, 94.5, 96.7 and 101.2 ps in the kit, and 115.9, 139.8 and 141.4 ps extracted. The kit's nand4_1 therefore carries more load than the kit's transistor netlist and less than our Magic extraction with junction areas and wiring capacitors. Which extraction and input waveform the kit was characterised with is not stated in the kit, so that cause is not known.

Two kinds of entry lie furthest from the kit in every configuration:

- The kit has one table per pin for these cells, with no `when`, and signoff sets each of our side-input vectors against it. A vector whose parallel side devices are all on is the fastest one, and it lies furthest: a221oi_1 C1 rise when !A1&!A2&!B1&!B2 is 69.6 ps against the kit's 143.1 ps at 10 ps and 0.50 fF on the extracted netlist (-51.4 %).
- Fall delays at the largest slews and the smallest load lie near zero or below it, so a few ps make a large relative error. nor3_2 C fall at 1500 ps and 0.50 fF is -58.8 ps in our plain table against -0.38 ps in the kit's.
