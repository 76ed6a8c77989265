# The trim DAC's step changed twentyfold over corners

Seen: with the trim units as NMOS sinks (0.5/20 um) and their gate set by one wide diode
(48/20 um) fed 35 nA, the DAC's step at fixed nO and nL was 0.66, 1.7 and 13.6 nA at tt, ss_cold
and ff_hot (scratch DC bench of the trim DAC alone, 2026-12-22). At ff_hot the search then ended
two codes high in most samples, and the input-referred step doubled to 1.9 mV at tt once the
diode was fed from a narrow PMOS copy of the core current.

Cause: the kit's models are binned by device size. A 0.5 um wide unit and a 48 um wide diode fall
in different bins, and so do a 0.42 um PMOS copy and the 3.4 um bias copy, so their current
ratios move with process and temperature.

Fix: every current ratio that sets the step is made of devices of one geometry. The diode is 40
units of the DAC's own 0.5/20 um in parallel. Its 14 nA comes from a sink of three of the OTA
tail's own 2.15/4 um halves in series, through a 1:1 mirror of two equal PMOS devices. The step
then measured 0.71, 0.79 and 0.96 mV at ss_cold, tt and ff_hot (block bench `sweep`, nominal),
following n UT as the tail does.
