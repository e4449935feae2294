In the plain library, 84 % of the 70004 entries lie below the kit's value and none lies 25 % or more above it, so our tables are faster than the kit's as a rule.

The complex gates lie furthest from the kit: a2111oi_2 at 17.3 %, a221oi_1 at 15.0 % and o311ai_1 at 13.2 %, against 6.5 % to 10.4 % for the inverter, the NANDs and the NORs. Of the table kinds, rise_transition lies furthest, at 15.0 %, and the other three lie between 10.9 % and 11.6 %.

The kit has one table per pin for these cells, with no `when`, and signoff sets each of our side-input vectors against it. The vectors with every other AND input low lie furthest from it: a221oi_1 C1 when !A1&!A2&!B1&!B2 at 34.6 %, and a2111oi_2 B1, C1 and D1 with both A inputs low at 27.7 %, 27.0 % and 26.6 %.

The worst entries are cell_fall entries at the largest slews and the smallest load, where the kit's delay lies near zero or below it (-0.38 ps for nor3_2 C). Our delay lies tens of ps below the kit's there, so the relative error runs past 1000 %. All 155 entries beyond ±100 % are cell_fall entries in the five largest slew rows and the four smallest load columns of our grid.
