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

Fix: one gate on each analog input and one inverter on each output, with the inversions done
in the logic's domain; the clk pin, a digital input, goes to the logic's bridge directly and in
the analog part only to the gates of the clock detector's two reset switches (one ramp reset to
vss, the other to vdd), since any kit gate on the clock path cost some 20 s a run. The macro
benches with the logic bound their time step at 250 ns instead of 50 ns: `cal` at tt printed the
same code, VREF within 1 uV and the residual within 0.2 uV with either bound. `cal` stops its
clock 40 us before its end, after done, which also reads the supply current with the clock
stopped. One thread on the run's own deck, nominal `cal` at tt: 43 s with the supply-scaled
sources, 96 s with the NOR on the clock, 57 s with the direct clock and the 250 ns bound (that
deck had the clock running to the end).
