# Core resistor mismatch misses its 0.1 % allotment

Seen: the `resistor_match` row of the resistor array's own configuration (sigma/mean of the VREF
that the network alone gives, A = B = 0.57 V, B - C = 0.12 V, R4 fed I(R1) + I(R3b)) read
0.161 % on the schematic and 0.191 % on the extracted layout over 30 samples at tt, against
0.1 %. With 300 samples the same bench read 0.132 % (schematic) and 0.144 % (extracted). With
A = B = 0.995 V, the core's node voltage at 27 C, the extracted array reads 0.129 % over the
sign-off run's 30 samples and the schematic 0.122 % over 300.

Cause: the sizes give it. With the kit's 4.64 % / sqrt(w l) a string, R1 (10 units) has 0.150 %,
R4 (21 units) 0.104 % and R3 (61 units) 0.061 %. R1 enters VREF with the PTAT share of the branch
current (0.56 at 0.57 V, 0.43 at 0.98 V), so the sum is 0.136 % (0.127 % at 0.98 V). R4 alone
takes the whole allotment. The figure is the same at every corner, since ngspice keeps no body TC
and the res corners scale every string alike. The layout adds no systematic term that the bench
can see.

## Attempts

Each attempt is the schematic of the network with other strings, run by `signoff sim` of the
`match` bench with `--schematic` at tt, 30 samples (the sign-off seed) and 300 samples,
2026-12-22. Body area is the sum of w l over the strings; array area is scaled from the drawn
array's 24,756 um2 for 155 units of 1.41 x 67.7 um.

| attempt | strings | body area | array area | 30 samples | 300 samples |
|---|---|---|---|---|---|
| as drawn | R1 10, R3a and R3b 61, R4 21 units of 1.41 um | 14,605 um2 | 24,756 um2 | 0.145 % | 0.122 % |
| 1 | R3a and R3b 61 units of 0.69 x 31.7 um (same resistance, a quarter of the area); R1 and R4 each two parallel strings of twice their units | 14,510 um2 | about 25,300 um2 | 0.088 % | 0.093 % |
| 2 | R4 two parallel strings of 42 units, the rest as drawn | 20,617 um2 | about 34,800 um2 | 0.087 % | 0.089 % |
| 3 | R4 and R1 each two parallel strings of twice their units, R3 as drawn | 23,482 um2 | about 39,600 um2 | 0.067 % | 0.069 % |

Attempt 1 meets the row at the present area, but only because ngspice scales 0.69 um and 1.41 um
strings alike: its res corners multiply every body by one factor, and the card's effective
width (w - 0.056 um) has no corner of its own. On silicon a width bias of 0.05 um moves a 0.69 um
string 8 % and a 1.41 um string 3.7 %, so R4 / R3 would shift by about 4 % over process, VREF by
about 2.3 % and the box TC with R3 / R1, none of which the calibration removes. Every ratio of the
core stays a whole number of one unit (the reason given in the cell, and design review DR6), so
attempt 1 is not taken.

Attempts 2 and 3 keep one unit and meet the row, at 1.4 and 1.6 times the array's area. The
architecture's area budget gives the pair, the resistors and the OTA's input pair together at
most 0.03 mm2; drawn, they take 6,487 + 24,756 + 906 = 32,149 um2, already 7 % over. Attempt 2
brings them to about 0.042 mm2 and attempt 3 to about 0.047 mm2, near the whole macro's 0.05 mm2.

Result: the row is out of reach within the architecture's area budget with one unit for every
ratio, and stays on the pending list as unmet with its best figure as drawn, 0.129 % (extracted,
30 samples). The VREF spread that the allotment serves is met with room: 0.358 % at tt against
0.833 % in the CI run. The 30 samples' sigma itself varies by about 13 % (one sigma) from draw to
draw, so a row at 0.1 % wants a true sigma near 0.085 %, which only attempt 3's area gives with
margin.
