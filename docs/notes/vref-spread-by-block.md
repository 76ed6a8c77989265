# VREF spread by block

Seen: with the search mended, `cal` at tt on the schematic (30 samples, 2026-12-22) spread VREF
by 0.57 % (sigma/mean) and 0.78 % on the extracted blocks, another draw of the same 30 samples,
against 0.833 %.

Cause: the terms below, each from a block run over mismatch at tt, carried to VREF through
VREF = R4 (dVSG / R1 + VSG / R3), where the PTAT share I_P / I is 0.42 and dVSG is 119 mV.

| term | block figure | at VREF, sigma |
|---|---|---|
| MP3 against the mean of MP1 and MP2 | 0.324 % a device at 8/40 um, 300 samples | 0.40 % |
| MP1 against MP2, through the core (0.3 of their ratio) | 0.458 % ratio | 0.14 % |
| pair, dVSG | 0.50 mV, 300 samples (pair's own bench) | 0.18 % |
| resistor ratios | 0.123 % at A = 0.98 V, 300 samples (array's own bench) | 0.12 % |
| residual offset after the search | about 0.3 mV | 0.11 % |
| sum (root of squares) | | 0.49 % |

Fix: the largest term first. MP1, MP2 and MP3 went from 8/40 um (320 um2) to 12/60 um (720
um2), with MPb scaled with them: the device's current spread fell to 0.21 % (300 samples), and
the sum above to 0.37 %. The larger gates on vg took the loop's phase margin from 64 to 54 deg,
so the second stage's load doubled to 52/4 um (1.2 uA), which brought it back to 63 to 67 deg at
the three corners and the supply current after done to about 2.4 uA. The verification run at tt
(extracted blocks, 30 samples, 2026-12-22) then spread VREF by 0.36 %.

Correction: the table understates MP1 against MP2. A copy of the model bench's transistor deck
at tt, nominal, with one mirror device's width raised by 0.3 % at a time (2026-12-22), moved VREF
by -1.53 times the change for MP2, +0.58 for MP1 and +0.95 for MP3. A current ratio MP2 / MP1
off by e moves VREF by -1.53 e, not 0.3 e: the extra current into B raises dVSG through R1. With
the mirror ratios' spread of about 0.3 % (a device pair, model records), the mirror is the
largest term at about 0.44 % of VREF, and the sum is about 0.50 %, as the model's draws give
(records run). Over the records run's 100 samples at tt the transistors spread VREF by 0.45 %
with the OTA's offset taken out; the 30 samples of the sign-off run, at 0.36 %, lie at the low
end of that. Both stay under the 0.833 % limit.
