# The planted detector slip stopped applying

Seen: the CI run of ee8b0c8 ended SIGNOFF FAIL for drovane with "ERROR faults 3 of 4 items
passed": the patch of detector_ramp_cap_slip exited with 1 (hunk 1 failed at line 34 of
cells/clock_detector.spice). Every row of the specification and of the project passed in that
run.

Cause: the patch was made on the detector cell of a5015ab; a later commit reworded the comment
lines above XCH that the hunk carries as its context, so the hunk no longer matched.

Fix: the patch made again on the present cell (the same one-line change of XCH from 30 to 3 um
wide, with the cell's present comment lines as context). A patch run on a copy of the cells
applied it cleanly; the next CI run applies it and runs its row.
