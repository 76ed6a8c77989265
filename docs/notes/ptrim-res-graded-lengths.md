# The tapped section's graded lengths in Magic

Seen: the kit's generator for res_xhigh_po_1p41 draws the body centred on its origin, so a length
that is an odd multiple of 5 nm comes out 5 nm longer (l = 0.885 um drew and extracted as
0.89 um, 0.880 um as 0.88 um). Half of the section's 63 segments have such lengths. The first
way around it, drawing the row longer and moving each unit's high head down by selecting its
head, mcon and metal1 and `move`, printed "Bad assumption: Multiple types to paint! Fix me!" once
a unit; Magic's DRC of the result reported metal1 slivers at the old head positions, and the
extraction left the segments' high heads off their taps.

Cause: Magic moved the head and its metal1 but left a copy of the mcon that is stacked on the
head's poly contact, at the old place.

Fix: layout/ptrim_res.tcl draws the row at one length from the generator, with its guard ring,
then for each unit erases the body above its length and the high head's mcon, metal1 and contact,
and paints them again lower in the generator's order (mcon, metal1, head). A unit cut from
3.01 um to 0.88 um this way matched, layer by layer in KLayout, the generator's own unit of
0.88 um, except for p+ implant near the guard ring (the generator's own ring sits closer). The
script checks every body's drawn length against the schematic, and the extraction gives each of
the 64 devices the schematic's length to the nanometre. `signoff run` on the section's
configuration passed DRC, LVS and its row (2026-12-23, uncommitted work on commit 3657156).
