# Performance

Made by `python -m impel.bench --corner tt_025C_1v80 --cells cells.txt -o reports/performance.md --steps build/ci-run/ci-steps.txt --signoff-report build/ci-run/signoff-report.json --steps-run the .ci/run of commit 340b890 on a fresh clone on 2026-12-20, green in 15.9 minutes of wall time` on 2026-12-20 10:44 UTC, at tt_025C_1v80, with 8 workers.

The model column is the CPU of `impel char` spent on one arc, its integrations and an equal share of its pin's setup (stack reduction, stack factors, pin capacitance), divided by the points of its written tables (one point carries a delay and a transition). The ngspice column is the CPU of one transient at each point of the shipped 7 x 7 grid of the same arc, one session per arc, as ngspice's `rusage trantime` reports it after each analysis, so the model load is not in it. The aim is a ratio of at most 0.1.

| cell | arc | position | written points | model CPU (s) | model per point (ms) | ngspice per transient (ms) | model / ngspice |
|---|---|---|---:|---:|---:|---:|---:|
| inv_8 | A rise when - | top | 225 | 3.75 | 16.6 | 160.1 | 0.10 |
| inv_8 | A fall when - | top | 225 | 3.83 | 17.0 | 183.3 | 0.09 |
| nand4_1 | A rise when B&C&D | top | 225 | 6.16 | 27.4 | 113.8 | 0.24 |
| nand4_1 | A fall when B&C&D | top | 225 | 6.74 | 30.0 | 121.2 | 0.25 |
| nand4_1 | B rise when A&C&D | top | 225 | 6.67 | 29.7 | 88.0 | 0.34 |
| nand4_1 | B fall when A&C&D | intermediate | 225 | 8.02 | 35.6 | 93.2 | 0.38 |
| nand4_1 | C rise when A&B&D | top | 225 | 7.02 | 31.2 | 79.7 | 0.39 |
| nand4_1 | C fall when A&B&D | intermediate | 225 | 9.00 | 40.0 | 105.2 | 0.38 |
| nand4_1 | D rise when A&B&C | top | 225 | 6.64 | 29.5 | 76.2 | 0.39 |
| nand4_1 | D fall when A&B&C | bottom | 225 | 9.00 | 40.0 | 104.0 | 0.38 |
| nor3_2 | A rise when !B&!C | bottom | 195 | 7.77 | 39.8 | 97.1 | 0.41 |
| nor3_2 | A fall when !B&!C | top | 195 | 5.03 | 25.8 | 97.4 | 0.26 |
| nor3_2 | B rise when !A&!C | intermediate | 225 | 8.03 | 35.7 | 103.8 | 0.34 |
| nor3_2 | B fall when !A&!C | top | 225 | 5.92 | 26.3 | 112.3 | 0.23 |
| nor3_2 | C rise when !A&!B | top | 225 | 5.52 | 24.5 | 125.3 | 0.20 |
| nor3_2 | C fall when !A&!B | top | 225 | 5.98 | 26.6 | 108.8 | 0.24 |
| nand2_1 | A rise when B | top | 225 | 4.03 | 17.9 | 36.4 | 0.49 |
| nand2_1 | A fall when B | top | 225 | 4.35 | 19.3 | 36.5 | 0.53 |
| nand2_1 | B rise when A | top | 225 | 4.34 | 19.3 | 40.4 | 0.48 |
| nand2_1 | B fall when A | bottom | 225 | 5.96 | 26.5 | 36.7 | 0.72 |
| nor2_1 | A rise when !B | bottom | 225 | 5.35 | 23.8 | 38.7 | 0.61 |
| nor2_1 | A fall when !B | top | 225 | 4.00 | 17.8 | 40.5 | 0.44 |
| nor2_1 | B rise when !A | top | 225 | 4.94 | 22.0 | 40.1 | 0.55 |
| nor2_1 | B fall when !A | top | 225 | 5.14 | 22.8 | 37.1 | 0.62 |
| a221oi_1 | A1 rise when A2&!B1&!B2&!C1 | bottom | 195 | 10.28 | 52.7 | 85.3 | 0.62 |
| a221oi_1 | A1 fall when A2&!B1&!B2&!C1 | top | 195 | 7.07 | 36.2 | 85.1 | 0.43 |
| a221oi_1 | A1 rise when A2&!B1&B2&!C1 | bottom | 195 | 11.30 | 57.9 | 92.8 | 0.62 |
| a221oi_1 | A1 fall when A2&!B1&B2&!C1 | top | 195 | 7.93 | 40.6 | 83.7 | 0.49 |
| a221oi_1 | A1 rise when A2&B1&!B2&!C1 | bottom | 195 | 11.71 | 60.1 | 87.3 | 0.69 |
| a221oi_1 | A1 fall when A2&B1&!B2&!C1 | top | 195 | 9.37 | 48.0 | 99.1 | 0.48 |
| a221oi_1 | A2 rise when A1&!B1&!B2&!C1 | bottom | 165 | 6.71 | 40.7 | 100.1 | 0.41 |
| a221oi_1 | A2 fall when A1&!B1&!B2&!C1 | bottom | 165 | 7.34 | 44.5 | 79.4 | 0.56 |
| a221oi_1 | A2 rise when A1&!B1&B2&!C1 | bottom | 165 | 8.17 | 49.5 | 94.3 | 0.53 |
| a221oi_1 | A2 fall when A1&!B1&B2&!C1 | bottom | 165 | 8.58 | 52.0 | 124.9 | 0.42 |
| a221oi_1 | A2 rise when A1&B1&!B2&!C1 | bottom | 165 | 9.19 | 55.7 | 86.3 | 0.65 |
| a221oi_1 | A2 fall when A1&B1&!B2&!C1 | bottom | 165 | 9.71 | 58.8 | 79.4 | 0.74 |
| a221oi_1 | B1 rise when !A1&!A2&B2&!C1 | intermediate | 210 | 8.58 | 40.9 | 113.8 | 0.36 |
| a221oi_1 | B1 fall when !A1&!A2&B2&!C1 | top | 210 | 6.67 | 31.8 | 109.4 | 0.29 |
| a221oi_1 | B1 rise when !A1&A2&B2&!C1 | intermediate | 210 | 9.47 | 45.1 | 93.1 | 0.48 |
| a221oi_1 | B1 fall when !A1&A2&B2&!C1 | top | 210 | 7.48 | 35.6 | 94.1 | 0.38 |
| a221oi_1 | B1 rise when A1&!A2&B2&!C1 | intermediate | 210 | 11.40 | 54.3 | 99.1 | 0.55 |
| a221oi_1 | B1 fall when A1&!A2&B2&!C1 | top | 210 | 9.44 | 45.0 | 101.0 | 0.45 |
| a221oi_1 | B2 rise when !A1&!A2&B1&!C1 | intermediate | 195 | 8.41 | 43.1 | 101.5 | 0.42 |
| a221oi_1 | B2 fall when !A1&!A2&B1&!C1 | bottom | 195 | 8.60 | 44.1 | 110.8 | 0.40 |
| a221oi_1 | B2 rise when !A1&A2&B1&!C1 | intermediate | 195 | 8.31 | 42.6 | 145.5 | 0.29 |
| a221oi_1 | B2 fall when !A1&A2&B1&!C1 | bottom | 195 | 8.44 | 43.3 | 107.7 | 0.40 |
| a221oi_1 | B2 rise when A1&!A2&B1&!C1 | intermediate | 195 | 9.35 | 47.9 | 116.7 | 0.41 |
| a221oi_1 | B2 fall when A1&!A2&B1&!C1 | bottom | 195 | 11.00 | 56.4 | 98.1 | 0.58 |
| a221oi_1 | C1 rise when !A1&!A2&!B1&!B2 | top | 225 | 5.35 | 23.8 | 90.6 | 0.26 |
| a221oi_1 | C1 fall when !A1&!A2&!B1&!B2 | top | 225 | 5.96 | 26.5 | 108.0 | 0.25 |
| a221oi_1 | C1 rise when !A1&!A2&!B1&B2 | top | 225 | 5.42 | 24.1 | 87.0 | 0.28 |
| a221oi_1 | C1 fall when !A1&!A2&!B1&B2 | top | 225 | 5.59 | 24.9 | 94.5 | 0.26 |
| a221oi_1 | C1 rise when !A1&!A2&B1&!B2 | top | 225 | 5.78 | 25.7 | 127.4 | 0.20 |
| a221oi_1 | C1 fall when !A1&!A2&B1&!B2 | top | 225 | 7.48 | 33.3 | 104.0 | 0.32 |
| a221oi_1 | C1 rise when !A1&A2&!B1&!B2 | top | 225 | 5.41 | 24.0 | 92.6 | 0.26 |
| a221oi_1 | C1 fall when !A1&A2&!B1&!B2 | top | 225 | 5.82 | 25.9 | 81.4 | 0.32 |
| a221oi_1 | C1 rise when !A1&A2&!B1&B2 | top | 225 | 6.24 | 27.7 | 95.0 | 0.29 |
| a221oi_1 | C1 fall when !A1&A2&!B1&B2 | top | 225 | 6.50 | 28.9 | 98.0 | 0.29 |
| a221oi_1 | C1 rise when !A1&A2&B1&!B2 | top | 225 | 7.01 | 31.2 | 92.5 | 0.34 |
| a221oi_1 | C1 fall when !A1&A2&B1&!B2 | top | 225 | 8.93 | 39.7 | 96.8 | 0.41 |
| a221oi_1 | C1 rise when A1&!A2&!B1&!B2 | top | 225 | 7.26 | 32.3 | 136.7 | 0.24 |
| a221oi_1 | C1 fall when A1&!A2&!B1&!B2 | top | 225 | 8.47 | 37.7 | 114.9 | 0.33 |
| a221oi_1 | C1 rise when A1&!A2&!B1&B2 | top | 225 | 7.05 | 31.4 | 82.2 | 0.38 |
| a221oi_1 | C1 fall when A1&!A2&!B1&B2 | top | 225 | 8.44 | 37.5 | 89.3 | 0.42 |
| a221oi_1 | C1 rise when A1&!A2&B1&!B2 | top | 225 | 7.12 | 31.7 | 82.8 | 0.38 |
| a221oi_1 | C1 fall when A1&!A2&B1&!B2 | top | 225 | 8.24 | 36.6 | 79.8 | 0.46 |
| o311ai_1 | A1 rise when !A2&!A3&B1&C1 | bottom | 143 | 9.65 | 67.5 | 97.1 | 0.70 |
| o311ai_1 | A1 fall when !A2&!A3&B1&C1 | bottom | 143 | 9.13 | 63.9 | 78.1 | 0.82 |
| o311ai_1 | A2 rise when !A1&!A3&B1&C1 | intermediate | 154 | 9.47 | 61.5 | 83.3 | 0.74 |
| o311ai_1 | A2 fall when !A1&!A3&B1&C1 | bottom | 154 | 9.36 | 60.7 | 88.2 | 0.69 |
| o311ai_1 | A3 rise when !A1&!A2&B1&C1 | top | 210 | 7.59 | 36.2 | 82.1 | 0.44 |
| o311ai_1 | A3 fall when !A1&!A2&B1&C1 | bottom | 210 | 10.12 | 48.2 | 84.8 | 0.57 |
| o311ai_1 | B1 rise when !A1&!A2&A3&C1 | top | 225 | 5.95 | 26.4 | 99.5 | 0.27 |
| o311ai_1 | B1 fall when !A1&!A2&A3&C1 | intermediate | 225 | 8.85 | 39.3 | 92.5 | 0.43 |
| o311ai_1 | B1 rise when !A1&A2&!A3&C1 | top | 225 | 8.75 | 38.9 | 155.6 | 0.25 |
| o311ai_1 | B1 fall when !A1&A2&!A3&C1 | intermediate | 225 | 9.27 | 41.2 | 146.3 | 0.28 |
| o311ai_1 | B1 rise when !A1&A2&A3&C1 | top | 225 | 6.12 | 27.2 | 89.6 | 0.30 |
| o311ai_1 | B1 fall when !A1&A2&A3&C1 | intermediate | 225 | 7.91 | 35.1 | 123.5 | 0.28 |
| o311ai_1 | B1 rise when A1&!A2&!A3&C1 | top | 225 | 9.82 | 43.7 | 92.0 | 0.47 |
| o311ai_1 | B1 fall when A1&!A2&!A3&C1 | intermediate | 225 | 9.46 | 42.1 | 105.2 | 0.40 |
| o311ai_1 | B1 rise when A1&!A2&A3&C1 | top | 225 | 5.97 | 26.5 | 84.4 | 0.31 |
| o311ai_1 | B1 fall when A1&!A2&A3&C1 | intermediate | 225 | 8.49 | 37.7 | 88.4 | 0.43 |
| o311ai_1 | B1 rise when A1&A2&!A3&C1 | top | 225 | 7.97 | 35.4 | 88.9 | 0.40 |
| o311ai_1 | B1 fall when A1&A2&!A3&C1 | intermediate | 225 | 8.67 | 38.5 | 79.7 | 0.48 |
| o311ai_1 | B1 rise when A1&A2&A3&C1 | top | 225 | 5.51 | 24.5 | 84.2 | 0.29 |
| o311ai_1 | B1 fall when A1&A2&A3&C1 | intermediate | 225 | 7.59 | 33.7 | 107.5 | 0.31 |
| o311ai_1 | C1 rise when !A1&!A2&A3&B1 | top | 225 | 6.70 | 29.8 | 96.5 | 0.31 |
| o311ai_1 | C1 fall when !A1&!A2&A3&B1 | top | 225 | 6.45 | 28.6 | 88.9 | 0.32 |
| o311ai_1 | C1 rise when !A1&A2&!A3&B1 | top | 225 | 8.84 | 39.3 | 86.6 | 0.45 |
| o311ai_1 | C1 fall when !A1&A2&!A3&B1 | top | 225 | 6.54 | 29.1 | 89.0 | 0.33 |
| o311ai_1 | C1 rise when !A1&A2&A3&B1 | top | 225 | 6.07 | 27.0 | 110.4 | 0.24 |
| o311ai_1 | C1 fall when !A1&A2&A3&B1 | top | 225 | 6.34 | 28.2 | 81.0 | 0.35 |
| o311ai_1 | C1 rise when A1&!A2&!A3&B1 | top | 225 | 10.90 | 48.4 | 83.8 | 0.58 |
| o311ai_1 | C1 fall when A1&!A2&!A3&B1 | top | 225 | 7.03 | 31.2 | 83.8 | 0.37 |
| o311ai_1 | C1 rise when A1&!A2&A3&B1 | top | 225 | 6.08 | 27.0 | 83.6 | 0.32 |
| o311ai_1 | C1 fall when A1&!A2&A3&B1 | top | 225 | 5.83 | 25.9 | 78.7 | 0.33 |
| o311ai_1 | C1 rise when A1&A2&!A3&B1 | top | 225 | 8.29 | 36.9 | 104.9 | 0.35 |
| o311ai_1 | C1 fall when A1&A2&!A3&B1 | top | 225 | 6.26 | 27.8 | 83.1 | 0.34 |
| o311ai_1 | C1 rise when A1&A2&A3&B1 | top | 225 | 5.62 | 25.0 | 97.0 | 0.26 |
| o311ai_1 | C1 fall when A1&A2&A3&B1 | top | 225 | 5.32 | 23.7 | 108.8 | 0.22 |

| cell | vectors | arcs | model CPU (s) | per arc (s) |
|---|---:|---:|---:|---:|
| inv_8 | 1 | 2 | 7.6 | 3.79 |
| nand4_1 | 4 | 8 | 59.3 | 7.41 |
| nor3_2 | 3 | 6 | 38.2 | 6.37 |
| nand2_1 | 2 | 4 | 18.7 | 4.67 |
| nor2_1 | 2 | 4 | 19.4 | 4.86 |
| a221oi_1 | 21 | 42 | 336.6 | 8.01 |
| o311ai_1 | 17 | 34 | 262.0 | 7.70 |

The model load is apart: a one-point ngspice session took 7.2 s of CPU outside its transient analysis.

`impel char` of the whole cell list took 744.9 s of CPU for 100 arcs, of which 741.7 s is in the arcs above and the rest is the start of the worker processes. At the measured 7.45 s an arc, the eight plain first-release cells (122 arcs) and the fault rebuilds (10 arcs) take 16.4 CPU minutes against a budget of 15, so the budget does not hold. The architecture's line of 15 minutes also holds the extracted nand4_1 and a221oi_1 (50 arcs), which are not built yet; with them the same mean gives 22.6 CPU minutes.

Arcs above the aim of a tenth: inv_8 A rise when - (0.10), nand4_1 A rise when B&C&D (0.24), nand4_1 A fall when B&C&D (0.25), nand4_1 B rise when A&C&D (0.34), nand4_1 B fall when A&C&D (0.38), nand4_1 C rise when A&B&D (0.39), nand4_1 C fall when A&B&D (0.38), nand4_1 D rise when A&B&C (0.39), nand4_1 D fall when A&B&C (0.38), nor3_2 A rise when !B&!C (0.41), nor3_2 A fall when !B&!C (0.26), nor3_2 B rise when !A&!C (0.34), nor3_2 B fall when !A&!C (0.23), nor3_2 C rise when !A&!B (0.20), nor3_2 C fall when !A&!B (0.24), nand2_1 A rise when B (0.49), nand2_1 A fall when B (0.53), nand2_1 B rise when A (0.48), nand2_1 B fall when A (0.72), nor2_1 A rise when !B (0.61), nor2_1 A fall when !B (0.44), nor2_1 B rise when !A (0.55), nor2_1 B fall when !A (0.62), a221oi_1 A1 rise when A2&!B1&!B2&!C1 (0.62), a221oi_1 A1 fall when A2&!B1&!B2&!C1 (0.43), a221oi_1 A1 rise when A2&!B1&B2&!C1 (0.62), a221oi_1 A1 fall when A2&!B1&B2&!C1 (0.49), a221oi_1 A1 rise when A2&B1&!B2&!C1 (0.69), a221oi_1 A1 fall when A2&B1&!B2&!C1 (0.48), a221oi_1 A2 rise when A1&!B1&!B2&!C1 (0.41), a221oi_1 A2 fall when A1&!B1&!B2&!C1 (0.56), a221oi_1 A2 rise when A1&!B1&B2&!C1 (0.53), a221oi_1 A2 fall when A1&!B1&B2&!C1 (0.42), a221oi_1 A2 rise when A1&B1&!B2&!C1 (0.65), a221oi_1 A2 fall when A1&B1&!B2&!C1 (0.74), a221oi_1 B1 rise when !A1&!A2&B2&!C1 (0.36), a221oi_1 B1 fall when !A1&!A2&B2&!C1 (0.29), a221oi_1 B1 rise when !A1&A2&B2&!C1 (0.48), a221oi_1 B1 fall when !A1&A2&B2&!C1 (0.38), a221oi_1 B1 rise when A1&!A2&B2&!C1 (0.55), a221oi_1 B1 fall when A1&!A2&B2&!C1 (0.45), a221oi_1 B2 rise when !A1&!A2&B1&!C1 (0.42), a221oi_1 B2 fall when !A1&!A2&B1&!C1 (0.40), a221oi_1 B2 rise when !A1&A2&B1&!C1 (0.29), a221oi_1 B2 fall when !A1&A2&B1&!C1 (0.40), a221oi_1 B2 rise when A1&!A2&B1&!C1 (0.41), a221oi_1 B2 fall when A1&!A2&B1&!C1 (0.58), a221oi_1 C1 rise when !A1&!A2&!B1&!B2 (0.26), a221oi_1 C1 fall when !A1&!A2&!B1&!B2 (0.25), a221oi_1 C1 rise when !A1&!A2&!B1&B2 (0.28), a221oi_1 C1 fall when !A1&!A2&!B1&B2 (0.26), a221oi_1 C1 rise when !A1&!A2&B1&!B2 (0.20), a221oi_1 C1 fall when !A1&!A2&B1&!B2 (0.32), a221oi_1 C1 rise when !A1&A2&!B1&!B2 (0.26), a221oi_1 C1 fall when !A1&A2&!B1&!B2 (0.32), a221oi_1 C1 rise when !A1&A2&!B1&B2 (0.29), a221oi_1 C1 fall when !A1&A2&!B1&B2 (0.29), a221oi_1 C1 rise when !A1&A2&B1&!B2 (0.34), a221oi_1 C1 fall when !A1&A2&B1&!B2 (0.41), a221oi_1 C1 rise when A1&!A2&!B1&!B2 (0.24), a221oi_1 C1 fall when A1&!A2&!B1&!B2 (0.33), a221oi_1 C1 rise when A1&!A2&!B1&B2 (0.38), a221oi_1 C1 fall when A1&!A2&!B1&B2 (0.42), a221oi_1 C1 rise when A1&!A2&B1&!B2 (0.38), a221oi_1 C1 fall when A1&!A2&B1&!B2 (0.46), o311ai_1 A1 rise when !A2&!A3&B1&C1 (0.70), o311ai_1 A1 fall when !A2&!A3&B1&C1 (0.82), o311ai_1 A2 rise when !A1&!A3&B1&C1 (0.74), o311ai_1 A2 fall when !A1&!A3&B1&C1 (0.69), o311ai_1 A3 rise when !A1&!A2&B1&C1 (0.44), o311ai_1 A3 fall when !A1&!A2&B1&C1 (0.57), o311ai_1 B1 rise when !A1&!A2&A3&C1 (0.27), o311ai_1 B1 fall when !A1&!A2&A3&C1 (0.43), o311ai_1 B1 rise when !A1&A2&!A3&C1 (0.25), o311ai_1 B1 fall when !A1&A2&!A3&C1 (0.28), o311ai_1 B1 rise when !A1&A2&A3&C1 (0.30), o311ai_1 B1 fall when !A1&A2&A3&C1 (0.28), o311ai_1 B1 rise when A1&!A2&!A3&C1 (0.47), o311ai_1 B1 fall when A1&!A2&!A3&C1 (0.40), o311ai_1 B1 rise when A1&!A2&A3&C1 (0.31), o311ai_1 B1 fall when A1&!A2&A3&C1 (0.43), o311ai_1 B1 rise when A1&A2&!A3&C1 (0.40), o311ai_1 B1 fall when A1&A2&!A3&C1 (0.48), o311ai_1 B1 rise when A1&A2&A3&C1 (0.29), o311ai_1 B1 fall when A1&A2&A3&C1 (0.31), o311ai_1 C1 rise when !A1&!A2&A3&B1 (0.31), o311ai_1 C1 fall when !A1&!A2&A3&B1 (0.32), o311ai_1 C1 rise when !A1&A2&!A3&B1 (0.45), o311ai_1 C1 fall when !A1&A2&!A3&B1 (0.33), o311ai_1 C1 rise when !A1&A2&A3&B1 (0.24), o311ai_1 C1 fall when !A1&A2&A3&B1 (0.35), o311ai_1 C1 rise when A1&!A2&!A3&B1 (0.58), o311ai_1 C1 fall when A1&!A2&!A3&B1 (0.37), o311ai_1 C1 rise when A1&!A2&A3&B1 (0.32), o311ai_1 C1 fall when A1&!A2&A3&B1 (0.33), o311ai_1 C1 rise when A1&A2&!A3&B1 (0.35), o311ai_1 C1 fall when A1&A2&!A3&B1 (0.34), o311ai_1 C1 rise when A1&A2&A3&B1 (0.26), o311ai_1 C1 fall when A1&A2&A3&B1 (0.22).

CPU of each step of .ci/run, from the .ci/run of commit 340b890 on a fresh clone on 2026-12-20, green in 15.9 minutes of wall time, written by `/usr/bin/time` around each step:

| step | CPU (min) | wall (min) | eight cells, projected CPU (min) |
|---|---:|---:|---:|
| Python packages (make venv) | 0.6 | 0.6 | 0.6 |
| pytest unit tests | 3.7 | 3.7 | 3.7 |
| impel fit | 1.1 | 1.1 | 1.1 |
| impel char, every cell of cells.txt | 12.0 | 2.5 | 16.4 |
| merge and the pending check | 0.1 | 0.1 | 0.1 |
| impel verify --spice, every cell | 28.5 | 5.4 | 34.7 |
| signoff run, with the fault rebuilds | 5.5 | 2.4 | 5.7 |
| total | 51.4 | 15.9 | 62.3 |

The projection takes `impel char` from the measured mean per arc above, scales `impel verify` and signoff's checks other than its faults by 122 arcs over 100, and keeps the other steps as measured. signoff's faults check, the fault rebuilds, took 79 % of signoff's time in build/ci-run/signoff-report.json, and that share of its CPU is kept as measured. The architecture's budget for the whole run is about 55 CPU minutes.
