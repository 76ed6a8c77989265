# The production trim's section: where it lies, how it is graded, how the benches see it

The architecture ("Production trim of the PTAT resistor") asks for a run of equal res_xhigh_po
segments in the interleaved array, a binary tree of minimum lvt transmission gates, and macro
benches on a netlist reduced to the static code. Three points were built otherwise, for these
reasons.

Equal segments miss the limits. VREF's step per code is the PTAT share of VREF times the change
of R(tap to C), and goes as 1 / R(tap to C)^2: with equal segments the steps at one end of the
range are 22 % larger than at the other (the model at tt). The PTAT share also grows from
ss_cold (0 C) to ff_hot (70 C), so that one code's step is 23 % larger at ff_hot. The two rows
that bind are the span at ss_cold (codes 32 to 63, 31 steps, at least 2.5 %) and the largest step
at ff_hot (at most 0.1 %): they leave a window of 1.2 % for the section's size if every step at
a corner is equal, and none with equal segments. The segments therefore take equal steps of
conductance, R_i = 1 / (G0 - i (G0 - G63) / 63), which makes the steps at a corner equal within
1.2 % (0.0878 to 0.0888 % at tt, trim bench). The section of 0.9355 units of the array (93.6
kohm) puts both rows inside the window: span at ss_cold +2.504 %, largest step at ff_hot 0.0999 %
(design runs of `trim`). The margins are small because the window is.

The section is a cell of its own (ptrim_res), drawn as one row of its own, not within the array.
Its taps are ports; in the array they would be ports of vref_res too, and the array's extraction,
which every bench runs, would then carry its 63 segments (P2 of the plan review puts the cost at
near twice a macro run's CPU time). The section is 9 % of R1, and a 1 % error in it moves VREF by
some 0.04 %, so its matching to the array matters little; its segments' shares are checked on
its extraction (signoff/ptrim_res.toml, row tap_share). An offset piece of 9.15 um between tap 0
and R1's bulk (9 whole units in the array) centres code 32 on 0.600 V at tt, so that the array
stays in whole units.

The macro benches' reduced view keeps every code, not only the static one: the section is one
kit resistor of its resistance, and the tap is V(t0) + V(B, t0) F(code), with F from the
segments' lengths and the code read from the pins. cal's tester programs the code that it
computes within the same run, which a netlist reduced to code 32 could not do. The trim bench
compares this tap with the whole tree's output at every code and corner: within 0.81, 3.40 and
0.29 uV at tt, ss_cold and ff_hot (row trim_view, at most 20 uV).

The code runs up with VREF: the OTA senses tap 63 - code, so code 0 is the longest R(tap to C)
and the lowest VREF, and code 32 the nominal.

The benches clock_low and clock_stop compare VREF with the nominal calibrated VREF of each corner,
written into them as numbers. The CI run of 303243d still carried the values of the design before
the trim (0.59630 V at tt) and printed 0.62 % at tt against a VREF of 0.600009 V; the row (at most
2 %) was met either way. The numbers are now those of that run's nominal `cal` (0.60001, 0.60131
and 0.60036 V at tt, ss_cold and ff_hot).
