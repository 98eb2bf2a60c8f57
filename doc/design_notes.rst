Design notes
============

These notes keep each design failure met while the channel was built, with its symptom, its cause
and the fix. Figures name the run that made them.

Logic and cosimulation
----------------------

Calibration logic never stepped
   Symptom: in the first cosimulation the trim word stayed at 10000 and cal_done never rose.
   Cause: d_cosim maps the first node of a SPICE vector to the most significant bit of the
   Verilog port, so the clock reached the comparator input of the wrapper.
   Fix: the wrapper ``cal_cosim`` takes ``inputs[2]`` as the clock and ``inputs[0]`` as the
   comparator, and lists trim from bit 4 down, matching the order of the nodes in
   ``spice/channel.spice``.

gm/ID tables
------------

Sweep of pfet_01v8_lvt failed at L = 0.15 um
   Symptom: ngspice stopped with "could not find a valid modelname".
   Cause: the kit bins pfet_01v8_lvt from L = 0.35 um only.
   Fix: ``scripts/gmid.py`` sweeps that device from 0.35 um.
