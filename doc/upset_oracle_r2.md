<!-- Written by tools/upset_table.py oracle from build/upset/bl_rlat_r2_x1/r2_sets3/tt.csv (`make upset-oracle`, 2026-12-20); run it again rather than edit. -->

# bl_rlat_r2_x1: SPICE against the oracle

Every list of r2_sets3.txt struck in both stored states at tt on the ladder of charges, on the schematic netlist, by the upset engine (`make upset-oracle`). A list recovers in SPICE only if it recovers at its crossing charge, at 50 fC and at 200 fC. Each rung gives its verdict and how long the listed nodes stayed wrong together.

| lists and states | oracle and SPICE agree | differ | the oracle fails | of those, recovered at the crossing charge alone |
|---|---|---|---|---|
| 184 | 184 | 0 | 48 | 48 |

| nodes | D stored | oracle | SPICE | crossing charge (fC) | at the crossing charge | at 50 fC | at 200 fC |
|---|---|---|---|---|---|---|---|
| N1 | 0 | recovered | recovered | 9.639 | recovered, 27.9 ps | recovered, 309.5 ps | recovered, 383.8 ps |
| N1 | 1 | recovered | recovered | 8.105 | recovered, 12.8 ps | recovered, 358.3 ps | recovered, 433.8 ps |
| N2 | 0 | recovered | recovered | 8.105 | recovered, 25.5 ps | recovered, 261.3 ps | recovered, 334.2 ps |
| N2 | 1 | recovered | recovered | 10.07 | recovered, 30.5 ps | recovered, 234.5 ps | recovered, 307.9 ps |
| N3 | 0 | recovered | recovered | 8.839 | recovered, 31.2 ps | recovered, 287.4 ps | recovered, 361.3 ps |
| N3 | 1 | recovered | recovered | 7.433 | recovered, 31.4 ps | recovered, 328.4 ps | recovered, 404.6 ps |
| N4 | 0 | recovered | recovered | 8.105 | recovered, 22.5 ps | recovered, 262.5 ps | recovered, 335.7 ps |
| N4 | 1 | recovered | recovered | 10.07 | recovered, 29.2 ps | recovered, 233 ps | recovered, 308.6 ps |
| N5 | 0 | recovered | recovered | 8.839 | recovered, 31.2 ps | recovered, 287.4 ps | recovered, 361.3 ps |
| N5 | 1 | recovered | recovered | 7.433 | recovered, 31.3 ps | recovered, 328.3 ps | recovered, 404.6 ps |
| N6 | 0 | recovered | recovered | 8.105 | recovered, 20.7 ps | recovered, 263.6 ps | recovered, 336.7 ps |
| N6 | 1 | recovered | recovered | 10.07 | recovered, 28.6 ps | recovered, 235.1 ps | recovered, 310.4 ps |
| N7 | 0 | recovered | recovered | 10.07 | recovered, 29.5 ps | recovered, 234.2 ps | recovered, 307.5 ps |
| N7 | 1 | recovered | recovered | 8.105 | recovered, 23.4 ps | recovered, 261 ps | recovered, 333.8 ps |
| N8 | 0 | recovered | recovered | 8.105 | recovered, 22.6 ps | recovered, 263.1 ps | recovered, 336.2 ps |
| N8 | 1 | recovered | recovered | 10.07 | recovered, 28.9 ps | recovered, 234.9 ps | recovered, 309.9 ps |
| N1 N2 | 0 | recovered | recovered | 9.639 | recovered, 2.6 ps | recovered, 306.8 ps | recovered, 382.4 ps |
| N1 N2 | 1 | recovered | recovered | 8.464 | recovered, 35.3 ps | recovered, 357 ps | recovered, 433.5 ps |
| N1 N3 | 0 | recovered | recovered | 10.07 | recovered, 14.2 ps | recovered, 276.9 ps | recovered, 350.8 ps |
| N1 N3 | 1 | recovered | recovered | 8.464 | recovered, 19.7 ps | recovered, 315.8 ps | recovered, 390.3 ps |
| N1 N4 | 0 | recovered | recovered | 10.98 | recovered, 11.2 ps | recovered, 320.9 ps | recovered, 398.2 ps |
| N1 N4 | 1 | recovered | recovered | 9.23 | recovered, 11.3 ps | recovered, 378.1 ps | recovered, 457.6 ps |
| N1 N5 | 0 | recovered | recovered | 10.07 | recovered, 27.2 ps | recovered, 225.4 ps | recovered, 297.7 ps |
| N1 N5 | 1 | recovered | recovered | 8.464 | recovered, 31.6 ps | recovered, 267.3 ps | recovered, 338.7 ps |
| N1 N6 | 0 | recovered | recovered | 8.839 | recovered, 23.2 ps | recovered, 274.6 ps | recovered, 349.1 ps |
| N1 N6 | 1 | recovered | recovered | 10.98 | recovered, 29.3 ps | recovered, 242 ps | recovered, 317.6 ps |
| N1 N7 | 0 | recovered | recovered | 10.51 | recovered, 12.7 ps | recovered, 198.7 ps | recovered, 272.6 ps |
| N1 N7 | 1 | recovered | recovered | 8.464 | recovered, 12.2 ps | recovered, 231.8 ps | recovered, 303.7 ps |
| N1 N8 | 0 | recovered | recovered | 8.464 | recovered, 27.7 ps | recovered, 260.9 ps | recovered, 335.2 ps |
| N1 N8 | 1 | recovered | recovered | 10.07 | recovered, 20.2 ps | recovered, 231.7 ps | recovered, 307.3 ps |
| N2 N3 | 0 | recovered | recovered | 8.105 | recovered, 8.9 ps | recovered, 260 ps | recovered, 333.6 ps |
| N2 N3 | 1 | recovered | recovered | 10.07 | recovered, 21.8 ps | recovered, 231.8 ps | recovered, 305.4 ps |
| N2 N4 | 0 | recovered | recovered | 8.464 | recovered, 21.5 ps | recovered, 230.1 ps | recovered, 305 ps |
| N2 N4 | 1 | recovered | recovered | 10.51 | recovered, 10.1 ps | recovered, 196.8 ps | recovered, 274.9 ps |
| N2 N5 | 0 | recovered | recovered | 8.839 | recovered, 13.3 ps | recovered, 273.5 ps | recovered, 347.2 ps |
| N2 N5 | 1 | recovered | recovered | 10.98 | recovered, 18.8 ps | recovered, 241.5 ps | recovered, 315.4 ps |
| N2 N6 | 0 | recovered | recovered | 8.464 | recovered, 23.3 ps | recovered, 207.7 ps | recovered, 279 ps |
| N2 N6 | 1 | recovered | recovered | 10.51 | recovered, 20.2 ps | recovered, 175.1 ps | recovered, 246.8 ps |
| N2 N7 | 0 | recovered | recovered | 11.46 | recovered, 24.2 ps | recovered, 242.2 ps | recovered, 315.9 ps |
| N2 N7 | 1 | recovered | recovered | 9.23 | recovered, 23.8 ps | recovered, 274.3 ps | recovered, 348 ps |
| N2 N8 | 0 | recovered | recovered | 8.464 | recovered, 21.1 ps | recovered, 237.8 ps | recovered, 315.5 ps |
| N2 N8 | 1 | recovered | recovered | 10.51 | recovered, 10.2 ps | recovered, 208.8 ps | recovered, 285.7 ps |
| N3 N4 | 0 | recovered | recovered | 8.839 | recovered, 14.5 ps | recovered, 284.5 ps | recovered, 358.3 ps |
| N3 N4 | 1 | recovered | recovered | 7.762 | recovered, 43.1 ps | recovered, 326.5 ps | recovered, 401.9 ps |
| N3 N5 | 0 | recovered | recovered | 9.23 | recovered, 25.7 ps | recovered, 262.9 ps | recovered, 336.4 ps |
| N3 N5 | 1 | recovered | recovered | 7.762 | recovered, 35.9 ps | recovered, 305.1 ps | recovered, 378.2 ps |
| N3 N6 | 0 | recovered | recovered | 10.07 | recovered, 25.8 ps | recovered, 298.9 ps | recovered, 373.5 ps |
| N3 N6 | 1 | recovered | recovered | 8.464 | recovered, 34.2 ps | recovered, 348.3 ps | recovered, 427.6 ps |
| N3 N7 | 0 | recovered | recovered | 10.51 | recovered, 20.5 ps | recovered, 166.1 ps | recovered, 238.2 ps |
| N3 N7 | 1 | recovered | recovered | 8.464 | recovered, 26.8 ps | recovered, 201.9 ps | recovered, 273.6 ps |
| N3 N8 | 0 | recovered | recovered | 8.839 | recovered, 10.4 ps | recovered, 275.4 ps | recovered, 349.2 ps |
| N3 N8 | 1 | recovered | recovered | 10.98 | recovered, 17.6 ps | recovered, 242.6 ps | recovered, 317.7 ps |
| N4 N5 | 0 | recovered | recovered | 8.105 | recovered, 3.8 ps | recovered, 261.4 ps | recovered, 335.2 ps |
| N4 N5 | 1 | recovered | recovered | 10.07 | recovered, 22 ps | recovered, 231.1 ps | recovered, 306.6 ps |
| N4 N6 | 0 | recovered | recovered | 8.464 | recovered, 21 ps | recovered, 241.1 ps | recovered, 315 ps |
| N4 N6 | 1 | recovered | recovered | 10.51 | recovered, 16 ps | recovered, 207.8 ps | recovered, 285.2 ps |
| N4 N7 | 0 | recovered | recovered | 9.23 | recovered, 22.9 ps | recovered, 276 ps | recovered, 349.6 ps |
| N4 N7 | 1 | recovered | recovered | 11.46 | recovered, 24.8 ps | recovered, 242.1 ps | recovered, 317.7 ps |
| N4 N8 | 0 | recovered | recovered | 8.464 | recovered, 25.2 ps | recovered, 210 ps | recovered, 282.9 ps |
| N4 N8 | 1 | recovered | recovered | 10.51 | recovered, 20.9 ps | recovered, 174.8 ps | recovered, 248.5 ps |
| N5 N6 | 0 | recovered | recovered | 8.839 | recovered, 13.1 ps | recovered, 284.6 ps | recovered, 358.5 ps |
| N5 N6 | 1 | recovered | recovered | 7.762 | recovered, 42.9 ps | recovered, 326.6 ps | recovered, 404.2 ps |
| N5 N7 | 0 | recovered | recovered | 10.07 | recovered, 23.7 ps | recovered, 226.6 ps | recovered, 300.3 ps |
| N5 N7 | 1 | recovered | recovered | 8.105 | recovered, 23.2 ps | recovered, 254.4 ps | recovered, 327.3 ps |
| N5 N8 | 0 | recovered | recovered | 10.07 | recovered, 25.2 ps | recovered, 298.9 ps | recovered, 373.5 ps |
| N5 N8 | 1 | recovered | recovered | 8.464 | recovered, 34.1 ps | recovered, 348.2 ps | recovered, 425.3 ps |
| N6 N7 | 0 | recovered | recovered | 8.464 | recovered, 32.8 ps | recovered, 261.3 ps | recovered, 334.6 ps |
| N6 N7 | 1 | recovered | recovered | 10.07 | recovered, 22.8 ps | recovered, 233 ps | recovered, 307.8 ps |
| N6 N8 | 0 | recovered | recovered | 8.464 | recovered, 18.3 ps | recovered, 237.7 ps | recovered, 316.5 ps |
| N6 N8 | 1 | recovered | recovered | 10.51 | recovered, 8.2 ps | recovered, 206.7 ps | recovered, 287.3 ps |
| N7 N8 | 0 | recovered | recovered | 10.07 | recovered, 22.6 ps | recovered, 231.3 ps | recovered, 304.8 ps |
| N7 N8 | 1 | recovered | recovered | 8.464 | recovered, 33.7 ps | recovered, 258.9 ps | recovered, 332 ps |
| N1 N2 N3 | 0 | fails | not recovered | 10.51 | recovered, 18.4 ps | upset, 1492 ps | upset, 1497 ps |
| N1 N2 N3 | 1 | fails | not recovered | 8.839 | recovered, 32.3 ps | upset, 1493 ps | upset, 1497 ps |
| N1 N2 N4 | 0 | recovered | recovered | 11.97 | recovered, 40.2 ps | recovered, 323.5 ps | recovered, 412.4 ps |
| N1 N2 N4 | 1 | recovered | recovered | 10.07 | recovered, 36 ps | recovered, 390.8 ps | recovered, 486.5 ps |
| N1 N2 N5 | 0 | recovered | recovered | 10.51 | recovered, 27.7 ps | recovered, 231.2 ps | recovered, 304.2 ps |
| N1 N2 N5 | 1 | recovered | recovered | 8.839 | recovered, 39.5 ps | recovered, 279.1 ps | recovered, 351.6 ps |
| N1 N2 N6 | 0 | recovered | recovered | 9.23 | recovered, 21 ps | recovered, 213 ps | recovered, 286.9 ps |
| N1 N2 N6 | 1 | recovered | recovered | 11.46 | recovered, 7.9 ps | recovered, 176.3 ps | recovered, 250.6 ps |
| N1 N2 N7 | 0 | recovered | recovered | 12.5 | recovered, 21.2 ps | recovered, 200.2 ps | recovered, 274.6 ps |
| N1 N2 N7 | 1 | recovered | recovered | 9.639 | recovered, 16.9 ps | recovered, 235.2 ps | recovered, 308.1 ps |
| N1 N2 N8 | 0 | fails | not recovered | 8.839 | recovered, 15.8 ps | upset, 1492 ps | upset, 1497 ps |
| N1 N2 N8 | 1 | fails | not recovered | 10.98 | recovered, 9.2 ps | upset, 1492 ps | upset, 1497 ps |
| N1 N3 N4 | 0 | recovered | recovered | 11.97 | recovered, 34.8 ps | recovered, 275.5 ps | recovered, 350.1 ps |
| N1 N3 N4 | 1 | recovered | recovered | 10.07 | recovered, 33.6 ps | recovered, 314.2 ps | recovered, 389.7 ps |
| N1 N3 N5 | 0 | fails | not recovered | 10.51 | recovered, 17.2 ps | upset, 1493 ps | upset, 1497 ps |
| N1 N3 N5 | 1 | fails | not recovered | 8.839 | recovered, 33 ps | upset, 1493 ps | upset, 1497 ps |
| N1 N3 N6 | 0 | fails | not recovered | 9.639 | recovered, 21.5 ps | upset, 1492 ps | upset, 1497 ps |
| N1 N3 N6 | 1 | fails | not recovered | 8.105 | recovered, 30 ps | upset, 1492 ps | upset, 1497 ps |
| N1 N3 N7 | 0 | fails | not recovered | 10.98 | recovered, 7.1 ps | upset, 1493 ps | upset, 1497 ps |
| N1 N3 N7 | 1 | fails | not recovered | 8.839 | recovered, 14.3 ps | upset, 1493 ps | upset, 1497 ps |
| N1 N3 N8 | 0 | recovered | recovered | 9.23 | recovered, 15.9 ps | recovered, 247.7 ps | recovered, 321.3 ps |
| N1 N3 N8 | 1 | recovered | recovered | 11.46 | recovered, 20.9 ps | recovered, 205.6 ps | recovered, 281 ps |
| N1 N4 N5 | 0 | recovered | recovered | 11.46 | recovered, 5 ps | recovered, 249.3 ps | recovered, 322.3 ps |
| N1 N4 N5 | 1 | recovered | recovered | 9.639 | recovered, 28 ps | recovered, 302.4 ps | recovered, 375.6 ps |
| N1 N4 N6 | 0 | fails | not recovered | 8.464 | recovered, 3.7 ps | upset, 1490 ps | upset, 1496 ps |
| N1 N4 N6 | 1 | fails | not recovered | 10.51 | recovered, 10.6 ps | upset, 1490 ps | upset, 1496 ps |
| N1 N4 N7 | 0 | fails | not recovered | 10.51 | recovered, 22.1 ps | upset, 1492 ps | upset, 1497 ps |
| N1 N4 N7 | 1 | fails | not recovered | 8.839 | recovered, 29.6 ps | upset, 1492 ps | upset, 1497 ps |
| N1 N4 N8 | 0 | recovered | recovered | 8.839 | recovered, 12.1 ps | recovered, 197 ps | recovered, 272.2 ps |
| N1 N4 N8 | 1 | recovered | recovered | 10.98 | recovered, 10.5 ps | recovered, 161.2 ps | recovered, 237.1 ps |
| N1 N5 N6 | 0 | recovered | recovered | 9.23 | recovered, 13.7 ps | recovered, 214.8 ps | recovered, 287.6 ps |
| N1 N5 N6 | 1 | recovered | recovered | 7.762 | recovered, 28 ps | recovered, 257.9 ps | recovered, 329.8 ps |
| N1 N5 N7 | 0 | fails | not recovered | 10.51 | recovered, 4.5 ps | upset, 1322 ps | upset, 1497 ps |
| N1 N5 N7 | 1 | fails | not recovered | 8.464 | recovered, 6.8 ps | upset, 1482 ps | upset, 1497 ps |
| N1 N5 N8 | 0 | recovered | recovered | 10.51 | recovered, 26.5 ps | recovered, 233.5 ps | recovered, 305.8 ps |
| N1 N5 N8 | 1 | recovered | recovered | 8.464 | recovered, 28.1 ps | recovered, 281.2 ps | recovered, 353 ps |
| N1 N6 N7 | 0 | recovered | recovered | 9.23 | recovered, 30.7 ps | recovered, 248.6 ps | recovered, 322.4 ps |
| N1 N6 N7 | 1 | recovered | recovered | 10.98 | recovered, 19.6 ps | recovered, 206.9 ps | recovered, 282.7 ps |
| N1 N6 N8 | 0 | recovered | recovered | 9.639 | recovered, 23.7 ps | recovered, 243.7 ps | recovered, 320.4 ps |
| N1 N6 N8 | 1 | recovered | recovered | 11.97 | recovered, 14.5 ps | recovered, 207.7 ps | recovered, 288.2 ps |
| N1 N7 N8 | 0 | fails | not recovered | 10.98 | recovered, 18.1 ps | upset, 1493 ps | upset, 1497 ps |
| N1 N7 N8 | 1 | fails | not recovered | 8.464 | recovered, 11.5 ps | upset, 1493 ps | upset, 1497 ps |
| N2 N3 N4 | 0 | fails | not recovered | 8.839 | recovered, 22.7 ps | upset, 1493 ps | upset, 1497 ps |
| N2 N3 N4 | 1 | fails | not recovered | 10.98 | recovered, 7.9 ps | upset, 1493 ps | upset, 1497 ps |
| N2 N3 N5 | 0 | recovered | recovered | 9.23 | recovered, 17.2 ps | recovered, 258.7 ps | recovered, 332.9 ps |
| N2 N3 N5 | 1 | recovered | recovered | 11.46 | recovered, 20.9 ps | recovered, 215.7 ps | recovered, 291.3 ps |
| N2 N3 N6 | 0 | recovered | recovered | 8.464 | recovered, 5.1 ps | recovered, 197.1 ps | recovered, 269.8 ps |
| N2 N3 N6 | 1 | recovered | recovered | 10.98 | recovered, 19.5 ps | recovered, 162.2 ps | recovered, 235.2 ps |
| N2 N3 N7 | 0 | recovered | recovered | 11.97 | recovered, 9.5 ps | recovered, 174.5 ps | recovered, 246.5 ps |
| N2 N3 N7 | 1 | recovered | recovered | 9.23 | recovered, 7.7 ps | recovered, 213.9 ps | recovered, 285.2 ps |
| N2 N3 N8 | 0 | recovered | recovered | 9.639 | recovered, 18.6 ps | recovered, 243.4 ps | recovered, 319.4 ps |
| N2 N3 N8 | 1 | recovered | recovered | 12.5 | recovered, 20.9 ps | recovered, 210.7 ps | recovered, 287.4 ps |
| N2 N4 N5 | 0 | recovered | recovered | 9.639 | recovered, 18.3 ps | recovered, 238.7 ps | recovered, 312.4 ps |
| N2 N4 N5 | 1 | recovered | recovered | 12.5 | recovered, 19.8 ps | recovered, 199.6 ps | recovered, 278.2 ps |
| N2 N4 N6 | 0 | fails | not recovered | 8.839 | recovered, 23.8 ps | upset, 1337 ps | upset, 1498 ps |
| N2 N4 N6 | 1 | fails | not recovered | 10.98 | recovered, 8 ps | upset, 1330 ps | upset, 1498 ps |
| N2 N4 N7 | 0 | fails | not recovered | 8.839 | recovered, 22.5 ps | upset, 1492 ps | upset, 1497 ps |
| N2 N4 N7 | 1 | fails | not recovered | 10.98 | recovered, 22.2 ps | upset, 1492 ps | upset, 1497 ps |
| N2 N4 N8 | 0 | fails | not recovered | 8.839 | recovered, 22.6 ps | upset, 1302 ps | upset, 1498 ps |
| N2 N4 N8 | 1 | fails | not recovered | 11.46 | recovered, 19.4 ps | upset, 1303 ps | upset, 1498 ps |
| N2 N5 N6 | 0 | recovered | recovered | 9.23 | recovered, 18.7 ps | recovered, 213.4 ps | recovered, 285.8 ps |
| N2 N5 N6 | 1 | recovered | recovered | 11.46 | recovered, 1.5 ps | recovered, 177 ps | recovered, 249.5 ps |
| N2 N5 N7 | 0 | fails | not recovered | 10.98 | recovered, 20.2 ps | upset, 1493 ps | upset, 1497 ps |
| N2 N5 N7 | 1 | fails | not recovered | 8.839 | recovered, 21.9 ps | upset, 1493 ps | upset, 1497 ps |
| N2 N5 N8 | 0 | fails | not recovered | 8.839 | recovered, 32 ps | upset, 1491 ps | upset, 1496 ps |
| N2 N5 N8 | 1 | fails | not recovered | 10.98 | recovered, 28.6 ps | upset, 1492 ps | upset, 1496 ps |
| N2 N6 N7 | 0 | recovered | recovered | 8.839 | recovered, 24.2 ps | recovered, 199 ps | recovered, 273.4 ps |
| N2 N6 N7 | 1 | recovered | recovered | 10.98 | recovered, 14.7 ps | recovered, 164.3 ps | recovered, 239.2 ps |
| N2 N6 N8 | 0 | fails | not recovered | 8.839 | recovered, 20.9 ps | upset, 1331 ps | upset, 1498 ps |
| N2 N6 N8 | 1 | fails | not recovered | 11.46 | recovered, 19.2 ps | upset, 1328 ps | upset, 1498 ps |
| N2 N7 N8 | 0 | recovered | recovered | 11.97 | recovered, 22.8 ps | recovered, 237.1 ps | recovered, 315 ps |
| N2 N7 N8 | 1 | recovered | recovered | 9.639 | recovered, 19.4 ps | recovered, 277 ps | recovered, 355.7 ps |
| N3 N4 N5 | 0 | fails | not recovered | 9.639 | recovered, 25.9 ps | upset, 1494 ps | upset, 1498 ps |
| N3 N4 N5 | 1 | fails | not recovered | 7.762 | recovered, 17.1 ps | upset, 1494 ps | upset, 1498 ps |
| N3 N4 N6 | 0 | recovered | recovered | 10.51 | recovered, 24.8 ps | recovered, 265.3 ps | recovered, 345 ps |
| N3 N4 N6 | 1 | recovered | recovered | 8.839 | recovered, 34 ps | recovered, 313.5 ps | recovered, 398.9 ps |
| N3 N4 N7 | 0 | recovered | recovered | 9.639 | recovered, 29 ps | recovered, 214.8 ps | recovered, 287.3 ps |
| N3 N4 N7 | 1 | recovered | recovered | 7.762 | recovered, 22.3 ps | recovered, 255.8 ps | recovered, 327.4 ps |
| N3 N4 N8 | 0 | recovered | recovered | 9.23 | recovered, 15.4 ps | recovered, 213.8 ps | recovered, 287 ps |
| N3 N4 N8 | 1 | recovered | recovered | 11.97 | recovered, 15.2 ps | recovered, 176.5 ps | recovered, 250 ps |
| N3 N5 N6 | 0 | recovered | recovered | 10.98 | recovered, 38 ps | recovered, 264.6 ps | recovered, 338.8 ps |
| N3 N5 N6 | 1 | recovered | recovered | 8.839 | recovered, 17.8 ps | recovered, 309.4 ps | recovered, 384.6 ps |
| N3 N5 N7 | 0 | fails | not recovered | 10.51 | recovered, 14.3 ps | upset, 1337 ps | upset, 1498 ps |
| N3 N5 N7 | 1 | fails | not recovered | 8.464 | recovered, 23.8 ps | upset, 1494 ps | upset, 1498 ps |
| N3 N5 N8 | 0 | fails | not recovered | 9.639 | recovered, 25.1 ps | upset, 1493 ps | upset, 1497 ps |
| N3 N5 N8 | 1 | fails | not recovered | 8.105 | recovered, 35.9 ps | upset, 1493 ps | upset, 1497 ps |
| N3 N6 N7 | 0 | recovered | recovered | 10.51 | recovered, 20.1 ps | recovered, 231.5 ps | recovered, 304 ps |
| N3 N6 N7 | 1 | recovered | recovered | 8.464 | recovered, 23.6 ps | recovered, 276 ps | recovered, 347.9 ps |
| N3 N6 N8 | 0 | fails | not recovered | 8.839 | recovered, 29.6 ps | upset, 1492 ps | upset, 1496 ps |
| N3 N6 N8 | 1 | fails | not recovered | 10.98 | recovered, 27.4 ps | upset, 1492 ps | upset, 1496 ps |
| N3 N7 N8 | 0 | recovered | recovered | 10.98 | recovered, 20.4 ps | recovered, 159.2 ps | recovered, 231.2 ps |
| N3 N7 N8 | 1 | recovered | recovered | 8.464 | recovered, 5.6 ps | recovered, 196.3 ps | recovered, 267.3 ps |
| N4 N5 N6 | 0 | fails | not recovered | 8.839 | recovered, 22.2 ps | upset, 1493 ps | upset, 1497 ps |
| N4 N5 N6 | 1 | fails | not recovered | 10.98 | recovered, 12.3 ps | upset, 1493 ps | upset, 1497 ps |
| N4 N5 N7 | 0 | recovered | recovered | 9.639 | recovered, 23.5 ps | recovered, 245.3 ps | recovered, 321.2 ps |
| N4 N5 N7 | 1 | recovered | recovered | 11.46 | recovered, 3.2 ps | recovered, 205.7 ps | recovered, 281.9 ps |
| N4 N5 N8 | 0 | recovered | recovered | 8.464 | recovered, 0.7 ps | recovered, 203.2 ps | recovered, 277.3 ps |
| N4 N5 N8 | 1 | recovered | recovered | 10.98 | recovered, 18.8 ps | recovered, 167.3 ps | recovered, 241.8 ps |
| N4 N6 N7 | 0 | recovered | recovered | 10.07 | recovered, 21.9 ps | recovered, 244.3 ps | recovered, 318.5 ps |
| N4 N6 N7 | 1 | recovered | recovered | 12.5 | recovered, 15.3 ps | recovered, 208.1 ps | recovered, 286 ps |
| N4 N6 N8 | 0 | fails | not recovered | 8.839 | recovered, 24.2 ps | upset, 1327 ps | upset, 1498 ps |
| N4 N6 N8 | 1 | fails | not recovered | 10.98 | recovered, 11.9 ps | upset, 1319 ps | upset, 1498 ps |
| N4 N7 N8 | 0 | recovered | recovered | 9.23 | recovered, 3.8 ps | recovered, 219.9 ps | recovered, 292.8 ps |
| N4 N7 N8 | 1 | recovered | recovered | 11.97 | recovered, 11.3 ps | recovered, 182.4 ps | recovered, 255.6 ps |
| N5 N6 N7 | 0 | fails | not recovered | 9.639 | recovered, 19.5 ps | upset, 1494 ps | upset, 1498 ps |
| N5 N6 N7 | 1 | fails | not recovered | 8.105 | recovered, 36.8 ps | upset, 1494 ps | upset, 1498 ps |
| N5 N6 N8 | 0 | recovered | recovered | 10.51 | recovered, 16.9 ps | recovered, 305.1 ps | recovered, 386 ps |
| N5 N6 N8 | 1 | recovered | recovered | 8.839 | recovered, 29.4 ps | recovered, 362.3 ps | recovered, 449.4 ps |
| N5 N7 N8 | 0 | recovered | recovered | 10.98 | recovered, 36.1 ps | recovered, 225.7 ps | recovered, 300 ps |
| N5 N7 N8 | 1 | recovered | recovered | 8.839 | recovered, 11.5 ps | recovered, 254.2 ps | recovered, 327.6 ps |
| N6 N7 N8 | 0 | fails | not recovered | 8.839 | recovered, 21.7 ps | upset, 1494 ps | upset, 1498 ps |
| N6 N7 N8 | 1 | fails | not recovered | 10.98 | recovered, 6.7 ps | upset, 1494 ps | upset, 1498 ps |
