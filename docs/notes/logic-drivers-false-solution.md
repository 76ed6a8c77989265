# The logic's supply-scaled drivers admitted a solution at 8.8 V

Seen: `signoff sim signoff/drovane.toml cal --corner tt --samples 2 --seed 7`, sample 70001: as
done rose near 173 us, vdd went to 8.8 V and every logic output to some 8.4 V in one time step;
done was never seen and the run printed none of its figures (offset_precal_mv alone).

Cause: cal_logic drove each analog net from a B-source V = v(vdd) x (bridge output) that returned
its current to vss. A source that follows vdd and can push current into any path back to vdd
gives the solver a second solution, which it found at that step.

Fix: the bridge drives only the gates of kit inverters on the macro's vdd and vss, and those
inverters drive the analog nets; each input passes through a kit gate on vdd and vss to a bridge
with fixed thresholds, so no source follows or divides by v(vdd). The same command then ran
every sample whole: nominal code 33 and 0.055 mV, sample 70001 code 36 and 0.407 mV, sample
70002 code 34 and 0.148 mV.
