# Core resistor mismatch misses its 0.1 % allotment

Seen: the `resistor_match` row of the resistor array's own configuration (sigma/mean of the VREF
that the network alone gives, A = B = 0.57 V, B - C = 0.12 V, R4 fed I(R1) + I(R3b)) read
0.161 % on the schematic and 0.191 % on the extracted layout over 30 samples at tt, against
0.1 %. With 300 samples the same bench read 0.132 % (schematic) and 0.144 % (extracted). With
A = B = 0.98 V, the core's node voltage at 27 C, the schematic read 0.123 % over 300 samples.

Cause: the sizes give it. With the kit's 4.64 % / sqrt(w l) a string, R1 (10 units) has 0.150 %,
R4 (21 units) 0.104 % and R3 (61 units) 0.061 %. R1 enters VREF with the PTAT share of the branch
current (0.56 at 0.57 V, 0.43 at 0.98 V), so the sum is 0.136 % (0.127 % at 0.98 V). The figure
is the same at every corner, since ngspice keeps no body TC and the res corners scale every
string alike. The layout adds no systematic term that the bench can see.

Fix: none in the layout, which keeps the sizes of the schematic. Meeting 0.1 % with margin over
30 samples needs about three times the resistor area at the same resistances. The kit's next
width, 2.85 um with units of twice the length, gives 0.068 % at about four times the present
24,756 um2.
