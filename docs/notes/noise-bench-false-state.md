# The noise bench took a false operating point

Seen: after the production trim went in (R1 split into its bulk, offset piece and tapped section,
the tap chosen by the trim's reduced view), `signoff sim signoff/drovane.toml noise --corner tt`
printed 0.085 uV/rtHz at 1 kHz, and the model bench at ss_cold stopped on a singular matrix in
the same deck. The operating point was VREF 1.67 V with vg below vss: a state with the loop
railed, in which B - C is still 0.68 V, so the deck's only check (B - C over 60 mV) passed it.
Run by hand without signoff's compatibility mode (hsa) the same deck found the right point, which
hid the fault for a while.

Cause: the deck's node guesses were the first cut's (vg only, and C at 0.88 V), not the loop
bench's; with the trim's extra nodes the solver's first step went to the railed state.

Fix: the loop bench's node guesses at each corner (vg, C at 0.9 V, the OTA's no and nl), and the
check of psrr and loop: core conducting and VREF between 0.1 and 1.2 V, printed as core_ok; no
noise figure without it. With them: 1.32, 1.34 and 1.35 uV/rtHz at tt, ss_cold and ff_hot
(design runs of the trim's first cut, `signoff sim signoff/drovane.toml noise --corner C`).
