# Transistor drivers doubled the simulation time of a macro run

Seen: one nominal `cal` run at tt (one thread, the run's own deck rerun with ngspice -b) took
149 s with the first cut of the drivers (two minimum inverters on every input and output) and
the clock detector, against 46 s with the B-source drivers.

Cause: every clock edge now switches transistor gates, and ngspice resolves each switching gate
with some 15 extra time points and a hundred extra Newton iterations. Counted over the first
60 us of that deck (clock running, the logic in WAIT): 2005 time points and 5426 iterations
with the B-source drivers; 3155 and 12575 with the first cut's inverters alone; 4820 and 18090
with the detector too, reset through its own clock inverter. Neither a decoupling capacitor on vdd, nor
2 ns clock edges, nor longer channels in the clock buffer brought the count down, and explicit
wire-load capacitors on the switching nodes raised it.

Fix, in part: one gate on each input (the clock through a NOR with done, so that no clock edge
reaches the macro after done), one inverter on each output with the inversion done in the logic's
domain, and the detector's ramps reset by the clock buffer's one output (one ramp to vss, the
other to vdd): 2846 and 11896 without the detector, 3484 and 14274 with it. The slow output
drivers (note logic-drivers-edge-rate) added to it again: `cal --corner tt --samples 2 --seed 7
-j 1` took 326 s of CPU for its three runs, 109 s a run, against 45 s for the former deck rerun
under the same load. Open: a macro run still costs some 2.4 times its former CPU time.
