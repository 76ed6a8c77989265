# Core pair mismatch sits on its 0.5 mV limit

Seen: the `pair_offset` row of the core pair's own configuration (sigma of dVSG with 0.12 uA
forced into A and into C, 30 samples at tt) read 0.451 mV on the extracted layout and 0.554 mV on
the schematic, against a limit of 0.5 mV. With 300 samples the same bench read 0.525 mV
(extracted) and 0.501 mV (schematic).

Cause: the pair is sized at the limit. The kit's constant gives 0.49 mV for P1 = 2 and P2 = 16
units of 10/8 um, and 30 samples estimate a sigma only to about 13 % (one standard error), so the
row passes or fails on the draw. The two netlists draw differently because the extracted one
carries the 24 dummies and numbers its devices in another order. The layout adds no systematic
term that the bench can see: the kit's models have no well-proximity parameters.

Fix: none in the layout, which keeps the sizes of the schematic. A margin needs more gate area in
P1 and P2 together, for example P1 = 3 and P2 = 24 units (about 0.40 mV by the same constant,
half as much gate area again), or larger units where dVSG(T) still allows it.
