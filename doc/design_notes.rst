Design notes
============

These notes keep each design failure met while the channel was built, with its symptom, its cause
and the fix. Each names its bench and corner. A bench without a configuration named ran through
``signoff sim`` on ``signoff/channel.toml`` with the cells of ``spice/`` at the commit being worked
on: the first cut up to commit bcfdc78, and the second round on the branches merged between commits
12bff69 and 1d3238f. Figures come from the schematics with estimated wire loads, except those in
the section on the peak detector's layout and where a note says extracted.

Logic and cosimulation
----------------------

Calibration logic never stepped
   Symptom: in the first cosimulation the trim word stayed at 10000 and cal_done never rose.
   Cause: d_cosim maps the first node of a SPICE vector to the most significant bit of the
   Verilog port, so the clock reached the comparator input of the wrapper.
   Fix: the wrapper ``cal_cosim`` takes ``inputs[2]`` as the clock and ``inputs[0]`` as the
   comparator, and lists trim from bit 4 down, matching the order of the nodes in
   ``spice/channel.spice``.

Logic bench and flow
   These were met on the way to the logic's self-checking bench (``logic``), its flow (``flow``)
   and the power row. They are failures of the benches' own code, in RTL simulation or on the
   routed netlist, with no analog corner.

Reset test read every sample as unknown
   Symptom: the reset test counted 115,680 unknowns in 115,680 samples while trim read 10000 and
   cal_done 0.
   Cause: Icarus 13's ``$isunknown`` returns 1 for any concatenation, known or not.
   Fix: one ``$isunknown`` per output.

Icarus and Verilator ran different cases
   Symptom: with the logic fault applied, Icarus counted 160 failures and Verilator 156.
   Cause: the seeded draws were task arguments, and the two simulators evaluate arguments in
   different orders, so the restarted cases got other offsets.
   Fix: each draw is its own statement, and the bench prints a digest of its cases, which the bench
   script compares between the two simulators.

Slack read as zero
   Symptom: the flow bench printed 0.0000 ns of slack at both corners.
   Cause: OpenSTA's ``sta::worst_slack_cmd`` returns seconds.
   Fix: the bench parses ``report_worst_slack``, with tests for sign and order.

Logic power from nine pins
   Symptom: OpenSTA annotated 9 of 308 pins from the search's VCD.
   Cause: ``$dumpvars(1, dut)`` records the nets of the top level only.
   Fix: ``$dumpvars(0, dut)`` annotates all 308, and the power script fails if any pin is left
   unannotated.

Model
-----

Model's gain with ideal amplifiers
   Symptom: the model bench (schematic, PD core extracted, commit 6f5461f and the model's branch)
   read 202.83 / 193.96 / 212.28 mV/fC against the transistor chain's 196.26 / 183.31 / 218.43 at
   tt / ss_cold / ff_hot, 3.35 / 5.81 / 2.82% apart, and peaked 0.2 to 0.25 us early.
   Cause: the stages' own dynamics. At tt the charge amplifier with stage 1 reads up to 1.135 times
   its ideal transfer near 630 kHz, and stage 2's closed-loop gain is 0.985 with extra lag.
   Fix: each stage's AC transfer, measured in place and divided by its ideal one, gives its
   closed-loop gain and a second-order section fitted up to 2 MHz.

Model without the resistors' capacitance
   Symptom: with those sections the model was 3.92 / 4.26 / 2.08% from the chain (same bench).
   Cause: the poly resistors' own capacitance was missing. At tt R3a puts 77 fF on plus (against
   0.91 pF there), and R3b with R2c put 86 fF on stage 2's inverting input.
   Fix: the resistors' end capacitances, measured in the bench's element run, load those nodes.
   The error is then 2.33 / 1.04 / 2.81%.

Model's noise fit at the charge amplifier
   Symptom: the model bench at tt (schematic) fitted to the noise at the charge amplifier's output
   read 40.7 e against the chain's 78.5 e, with a negative 1/f term.
   Cause: stages 1 and 2 add about 60 e in quadrature, and a bump from 10 to 100 kHz pulled the fit.
   Fix: the fit takes the noise at vsh referred to the input, 1 kHz to 2 MHz: 77.07 e against
   78.54 e.

Model's hold run fell back to tracking
   Symptom: operating points of the drawn core with the latch's nodesets held at 10 mV, but a DC
   step of 1 mV or a point at 460 mV fell back to tracking (tt, schematic control).
   Cause: the phase latches have two DC states, and gmin stepping drops the nodesets.
   Fix: the hold run is an 18 us transient that arms and latches the detector and then steps the
   forced level, with Gear integration, because the trapezoidal rule rang in the forcing source's
   current (-7.5 pA at ss_cold against -0.14 pA with Gear).

Model's held-peak error against the chain
   Symptom: the model's held-peak error is up to 0.85 mV from the chain's (ss_cold, 0.5 fC,
   schematic with the extracted core).
   Cause: the input filter of the write loop cancels the curvature term, so what is left does not
   scale with amplitude times curvature; the latch's charge and the drop before the latch, which the
   model leaves out, are the likely rest.
   Fix: none. The figure is printed, not judged.

Model's margin at ff_hot
   Symptom: 2.81% against the 3% of model_gain at ff_hot (same bench).
   Cause: the chain's slope from 0.5 to 1.5 fC carries the front end's compression of large
   pulses (the shaper's peak at tt reads 203.2 mV/fC at 0.5 fC and 199.0 at 1.5 fC), which the
   linear model leaves out.
   Fix: none yet.

gm/ID tables
------------

Sweep of pfet_01v8_lvt failed at L = 0.15 um
   Symptom: ngspice stopped with "could not find a valid modelname".
   Cause: the kit bins pfet_01v8_lvt from L = 0.35 um only.
   Fix: ``scripts/gmid.py`` sweeps that device from 0.35 um.

Whole-channel benches
---------------------

Cosimulation stopped with a time reversal
   Symptom: the first whole-channel run stopped at 3.06 us, during the supply ramp, with "time
   reversal in Icarus Shim VPI".
   Cause: the reset input changed the logic's outputs, d_cosim truncated the analog step to
   deliver them, and the analog solver then rejected a step and went back behind the time that
   Icarus had already reached. d_cosim cannot roll Icarus back.
   Fix: the logic's outputs carry a 10 ns delay (the ``delay`` parameter of d_cosim), so an
   output change that falls inside the current analog step is delivered directly instead of by
   truncation. A 10 ns output delay is below what the kit buffers add anyway.

Whole-channel runs were too slow for CI
   Symptom: 12 us of supply ramp and reset took 76 s of CPU for 3,789 time points.
   Cause: about 550 BSIM4 devices at about 20 ms a time point, with the 10 MHz clock forcing
   time points during the whole reset, and a print step of 20 ns that also capped the largest
   step.
   Fix: the fixture starts the clock 0.5 us before reset release and stops it after 200 cycles
   (the pulse source's count), and every whole-channel transient states a largest step of
   500 ns.

Threshold source lost current to its parallel resistor
   Symptom: with ithr at 40 nA the comparator fired on the baseline.
   Cause: the 10 MOhm in parallel with the bench's threshold source sits at about VBL, so it
   draws about 85 nA from the pin, more than the whole event threshold.
   Fix: the benches add 85 nA to every ithr level, so the net current into the pin is the one
   intended. The threshold error is measured on the threshold node itself, so this offset does
   not enter it.

Baseline holder started wound up
   Symptom: after reset release the baseline stayed 40 to 76 mV above VBL at every corner, from
   the whole channel and from the front-end start-up bench (tt, ss_cold and ff_hot).
   Cause: the integrator capacitor returned to vdd, so the supply ramp left its node at vdd with
   the injector off. The node then had to slew about 0.9 V at 13 mV/us (the fast-mode tail
   current into 1.6 pF), longer than the 50 us reset.
   Fix: the integrator is split into two equal MIM capacitors, one to vdd and one to vss, so the
   ramp leaves the node near mid-supply, close to its operating point. The baseline is then within
   1.2 mV (tt), 0.5 mV (ss_cold) and 3.7 mV (ff_hot) of VBL at reset release, and within 2.1 mV at
   100 us (front-end start-up bench with the BLH, schematic).

Front end
---------

MOS capacitors wired with the gate on the rail
   Symptom: peaking at 0.7 us and a gain of 380 mV/fC (noise bench, tt).
   Cause: the terminal order of the integrators' MOS capacitors was wrong (d g s b).
   Fix: the gate is on the signal node.

Folding sink as an NMOS mirror
   Symptom: ENC of about 300 e, dominated by bias devices.
   Cause: an 18-fold mirror copied the bias noise onto the CSA's folding node.
   Fix: an 8.3 kOhm res_high_po sink, filtered bias gates and a degenerated PMOS load.

Wrong integrator topology in stage 2
   Symptom: a high-frequency gain of 15.8 instead of 7.4, and unequal divider ratios.
   Cause: a T-network in the reference arm sets the driving-point impedance, which adds a zero
   and not a pole.
   Fix: an RC ladder on thin-oxide MOS capacitors in the signal arm.

Positive loop through vcsa_ref
   Symptom: the Tian loop gain of stage 1 read -180 degrees at DC and the gain was 4% high.
   Cause: stage 2's reference arm drew signal current from vcsa_ref, which is stage 1's
   reference.
   Fix: a 5 us RC filter on stage 1's reference. The loop_shaper1 probe cuts both paths.

False operating points from res_xhigh_po
   Symptom: nodes at -2 kV, vsh at -0.9 V or +2.7 V, depending on the corner and the order of
   analyses.
   Cause: the model's voltage term turns negative at a few hundred volts, and a free Newton
   start can land there.
   Fix: the small-signal benches set nodesets near the real levels and tighter gmin and rshunt,
   and check each operating point.

Slow start-up of the charge amplifier
   Symptom: CSA output at a rail for more than 150 us after the supply ramp.
   Cause: the Mf and Mz gate capacitors returned to vdd and dragged the gates up, a 26 us
   cascode-gate filter lagged, and only Mf could remove the charge that the ramp left on Cf.
   Fix: gate capacitors to vcsa_ref, filters of 5 to 8 us, and a switch that shorts Cf while rst
   is high (the csa cell gained an rst port).

Gain spread over the capacitor corners
   Symptom: 181.0 mV/fC at cap high and 220.7 mV/fC at cap low with typical transistors, about
   ±10%, where the plan expected ±5% (capgain bench, schematic).
   Cause: the integrators had to be shorter than the differentiator to absorb the amplifiers'
   delays, so the differentiator on MIM no longer compensates as much of the MIM spread.
   Fix: none yet. Both figures are inside the gain window. Shortening R1 further narrows the
   spread but costs about 50% in ENC.

Poly resistor noise missing from .noise
   Symptom: the stage 1 feedback resistor contributed nothing to the output noise.
   Cause: the kit draws the res_xhigh_po body as a behavioural resistor, which .noise treats as
   noiseless.
   Fix: the noise bench adds a 4kT/R current source across each poly body and prints the
   contribution of R1 (608 uV at tt).

Tail after a large event
   Symptom: 1.16 mV left 5 us after the peak of a 2 fC event (``tail``, tt).
   Cause: stage 2's reference arm drew signal current from vcsa_ref, which stage 1 took in
   through its 5 us reference filter.
   Fix: stage 2 returns to its own replica, vcsa_ref2, and the filter is gone, which leaves
   0.04 mV at tt. Sharing one replica with no filter gave 1.80 mV at ss_cold and 4% more gain.

Temperature coefficient through the resistor length
   Symptom: ``noise`` and ``tail`` stopped at every corner with "Error in line ... temper".
   Cause: ngspice evaluates temper only in behavioural expressions, not in the parameters of a
   subcircuit instance, so res_xhigh_po's missing coefficient cannot be put back in the netlist.
   Fix: R1, R2, R3 and the bias filters are res_high_po, which follows its coefficients, and the
   load reference of the charge amplifier is ten copies of its load resistor. The front end now
   holds about 16,200 um of 0.35 um poly against about 3,700 um of res_xhigh_po before, more
   area than the plan gave the bias and shaper cells.

Mz coupled the pulse into its gate line
   Symptom: a tail of 1.14 mV at ff_hot after the resistor change (``tail``).
   Cause: the twenty Mz gates couple about 25% of the vcsa swing into vgz, against 2% into vgf,
   so Mz conducts more than Mf during a large pulse.
   Fix: the vgz hold capacitor is 1.5 pF, which balances this against the holder's undershoot at
   ff_hot. ss_cold keeps 1.22 mV, from the holder's undershoot of about -1.6 mV against the front
   end's own +0.40 mV. Superseded by the shared gate line below (Recovery from a 20 fC event).

Stage 1 margin at ff_hot
   Symptom: 45.5 deg at ff_hot (``loop_shaper1``), and 41.8 deg with a 0.3 pF Miller capacitor.
   Cause: the lag of Cz against R1 in parallel with C1 in the feedback factor, which grew when R1
   was cut to 1.5 MOhm to centre the gain.
   Fix: the Miller capacitor is one 50 fF unit cell, which gives 55.3 deg.

Baseline at a rail over mismatch
   Symptom: the shaper output at -107 mV with the two replicas 6.9 mV apart (``noise`` operating
   point, tt, seed 2).
   Cause: stage 2 multiplies the replicas' offset about nine times, more than the first-cut
   holder's 4 nA sink could correct across R1.
   Fix: each replica is four separate copies of the 2 uA unit, which halves their offset to about
   2.5 mV sigma, and the holder's injector now steers ±10 nA.

One wide replica device
   Symptom: with one 23.6 um device in place of four, vcsa - vcsa_ref rose from 8.5 to 25 mV
   (an operating-point deck of the front end, tt, not kept) and the tail reached 2.9 mV at ss_cold.
   Cause: a wide device falls in another width bin of the kit models, so its threshold does not
   match the 5.9 um unit's.
   Fix: four separate 5.9 um copies.

Replica drawn low on purpose
   Symptom: tails of 2.8 mV at tt and 4.2 mV at ss_cold (``tail``).
   Cause: a second replica 20 to 30 mV low, meant to centre the holder's range, made the
   injector carry about four times its current, which sped up the holder's loop.
   Fix: the two replicas are equal.

Gain compressed at ss_cold
   Symptom: the channel bench read 168.4 mV/fC at ss_cold, against 179.7 mV/fC for the front end's
   own peak in ``noise``. A copy of peakhold at ss_cold read 172.6 mV/fC at 0.5 fC and 170.9 at
   2 fC.
   Cause: the charge that the reset leaves on Cf holds vcsa about 143 mV below the input at
   ss_cold, because Mf is almost off there. The cascode above the 0.25 V folding node then keeps
   only 0.115 V at the peak of a 2 fC event, and the amplifier loses open-loop gain. ``noise``
   starts from the operating point, where vcsa sits at the input's level, so it never showed this.
   Fix: the folding node sits at 0.17 V (xm8 4 um long, xrs 22.5 um long) and R3 is 2.2% longer to
   centre the gain. The channel bench reads 178.42 mV/fC at ss_cold and 217.53 mV/fC at ff_hot.
   ENC rose to 75.8 e (tt) and 84.1 e (ff_hot).

Small-event gain at ff_hot follows the CSA's level
   Symptom: in ``noise``'s linearity runs at ff_hot, the 0.05 fC gain is 236 mV/fC against 217 at
   2 fC with xrs 23.5 um long, 240 at 23 um and 214.7 at 22.5 um.
   Cause: not found. Stage 1's output shows it and the CSA's output does not, so the operating
   points of Mf and Mz in the pole-zero pair are the first suspects.
   Fix: the CSA's level at ff_hot is kept where the previous design had it. The cause stays open.

Gain margin at ss_cold
   Symptom: the whole run of commit 9e3fadd read 178.79 mV/fC at ss_cold and 218.59 mV/fC at
   ff_hot in the channel bench (extracted core), 8.8 and 11.4 mV/fC inside the gain window, where
   10 on each side was aimed at.
   Cause: the span of 39.8 mV/fC is the front end's own. ``noise`` reads 180.8 and 213.0 mV/fC for
   its peak, and the shaper peaks in ``peakhold`` at ss_cold (0.05, 0.5 and 2 fC) lie on one line of
   180 mV/fC, so nothing compresses there. Most of the span is the spread over the capacitor
   corners above. A change of a gain ratio scales both ends, and the best one (0.66% more gain)
   leaves 9.97 mV/fC on each side, so no ratio meets 10 on both.
   Attempt 1: R1 10% shorter (1.35 MOhm, tau_d 0.27 us), so that the peak factor follows the MIM
   corner more closely, and R3 15% longer (5.13 MOhm) to bring the gain back. ``noise`` read a
   ratio of 1.171 between ff_hot and ss_cold instead of 1.178 (1.168 with R1 15% shorter, 1.157 with
   30%), ENC 74.2 to 88.6 e and a peaking time of 1.004 us at tt. The whole run of commit 091ff26
   read 180.20 and 218.92 mV/fC, 10.2 and 11.1 mV/fC inside the window, but baseline_shift_mismatch
   rose to 0.563 mV at tt (sample 4, limit 0.3 mV), and that run's simulations took 14,216 s
   against 7,859 s. Taken back.
   Attempt 2: find which MIM capacitor carries the spread. ``noise`` at tt (schematic, commit
   51cd096 with one capacitor group at a time drawn about 9.5% larger) moved the small-signal gain
   by -8.5% for Cf, +9.9% for Cz, -3.0% for C1, -2.0% for C3 and -0.9% for stage 2's Miller
   capacitor. C1's own ratio (-9%) is mostly won back by the peak factor of a longer tau_d (+6%),
   but C3 is a MIM pole inside the shaping and follows the corner the same way as 1/Cf. Removing C3
   gave a ratio of 1.154 between ff_hot and ss_cold at 0.05 fC, against 1.173, but ENC rose to 89 to
   109 e once the peaking time was brought back.
   Fix: C3 at half a unit (0.12 us instead of 0.22 us), which keeps most of its noise filtering;
   integrator capacitors 27.5% larger, so that more of the peaking comes from MOS capacitors that do
   not follow the MIM corner; and 21 Cz units with 21 Mz copies, so that the pole-zero match holds,
   to bring the gain back. No resistor and no DC level moves. ``noise`` (schematic, commit 6f5461f)
   reads a 0.5 to 2 fC slope of 184.65 / 197.06 / 214.73 mV/fC at ss_cold / tt / ff_hot (ratio 1.163
   against 1.197), ENC 74.2 / 80.6 / 89.4 e and a peaking time of 1.036 us at tt. The channel bench
   (extracted core, same commit) reads 183.70 / 199.41 / 218.65 mV/fC, 13.7 and 11.4 mV/fC inside
   the window. At tt ``frontend_startup`` over its 4 mismatch samples reads at most 0.124 mV of
   baseline shift (limit 0.3), ``tail`` at most 0.49 mV (ss_cold) and ``loop_blh``,
   ``loop_shaper1`` and ``loop_shaper2`` at least 74.9, 60.4 and 73.1 deg over the three corners.

Slope of the gain at tt
   Symptom: ``noise`` at tt reads 200.6 mV/fC at 0.05 fC and a slope of 195.9 mV/fC from 0.5 to
   2 fC, a linearity error of 2.4%.
   Cause: not found. It appears at stage 1's output already (71.3 to 69.7 mV/fC) while the CSA's
   output moves by 0.3%, and doubling stage 1's output stage changed nothing.
   Fix: none. ``noise`` prints the linearity figure at every corner, and no row judges it.

Discriminator and baseline holder
---------------------------------

Slow trip-point measurement
   Symptom: a DC sweep for the trip point took 4.5 minutes a run, with gmin stepping at every
   point.
   Fix: a unity-gain servo on the comparator's output stage finds the trip point in one
   operating point (about 5 s). A servo of gain 1000 around the whole chain failed in some
   mismatch samples.

Servo range
   Symptom: a false trip shift of 217 mV at thresholds above +0.36 V.
   Cause: the servo was referred to VBL and could not reach them.
   Fix: the servo is referred to the threshold node.

Non-converged half-cell point
   Symptom: one ss_cold sample printed a half-cell step of -1167 mV.
   Cause: an operating point with cal_done high did not converge, and the range check caught
   it.
   Fix: a nodeset for the flag logic and an explicit convergence check in the trim script.

Rth 10% low
   Symptom: a threshold of 90.4 mV at 1 uA.
   Cause: res_high_po_0p35 has about 995 Ohm/um plus 962 Ohm of ends in the kit's models.
   Fix: l = 24.16 um a segment, which gives 100.8 mV at 1 uA (disc_tran, tt).

Slow comparator
   Symptom: a delay of 163 ns at 5 mV overdrive.
   Cause: the second-stage mirror and output gates were too large.
   Fix: smaller devices give 65 ns at tt. The offset sigma rose from about 3.3 to 4.1 mV.

BLH reference too strong
   Symptom: a normal-mode time constant of 12 us and a fast-mode phase margin of 2.9 degrees.
   Cause: the vbp-derived reference gave 44 nA instead of 10 nA.
   Fix: two long devices in series and a 1.6 pF integrator.

BLH railed at ff_hot
   Symptom: the baseline sat 13 mV below VBL.
   Cause: a 2 nA sink could not absorb the current of Mz at ff_hot.
   Fix: a sink of about 4 nA.

Baseline moved between modes
   Symptom: 1 mV between the fast-mode and normal-mode baselines.
   Cause: the mirror node moves 170 mV between modes and the transconductor's gain was finite.
   Fix: lvt cascodes at VBL, which leave 0.12 to 0.19 mV (loop_blh, three corners).

Mode-switch kick
   Symptom: a 6.4 mV step on the integrator and a 10.6 mV baseline swing when rst fell.
   Cause: the charge that moves the mirror node reached the integrator.
   Fix: a small capacitor from the inverted rst supplies that charge, with a smaller pair and a
   separate sink reference. The remaining excursion is 0.8 mV at tt and 1.3 mV at ss_cold
   (blh_mode).

Calibration ran in 9 us instead of 14.5 us
   Symptom: the trim search decided a bit every 1.5 to 1.6 us instead of every 2.5 us, and
   cal_done rose 9.0 us after reset release (channel bench, tt).
   Cause: the input bridge had an unknown band between 0.5 V and 1.1 V. A clock edge that the
   analog solver stepped through in two steps reached Icarus as 0 to x and then x to 1, two
   rising edges, so the counters ran up to twice as fast.
   Fix: both thresholds of the input bridge are at half the supply, so there is no unknown band.

Reset and calibration sequence
------------------------------

These notes come from the schematic with estimated wire loads, in runs of ``signoff sim`` on the
front-end start-up bench (``frontend_startup``), ``loop_blh``, ``blh_mode`` and the channel bench.

Baseline moving through the search
   Symptom: with the first-cut holder and rst 80 us wide, the baseline at the end of the search was
   0.50 mV (tt), 2.52 mV (ss_cold) and 0.51 mV (ff_hot) away from its level 500 us later
   (``frontend_startup``).
   Cause: the fast holder was still settling when rst fell, and about 8 fC of mirror-gate charge
   reached the integrator at the mode change. The fixed 7 fF compensation capacitor cancelled it
   at tt only, leaving +1.9 fC at ss_cold and -1.3 fC at ff_hot.
   Fix: the Cf short acts only for the first 31 to 33 us of each reset, every rst pulse is at least
   120 us wide, and the integrator is cut off from the transconductor from rst's fall until 41 to
   67 us later, while the transconductor's output is parked on a follower of the hold node. At
   80 us the shift was 1.48 mV at ss_cold. At 100 us it was 0.047 mV (ss_cold) and 0.081 mV
   (ff_hot), and 120 us was chosen for margin.

Holder's injector lost its gain over mismatch
   Symptom: in a 4-sample run at tt, one sample's baseline sat 10 mV off and was still drifting,
   and another sat 27 mV off with the integrator at a rail (``frontend_startup``).
   Cause: the single PMOS injector's gain depends exponentially on its current, and the shaper's
   offsets across R1 need several nA of correction.
   Fix: an NMOS pair steers a 21 nA tail against a 10.5 nA source, a range of ±10 nA.

Fast and slow equilibria differed
   Symptom: a shift of 0.27 mV (tt) and 0.46 mV (ff_hot) between the baseline at the search and
   the later one (``frontend_startup``).
   Cause: the mirror gate moves by 0.17 V between the modes while the output stays near VBL, and
   the mirror's output resistance is finite.
   Fix: a self-cascoded mirror. The static difference between the modes is 0.023 to 0.029 mV
   (``loop_blh``, three corners).

Switch charge on the hold node
   Symptom: the hold node stepped by -0.08 mV at the cut-off and +0.20 mV at the reconnection
   (``frontend_startup``, ff_hot).
   Cause: a closing switch draws all of its channel charge from the hold node, and an opening
   one returns only about half, so a half-width dummy cannot cancel both edges.
   Fix: gate edges of about 100 ns and full-width dummies. The tail switch and the compensation
   capacitor act about 200 ns after rst, so the switches are open before the mode change starts.

No reconnection at ff_hot
   Symptom: the holder never reconnected to its integrator at ff_hot (``frontend_startup``).
   Cause: the minimum-length precharge PMOS leaked more than the 1 nA that discharges the delay
   node at 85 C.
   Fix: the precharge device is 4 um long.

NaN operating points at ss_cold
   Symptom: ``frontend_startup`` stopped at its first time point with "timestep too small", and
   ``loop_blh`` gave NaN node voltages, both at ss_cold.
   Cause: the kit's nfet_01v8 model returns NaN at w = 0.42 um, l = 20 um at that corner.
   Fix: the holder's long devices are 16 um wide.

Holder's fast-mode margin
   Symptom: 33.4 deg in fast mode at ss_cold (``loop_blh``).
   Cause: the first differential injector had about twice the transconductance needed.
   Fix: six lvt devices in series on each side, which give 52.6 deg.

False operating points of the holder benches
   Symptom: ``blh_mode`` at ss_cold and ff_hot stopped on res_xhigh_po's overflow, and
   ``loop_blh`` in fast mode settled with the transconductor's pair off, the baseline 30 mV low.
   Cause: free Newton starts.
   Fix: the benches include ``bench/frontend_guess.spi``, with rail clamps and nodesets, and each
   checks its operating point, including the tail, before it measures.

Baseline moved when the holder parked its output
   Symptom: the baseline moved 0.40 mV between rst's fall and 100 us later, 0.36 mV of it within
   the first 14 us (``frontend_startup``, ff_hot).
   Cause: two parts. While the slow switch to the hold node was still closing, the output already
   sat on the dump node, and the follower's offset of about 2 mV drove charge into the hold node
   (0.20 mV with 20 ns steps). The rest came from the simulator: the default 1 pS gmin against
   the 1 nA slow pair gave a false 0.3 mV slow-mode offset, and 200 ns steps left 1.1 mV across a
   closed switch.
   Fix: the parking gate breaks before it makes, and the bench runs with gmin = 1e-15 S,
   rshunt = 1e14 Ohm and 20 ns steps, which gives 0.015 to 0.051 mV. The whole-channel benches
   still run with the default gmin and 500 ns steps, and how much that moves their figures has
   not been measured.

Holder's undershoot after a large event at ss_cold
   Symptom: 1.52 mV left 5 us after the peak of a 2 fC event (``tail``, ss_cold), against 1 mV.
   Cause: the holder's pair delivers its whole tail current while the pulse passes. With the loop
   opened its share was -0.92 mV (tt), -1.90 mV (ss_cold) and -0.52 mV (ff_hot), against the front
   end's own +0.51, +0.41 and +1.47 mV. The loop was 3.4 times faster at ss_cold than at ff_hot,
   because its vbp copy ran in weak inversion, so no single loop speed served both corners.
   Fix: the holder's references come from one copy of the vbp unit divided by ten NMOS cells,
   which brings the spread of the slow time constant down to 1.6 times, the integrator is doubled
   to two 1.6 pF halves, and the vgz hold is 3 pF. The tail is 0.28 (tt), 0.48 (ss_cold) and
   0.49 mV (ff_hot).

Doubled integrator slowed the start-up
   Symptom: with the old references and the integrator doubled, the baseline was still 0.73 mV off
   when rst fell, and baseline_shift read 0.40 mV (``frontend_startup``, ff_hot).
   Cause: the fast mode at ff_hot became too slow to settle between the Cf release and rst's fall.
   Fix: the divided reference speeds the ff_hot loop back up (fast time constant 11.0 us), which
   gives 0.032 mV.

Injector range off centre
   Symptom: one of ten mismatch samples used all but 1.5 nA of the injector's positive range (the
   operating point of ``tail`` by hand, tt, 1.62 V, seeds 1 to 10).
   Cause: the injector's tail carries about 27 nA rather than 21 nA, against a source of about
   11 nA.
   Fix: the source is about 14 nA. Over the ten samples the baseline sits within -2.7 to +5.0 mV
   of VBL and at least 2.7 nA of range is left.

Gain lost for events after the power-up reset
   Symptom: with rst released 120 us after a 5 us supply ramp, twelve 2 fC events 30 us apart were
   held at 185.6 mV/fC for the first and 49.5 mV/fC for the twelfth at ss_cold, and vcsa fell by
   33 mV per event (``train``, extracted detector core, commit a8bdc3a).
   Cause: the gate line vgf of Mf and Mz returns its 4 pF to vcsa_ref, so the supply ramp lifted it
   with the reference, and only the replicas' 180 pA pulled it down. It read 0.51 V when rst fell at
   ss_cold, against 0.085 V at its operating point, so Mf was off, and each event's charge stayed on
   Cf until the folded cascode left saturation. No bench had put more than 2 fC of in-range charge
   into the channel after the reset.
   Fix: while rst is high, a follower of 0.5 uA copies a short replica of Mf (0.42 by 3 um at
   90 pA, the long replicas' current density) onto the line through a switch, and the long replicas
   take over when rst falls. The line reaches the replica's level by 80 us into the reset. It
   then sits 19, 15 and -5 mV from the level it reaches 4 ms later at ss_cold, tt and ff_hot, the
   short replica's length and the follower's offset together (front-end scratch runs of bias, csa,
   shaper and blh through ``signoff sim``). The held gain of the twelve events is 185.4 to
   187.8 mV/fC at ss_cold, 200.9 to 202.1 at tt and 220.8 to 221.3 at ff_hot with the 5 us ramp,
   and 185.5 to 187.3, 201.0 to 201.5 and 220.6 to 221.4 with a 1 ms ramp, for which the settling
   pulse never fires (``train``, extracted detector core, the change below included). The 0.5 fC
   event of the overload bench now peaks at 87.7 mV at ss_cold.

Baseline moved once Mf conducted after the reset
   Symptom: with the precharge above and the 31 to 33 us settling pulse, baseline_at_release read
   0.345 mV and baseline_shift 0.305 mV at ss_cold, against 0.3 mV (``frontend_startup``).
   Cause: the bias lines were still settling when the pulse ended at 37 us. The input then drifted
   by 11 mV and left vcsa 104 mV below it. With Mf at its operating point, Cf discharged over about
   400 us after rst fell, and Mf and Mz saw drain voltages 11.5 mV apart, because vcsa_ref sits
   that far below the input at ss_cold. The pole-zero network therefore did not cancel the
   relaxation, and the baseline rose by 0.4 mV and came back. As a check only, a replica 20% wider
   moved vcsa_ref 7 mV closer to the input and gave 0.14 and 0.19 mV.
   Fix: the settling pulse, which shorts Cf and bypasses the charge amplifier's filters, lasts 72 to
   75 us (delay capacitor 9.3 pF instead of 4.2 pF), so Cf is released after the bias lines have
   settled, 45 to 48 us before rst falls at the minimum width. vcsa is within 1 mV of the input
   when rst falls. The figures are 0.116 and 0.053 mV at ss_cold, 0.093 and 0.007 mV at tt and
   0.035 and 0.024 mV at ff_hot, and baseline_shift_mismatch reads 0.132 mV over four samples at tt
   (``frontend_startup``, schematic). A later rst pulse gets the short again only after rst has been
   low for about 30 us (ff_hot) to 50 us (ss_cold), and a shorter short until about 150 us.

Integration of the whole channel
--------------------------------

Reset release disturbed the first trim decisions
   Symptom: vsh fell to 30 mV below VBL when rst fell and needed about 8 us to settle, while the
   logic decides its first bit 4.5 us after release (channel bench, tt).
   Cause: charge injection of the switch that shorts Cf while rst is high.
   Fix: a half-width dummy switch on the input, driven by the inverted rst, with 1 ns gate edges.
   The baseline is now within 1.9 mV (tt), 3.3 mV (ss_cold) and 4.2 mV (ff_hot) of its pre-release
   level 2 us after release (frontend_startup, schematic). A dummy of equal width cancelled at tt
   only, because it has two overlaps against the switch's one, and a slower gate edge left more
   charge on the input.

Reset release of Cf by a one-shot
   Symptom: releasing the Cf switch 12 us after rst rose left the CSA output at 0.52 V instead of
   0.82 V.
   Cause: the input level was still settling, and once Cf floats that drift appears about nine
   times larger at the output.
   Fix: Cf is released when rst falls. A one-shot now only bypasses the load-gate and cascode-gate
   filters for the first 30 us of every reset. Its delay capacitor is a PMOS in accumulation,
   because an NMOS has almost no capacitance below threshold.

Bias lines moved while flag was high
   Symptom: VBL fell by about 6 mV and recovered over about 5 us each time flag was high, and the
   channel read 163 mV/fC on a 0.5 fC event and 190 mV/fC on a 1.5 fC event (channel bench, tt).
   Cause: vbn was filtered through 2 MOhm and 3.3 pF, so charge that the peak detector's switched
   devices coupled into the shared bias lines moved every block's bias, the VBL reference among
   them, for microseconds.
   Fix: the VBL reference, its buffer and the replicas run on private bias copies, and the shared
   vbn and vbp are separate diodes with 5.4 and 5.6 pF of decoupling. 100 fC injected in 10 ns into
   vbn or vbp now moves VBL by at most 0.14 mV (bias_kick, three corners). The peak detector takes
   its bias through one mirror device into a local diode. The front end then reads 194 mV/fC from
   0.05 to 1.5 fC in the whole channel at tt.

Faster bias filters cost noise
   Symptom: ENC rose from 63 e to 72 e at tt.
   Cause: the load and cascode gate filters had been shortened to settle faster after reset.
   Fix: the filters keep their time constants and are bypassed only during the first 30 us of a
   reset.

Benches that instantiate inner amplifiers
   Symptom: a change of the stage 1 Miller capacitor showed no effect in a loop bench.
   Cause: a deck that instantiates ``csa_amp`` or ``shaper_amp1`` directly reads them from the
   repository's files, not from the configured schematic.
   Fix: such changes are verified in the repository copy of the cell.

Reset in the middle of the search changed the trim word
   Symptom: with the first-cut 55 us reset, a reset raised 8 us into a search and released again
   ended with trim word 14, against 12 from the undisturbed search before it (``restart``, tt).
   Cause: the search trimmed against a baseline that was still settling from the CSA's release,
   and a short reset left it settling differently each time.
   Fix: the early Cf release and the 120 us reset of the calibration sequence above. Both searches
   now end at word 15 at tt.

Idle read measured against the wrong level
   Symptom: the first version of ``idle_read`` read 155 mV on pdo during a read with nothing held
   (tt), although pdo did not move during the read.
   Cause: pdo had never been driven, and the read switch's off-state leakage had charged its 1 pF
   load to about 155 mV over the reset. The bench compared pdo with 0 V.
   Fix: the bench compares pdo during the read with its level just before the read (0.003 mV at tt).

Bench stop times from parameters
   Symptom: the first versions of ``overload`` and ``pileup`` stopped with "TSTOP is invalid"
   (tt).
   Cause: a ``tran`` command in the control section does not evaluate a brace expression of
   parameters.
   Fix: the decks pass their times to the control section with ``.csparam``.

Recovery from a 20 fC event at ff_hot
   Symptom: a 0.5 fC event 30 us after a 20 fC event was not held (``overload``, ff_hot, 862 mV of
   error). flag stayed high to the end, pdo kept its first read level, and the baseline was
   9.5 mV high 30 us after the event.
   Cause: Mz's own gate line took the gate-to-well kick of the twenty Mz copies (-44 mV, against
   -6 mV on Mf's line) and recovers over milliseconds, so Mz outran Mf and the tail stayed above
   flag's falling trip point, about 1 mV above VBL at 40 nA. The detector re-arms only after flag
   has been low.
   Fix: Mf and Mz share one gate line, set by fourteen separate replicas of Mf with a 4 pF
   capacitor. flag falls 7 us after the event and the error is 2.12 mV (schematic, commit
   6fbf11b).

Recovery from a 20 fC event at ss_cold
   Symptom: the same bench at ss_cold read 581 mV, with flag high after the event although the
   shaper output came back within 0.3 mV of its level before it.
   Cause: the step of ithr from 2 uA to 40 nA after calibration lowered VBL by 1.3 mV through the
   VBL buffer's output resistance (0.68 kOhm at ss_cold), and the holder's injector, referred to
   VBL while its integrator was still cut off, lifted the baseline 2.2 mV, above flag's falling
   trip point.
   Fix: the injector's reference side takes the unbuffered VBL level (blref). The error is
   0.89 mV and flag falls 6 us after the event (schematic, commit 6fbf11b).

Charge amplifier saturated after a 20 fC event
   Symptom: the 0.5 fC event 30 us after a 20 fC event at ss_cold gives a 26.7 mV shaper peak
   instead of about 90 mV, and the charge amplifier's output sits at 0.18 V from the large event
   to the end of the run (``overload``, schematic, commit 6fbf11b).
   Cause: reset leaves the output 110 mV below the input with Mf nearly off, which leaves about
   250 mV of swing (about 12 fC). The excess stays on the input, and Mf, whose gate line is still
   settling 20 us after reset, does not remove it within the run.
   Fix: none at first, because the row compares the held value with the event's own shaper peak,
   which the detector held within 1.9 mV. The cause went with the precharge of the gate line (see
   Gain lost for events after the power-up reset), and the 0.5 fC event now peaks at 87.7 mV.

Whole-channel runs stepped twice as finely as the block benches
   Symptom: ``peakhold`` took about 175 s of one core at tt, with 13,146 time points.
   Cause: ngspice lowers trtol from 7 to 1 in any circuit with XSPICE devices, here the logic's
   cosimulation and its bridges, and only ``set xtrtol`` overrides it. The 10 ns grid around the
   peak gave about 4,600 of the points, and the clock ran 30 cycles past cal_done.
   Fix: the event benches set xtrtol to 7, their grid is one breakpoint every 20 ns from 0.5 to
   1.7 us after the charge, and the clock runs 170 cycles. ``peakhold`` takes about 96 s with
   6,287 points at tt (schematic, commit 32a238d), and its figures move by at most 0.084 mV. The channel bench keeps trtol at 1,
   because its held values are read without a grid and its gain then moved by 0.9 mV/fC at
   ff_hot. ``frontend_startup`` uses Gear integration with 100 ns steps (a quarter of the time,
   figures within 0.01 mV). Device bypass broke the channel (a 2 fC peak held 850 mV instead of
   1233 mV) and is not used.

Clock edge at the reset release
   Symptom: the restart bench's cal_done at tt moved from 14.515 to 14.415 us when only the
   solver's tolerance changed (schematic, commit 32a238d).
   Cause: the benches start the clock 0.5 us before rst falls with a 100 ns period, so a rising
   clock edge crosses mid-supply at the same instant as rst's fall, and which of the two the
   logic sees first depends on where the time points land.
   Fix: none in the benches. The calibration time moves by one clock period, within the
   cal_time row, and a user who releases rst on a clock edge sees the same one-period spread.

Wire loads slowed the comparator
   Symptom: the comparator delay at 5 mV overdrive rose from 69.7 ns to 79.7 ns at ff_hot
   (``disc_tran``) once the discriminator and trim DAC had their wire-load estimates.
   Cause: about 8 fF more on each first-stage load and the threshold node.
   Fix: none needed, it is inside the 100 ns of its row at every corner (69.1 ns at ss_cold).

Peak detector
-------------

Write started at the flag edge
   Symptom: the phase latch set at the flag edge instead of after the peak.
   Cause: a 2.3/2.5 mirror ratio meant as an offset was cancelled by drain-voltage effects, so
   the detector sat high at balance.
   Fix: the peak is detected on the amplifier's first-stage output, which shares the amplifier's
   own offset. A separate comparator, tried in between, failed in 9 of 10 mismatch samples because
   its trip point added its own offset.

Ringing of the write loop
   Symptom: ±6 mV ringing and 9 to 20 degrees of margin.
   Cause: the Miller integrator and Chold formed a double integrator.
   Fix: a 110 fF capacitor in series with 700 kOhm gives a zero in the forward path. A resistor in
   series with Chold was rejected because it costs (tau/tp)² of the peak.

Parasitics of a long poly resistor
   Symptom: negative margin at a 1 uA charging current, with complex poles near 25 MHz.
   Cause: about 60 fF at each end of a 1 MOhm res_high_po and a large output gate on the first
   stage.
   Fix: the output transistor at L = 0.5 um, 700 kOhm of compensation and 200 kOhm of degeneration.

Sink removal kicked the hold
   Symptom: +9.6 mV held on 10 mV pulses.
   Cause: a 0.5 uA sink was removed while the loop still drove it.
   Fix: a 20 nA removable sink and a boost sink that acts only while Chold is above the input.

Charge dump at latch set
   Symptom: Chold jumped 5 mV when the latch set.
   Cause: the amplifier was reconfigured while the charging path was still on.
   Fix: the reconfiguration waits for the charging path to turn off.

Leaky lvt guard switch
   Symptom: Chold crept up 3 mV at ff_hot.
   Cause: the railed output leaked into the charging path's middle node through an lvt guard.
   Fix: regular-threshold guards at L = 0.5 um.

Flip-flops changed state in simulation
   Symptom: with trapezoidal integration and 20 to 100 ns steps, the peak latch set with no input
   and all latches cleared at once.
   Cause: the kit flip-flops carry no junction areas, and a cross-coupled latch can settle in the
   other state after one large Newton step.
   Fix: the peak detector's own reset-dominant latches hold their state on 76 fF with a 60 nA
   keeper and have junction areas on every device. pd_cases passes with largest steps from 5 ns
   to 500 ns.

Phase changes kicked the shaper output
   Symptom: in the whole channel, read falling kicked vsh by +7.7 mV and cal_done rising by
   +6.7 mV, which fired the discriminator at a 4 mV threshold. The PD took the flag edge as an
   event, latched on the baseline and refused the next events (channel bench, tt).
   Cause: the amplifier's inverting input, charged to the hold voltage, was switched back onto
   vsh.
   Fix: after a read the buffer first brings Chold down to about 25 mV above vsh, then a PMOS whose
   gate ramps over 1.2 us reconnects the input to vsh, so the remaining charge arrives as a small
   current. A flag edge is taken only after flag has been low with the PD back in tracking. The
   kicks in pd_cases are 0.23 mV (tt) and 0.47 mV (ff_hot) at most, with a 5 kOhm and 100 fF source.

Shaper output at -0.9 V from the first time point
   Symptom: in one whole-channel run at tt, vsh sat at -0.903 V for the whole run while every
   other node behaved.
   Cause: the operating point at t = 0, with the supply still at 0 V, landed on a false solution
   of the res_xhigh_po model, which the transient then kept.
   Fix: the whole-channel benches start with ``uic`` from all nodes at 0 V, which is the true
   state before the supply ramp, and let the ramp bring every node and latch up.

Flag chattered on the shaper's tail at ff_hot
   Symptom: after the 1.5 fC event at ff_hot, flag toggled many times and the peak detector armed
   on a tail that sat 2.9 mV above VBL, so the next 0.05 fC event was read 35 mV high (channel
   bench, ff_hot).
   Cause: the event threshold of 40 nA gives only 3 mV on the low-resistance Rth, less than the
   shaper's tail after a large event.
   Fix: the channel bench sets 50 nA, which gives about 5 mV at tt, 6.5 mV at ss_cold and 3.7 mV at
   ff_hot against a 0.05 fC signal of 8.9 to 11 mV. The tail itself, a pole-zero residue of about
   1%, is not yet reduced.

Threshold ramp found no flag edge
   Symptom: in the first whole run the channel bench found no rising flag edge while ithr ramped
   from +4 mV to -4 mV after 1.36 ms, at all three corners, so no threshold error was printed and
   the run was void.
   Cause: the baseline was not where the calibration had seen it. At tt the baseline sat about
   5 mV below VBL in the BLH's fast mode and moves towards VBL in its slow mode, which is the
   error that the threshold measurement exists to catch, and it was larger than the ramp.
   Fix: the ramp now runs from +10 mV to -10 mV at 0.05 mV/us, so the edge is found and the error
   printed, and the gain and calibration time are printed before the threshold part.

Held peak of a 2 fC event too high in the whole channel
   Symptom: the held peak of a 2 fC event read 5.4 mV above the shaper's peak at tt and 8.1 mV at
   ff_hot in peakhold, against 3.1 mV and 3.6 mV for the detector alone (pd_alone).
   Cause: not found yet. Sampling of the shaper's peak was ruled out: with a breakpoint every
   10 ns around the peak the errors stayed at 5.39 mV and 8.08 mV. The source of that grid first
   had a pulse width of zero, and ngspice then placed no breakpoints at all (190 time points in
   80 us instead of about 4,600), so it has a 1 ns width.
   Fix: none at the time. The cause was found later (Held peak high at 2 fC, cause found).

Small events missed at ss_cold
   Symptom: a 0.05 fC event right after calibration did not set the peak detector at ss_cold, so
   pdo was never connected and the error read 889 mV (peakhold), with both 50 nA and 40 nA of
   threshold current.
   Cause: not found yet. The same event later in the channel bench's train was held at ss_cold
   with 40 nA, so the arming right after cal_done is the first suspect.
   Fix: none yet. peakhold keeps 40 nA (5.2 mV at ss_cold against an 8.7 mV signal) and the
   channel bench 50 nA, where the tail of a large event at ff_hot matters more.

Held peak high at 2 fC, cause found
   Symptom: ``peakhold`` read 5.39 mV at tt and 8.08 mV at ff_hot at 2 fC. The channel's 2 fC
   pulse replayed into the detector alone put Chold 3.6 mV above the input at the peak (a
   scratch deck at tt).
   Cause: as the charging current falls towards the peak, the PMOS gate must rise by about
   0.5 V, and the write amplifier (4 uA tail, 110 fF Miller capacitor) moved it too slowly, so
   Chold ran ahead of the slowing input, by 4.4 mV at ff_hot.
   Fix: an 8 uA tail, a 6 uA output stage, an 80 fF write capacitor and 270 kOhm of degeneration.
   ``peakhold`` then read 2.98 mV at tt and 4.45 mV at ff_hot at 2 fC, with the first-cut
   reset timing. The detector now draws about 21 uA instead of 11 uA.

Write-loop margin towards zero charging current
   Symptom: ``pd_write``, swept down to 3 nA, gives 20 to 23 deg at every corner, against 45 deg
   (38.6 deg at 50 nA at ff_hot in the first cut).
   Cause: the PMOS's gm falls with its current, the loop's crossover drops below the Miller zero,
   and a charging path that can only add charge has no loop gain at zero net current.
   Attempt 1: the faster amplifier above. The margin is at least 48.5 deg from 0.1 uA down and
   37.3 deg from 30 nA down at every corner, 20.1 deg at 3 nA (ff_hot).
   Attempt 2: a standing sink of 0.18 to 0.27 uA on Chold, steered to a dump node by a replica
   comparator near the peak, gave 50 to 55 deg at zero net current, but the held error of the
   channel's 2 fC pulse at tt rose to 5.5 to 6.3 mV from 4.7 mV (detector alone). Once the sink
   leaves Chold the PMOS still carries that current, and turning it off costs about 4 mV of
   overshoot, while the replica misjudges the point of zero net current by tens of percent. Not
   kept.
   Attempt 3: three times the amplifier current. The write-loop margin fell to between -56 and
   31 deg at 0.6 to 1 uA at tt and ss_cold, and the read margin to 17 deg at ss_cold, because the
   loop then crosses over beyond the output and gate poles. Not kept.
   Fix: none. The row stays unmet, with 20.1 deg at 3 nA at ff_hot on the schematic. On the
   extracted core, with the 60 fF write capacitor and the shorter midp that the held peak needed
   (below), it reads 18.1 deg at ff_hot, 18.3 deg at tt and 20.5 deg at ss_cold (commit 32da3b2).

Read offset against the write phase
   Symptom: 0.63 mV between pdo and the level that the write loop held (``pd_write``, ff_hot).
   Cause: the output stage's finite gain, with its output 0.3 to 0.5 V apart between the write and
   read phases.
   Fix: the output device is 0.65 um long, which gives 0.42 mV.

Buffer rang while holding
   Symptom: with the 8 uA tail the output swung 184 mV at about 4 MHz after the latch at ss_cold
   for a 400 mV pulse (a scratch deck from ``pd_alone``). ``loop_pd`` did not show it, because it
   always has pdo's 1 pF on the output.
   Cause: the 78 kOhm nulling resistor left too much high-frequency gain with pdo disconnected.
   Fix: 33 kOhm, which leaves at most 0.03 mV of swing (``pd_alone`` prints hold_ring_mv).

Chold dropped before the latch
   Symptom: 1.08 mV lost between the peak and the latch at ss_cold for a 400 mV pulse (``pd_alone``,
   hold_drop_mv), 1.27 mV in the first cut.
   Cause: when the input falls far below Chold, the pair's tail and first-stage nodes move, and their
   charge couples onto Chold through the input pair's gate capacitance. It returns at the
   reconfiguration.
   Fix: the detector's load is half a bias unit, a copy of the local diode, so the latch sets
   after n1 has moved about 0.15 V instead of 0.25 V, before the pair device on Chold enters
   triode. Charge probes on each branch into Chold had put 1.51 fC of the 1.41 fC net loss into
   the gates of xm1a and xm1b. The drop is then 0.290, 0.168 and 0.212 mV at ss_cold, tt and
   ff_hot (``pd_alone``, schematic, commit 719199b), and 0.34 and 0.40 mV at the crossings ss_hot
   and ss_rc_low (scratch copies of ``pd_alone``). A wider detector device (0.300 mV) adds
   capacitance on n1, a pair at L = 0.5 um (0.483 mV) changes the loop and the drawing, an NMOS
   clamp on n1 made it worse (1.237 mV), and a load of 0.7 um (0.157 mV) leaves a load-to-detector
   ratio of only 1.55 at ff_hot, thin against mismatch.

Peak detector layout
--------------------

The analog core of the peak detector (``peakdet_core``: local bias, amplifier, charging path,
T-switches, read switch, comparators and Chold) is drawn by ``layout/peakdet.py``, which reads each
device's size from ``spice/peakdet.spice``. The phase control (``peakdet_ctrl``) is not drawn yet and
is simulated from its schematic with estimated wire loads. The figures below come from ``pd_alone``
and ``pd_cases`` on the extracted core (capacitance only) with the control leaf from its schematic,
at tt unless named.

Long tracks loaded the high-impedance nodes
   Symptom: held errors of 12 to 58 mV (``pd_alone``) with the first floorplan, which placed all
   n-type devices, then the resistors, then the p-type devices.
   Cause: tracks that spanned the whole row put 30 to 85 fF, much of it coupling, on gchg, midp,
   midn and n1.
   Fix: the devices are grouped by function and the tracks packed, which gave 5.3 to 8.4 mV.

Output swing coupled into the T-switches
   Symptom: 3.7 to 5.3 mV at tt and 5.6 mV at ss_cold for a 10 mV peak (``pd_alone``).
   Cause: the amplifier output's swing while writing coupled into the T-switch middle nodes (midp,
   midn) and the bias lines, found by deleting groups of extracted capacitors and running again.
   Fix: shielded tracks, source and drain wires stepped apart, and the resistors moved below the
   row so that the vertical wires are short. The error is at most 3.82 mV at every corner.

Shaper output kicked by the feedback enables
   Symptom: a kick of 67 mV on vsh at the fall of read (``pd_cases``).
   Cause: vsh ran about 100 um beside the fbon and fbonb tracks, with 8.6 fF between them.
   Fix: the comparator sits beside the input switch and vsh runs between empty tracks, which leaves
   3.7 mV at tt, 3.0 mV at ss_cold and 6.8 mV at ff_hot, against 0.22 mV on the schematic. No row
   judges this kick yet.

Split tail device changed its current
   Symptom: 19.7 uA of detector current against 20.65 uA on the schematic (``pd_alone``).
   Cause: three 5.3 um fingers in place of the 16 um tail device fall into a narrower model bin.
   Fix: two 8 um fingers, which give 20.55 uA.

Whole channel on the extracted core
   Symptom: in a whole run of the channel configuration with the drawn core extracted (killed
   before its end, after commit c15d4cc), the channel bench read 195.99 mV/fC at tt but
   -85.7 mV/fC at ff_hot, where the held value of the 1.5 fC event came out below that of the
   0.5 fC event. peakhold read up to 5.79 mV at ff_hot for 2 fC.
   Cause: after the first read the return sink brought Chold down to 66 mV below vsh instead of
   just above it (scratch copy of the channel bench with the detector's nodes saved, ff_hot,
   extracted core, commit b4cb7b4). The comparator that stops the return drives abvn through an
   inverter limited to 60 nA, and the drawn abvn wire adds about 8 fF, so the stop came about
   200 ns late at 0.4 V/us. When tracking resumed the write loop charged Chold back up by 66 mV,
   the burst kicked vsh by 8 mV, flag fired on it, and the detector held the baseline as an event
   and refused the 1.5 fC event that followed. The schematic lands 7 mV below vsh for the same
   reason on a smaller scale.
   Fix: the pull-up of abvn's inverter is 0.4 of a bias unit (the pull-down alone still limits
   the standing current), and the comparator's Chold side is a quarter of its vsh side, so it
   trips about 50 mV above vsh and Chold stops above the input after the delay. Chold now stops
   7.4, 10.1 and 9.0 mV above vsh at tt, ss_cold and ff_hot on the extracted core and 38.6, 41.7
   and 37.3 mV on the schematic (``pd_cases``, row pd_return_level), and the channel bench at
   ff_hot on the extracted core reads 217.1 mV/fC (216.2 on the schematic, scratch copy of the
   channel bench to 205 us, commit 1a2c30b).

Held peak high on the extracted core
   Symptom: ``peakhold`` read 5.84 mV at ff_hot for 2 fC on the extracted core, against 3.82 mV on
   the schematic (commit 1a2c30b).
   Cause: the write loop has two integrators (Chold and the amplifier's Miller capacitor), so near a
   peak it runs ahead of its input by the input's curvature over the loop's acceleration constant.
   Chold rose 1.8 mV (schematic) and 3.5 mV (extracted) above the peak before the charging PMOS
   turned off. A replay of the channel's vsh at ff_hot into the core alone (a scratch deck)
   reproduced it (3.49 and 5.49 mV), and deleting groups of extracted capacitors in it showed where
   the drawn wiring slows the loop: out 1.0 mV, midp 0.65 mV, hold 0.43 mV and n1 0.30 mV.
   Attempt 1: the write Miller capacitor at 60 fF instead of 80 fF, which raises the loop's zero
   and crossover. ``peakhold`` at 2 fC then read 5.04 mV at ff_hot and 4.04 mV at tt (extracted),
   and the write-loop margin at 3 nA fell from 20.6 to 19.1 deg. Kept.
   Attempt 2: 180 kOhm of degeneration instead of 270 kOhm, so the PMOS gate swings less to turn
   off. The replay read 1.77 mV, but only because the loop rang at about 40 MHz with 7 mV on Chold
   during the rise. Not kept.
   Fix: an RC of about 55 ns (183 kOhm and 0.3 pF) before the amplifier's input. Near the peak the
   filtered input falls short of the peak by tau squared times the same curvature, so the two
   errors cancel at every amplitude. The filtered node also keeps the core's switching charge off
   the shaper output. At commit b709517 the replay reads 2.16 mV (extracted) and 0.36 mV
   (schematic), ``pd_alone`` on the extracted core reads at most 2.71 mV (ff_hot, 400 mV), and the
   largest kick on vsh in ``pd_cases`` is 0.52 mV (ss_cold, extracted), against 6.9 mV before
   (ff_hot, extracted).

Small peaks held high at ss_cold on the extracted core
   Symptom: ``peakhold`` read 4.18 mV at ss_cold for 0.05 fC on the extracted core (commit b709517),
   against 0.60 mV on the schematic, and ``pd_alone`` 2.55 mV for a 10 mV peak.
   Cause: Chold kept rising for about 0.5 us after the peak, slowly, while the charging current was
   near zero. Deleting groups of extracted capacitors in a scratch copy of ``pd_alone`` (ss_cold,
   10 mV) lowered the error by 1.86 mV for midp, 1.56 mV for out and 0.60 mV for midn. midp, the
   charging PMOS's drain, ran past the degeneration resistor and twelve n-type devices to the
   T-switch PMOS at the end of the row, and its 18 fF behind the T-switch's resistance near zero
   current adds a pole close to the write loop's crossover.
   Fix: the charging PMOS, its guards and the T-switch PMOS share one well beside the T-switch NMOS,
   which halves midp to 9.2 fF. ``pd_alone`` on the extracted core then reads 1.29 mV at ss_cold
   for 10 mV and at most 2.50 mV (ff_hot, 400 mV), and the write loop's margin at 3 nA falls to
   18.1 deg at ff_hot (commit 32da3b2, extracted). ``peakhold`` at ss_cold for 0.05 fC reads
   0.95 mV (extracted, same commit).

Read-loop phase a turn away on the extracted core
   Symptom: ``loop_pd`` printed a margin of 407.6 deg at ff_hot on the extracted core.
   Cause: the unwrapped phase started a turn away at 1 kHz.
   Fix: the bench takes the phase at the crossover into -180 to 180 deg. The margin is 47.4 deg at
   ff_hot on the extracted core in the whole run of commit 9e3fadd (50.9 deg on the schematic,
   commit 1d3238f).

Read-buffer margin at ff_hot with the channel's bias
   Symptom: ``loop_pd`` read 41.7, 41.8, 42.6 and 45.8 deg with Chold 10, 50, 200 and 460 mV above
   VBL at ff_hot, against 45 deg, and 59.1 deg at tt (extracted core, commit 0bb09c8). Up to that
   commit the bench read 47.4 deg, because it biased the core from one ideal unit diode instead of
   the bias cell, opened the loop by voltage injection alone, which reads about 1.6 deg high at this
   probe, and held Chold no lower than 0.85 V, 47 mV above the 0.803 V that the bias cell makes at
   ff_hot. The bench now feeds the bias cell as the channel does, takes vsh and the held levels from
   its VBL, and combines voltage and current injection at the core's feedback port (Tian's method).
   Cause: at ff_hot the read switch has its lowest resistance (0.59 kOhm with Chold at VBL + 10 mV,
   against 1.15 kOhm at tt and 10 kOhm at ss_cold), so pdo's 1 pF loads out directly and the output
   pole falls close to the crossover. The nulling resistance, 28.1 kOhm of poly at res low and
   4.5 kOhm of its switch, then exceeds 1/gm of the output device (19.7 kOhm at 85 C) by only
   13 kOhm, against 22 kOhm at tt, so the zero that should offset the output pole lies well above
   it. The schematic reads 45.1 deg, and the drawn wiring on out and n1 takes 3.5 deg more
   (operating points and loop gain of the schematic at commit 0bb09c8).
   Fix: the read-phase Miller capacitor is 18 by 18 um (0.66 pF) instead of 15 by 15 um (0.46 pF),
   which lowers the crossover at ff_hot from 10.4 MHz to 8.8 MHz. Its switch keeps it out of the
   write loop. Two other changes were tried on the schematic and not kept: a nulling resistor of
   about 45 kOhm gave 56.2 deg at ff_hot but left the buffer 2.2 deg at ss_cold while read is low,
   and a read switch of half the width gave only 47.3 deg at ff_hot.
   Result at commit afd01e1, extracted core unless named:

   .. list-table::
      :header-rows: 1

      * - Bench, corner
        - Before
        - After
      * - ``loop_pd`` ff_hot, 10, 50, 200 and 460 mV above VBL
        - 41.7, 41.8, 42.6, 45.8 deg
        - 51.2, 51.4, 52.1, 54.7 deg
      * - ``loop_pd`` tt and ss_cold, worst level
        - 59.1, 80.5 deg
        - 69.8, 87.4 deg
      * - ``pd_write`` margin at ff_hot, tt and ss_cold (schematic core)
        - 18.07, 18.27, 20.52 deg
        - 18.07, 18.27, 20.52 deg
      * - ``pd_write`` read offset at ff_hot (schematic core)
        - 0.434 mV
        - 0.434 mV
      * - ``pd_alone`` ff_hot, worst error and hold drop
        - 2.501 mV, 0.104 mV
        - 2.506 mV, 0.106 mV
      * - ``pd_cases`` ff_hot, cases a and b, return level
        - 1.864, 2.497, 7.137 mV
        - 1.865, 2.499, 7.140 mV
      * - ``peakhold`` ff_hot at 0.05, 0.5 and 2 fC
        - 1.07, 2.53, 2.35 mV
        - 1.14, 2.47, 2.35 mV
      * - ``droop`` ff_hot
        - 0.269 mV
        - 0.276 mV

   ``signoff/peakdet.toml`` passes with the new drawing, and ``pd_alone`` there reads at most
   2.506 mV and a hold drop of at most 0.292 mV (ss_cold, 400 mV). Note that the buffer's loop with
   read low, where it drives only the guards, is judged by no row. It has 25.0 deg at ss_cold with
   Chold at VBL + 10 mV (24.0 deg before the change), at a crossover of 70 MHz (a copy of
   ``loop_pd`` with rden low, extracted), and ``pd_alone`` reads at most 0.18 mV of hold_ring_mv there.

Crossed corners
---------------

``make crossed`` ran each block's shortest benches once at the three corners of the specification
and at six crossings that its ranges allow: ss at 1.62 V and 85 C (ss_hot), ff at 1.98 V and -20 C
(ff_cold), ss_cold with the resistors and capacitors low (ss_rc_low), ff_hot with them high
(ff_rc_high), and tt with them high and low (tt_rc_high, tt_rc_low). The run was made on the
schematics with the drawn core of the peak detector extracted (commit c15d4cc, ``bench/crossed.toml``,
no mismatch). The gain is the front end's own peak per charge from ``noise``, and pd_alone's error is
for 10, 100 and 400 mV peaks, driven with the peaking time of the corner of the same temperature.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - ss_hot
     - ff_cold
     - ss_rc_low
     - ff_rc_high
     - tt_rc_high
     - tt_rc_low
   * - ENC (e rms)
     - 78.3
     - 72.4
     - 86.4
     - 77.5
     - 77.9
     - 65.1
     - 91.1
     - 81.4
     - 73.5
   * - front-end gain (mV/fC)
     - 196.2
     - 181.0
     - 213.9
     - 202.6
     - 192.0
     - 216.6
     - 180.9
     - 181.6
     - 215.7
   * - peaking time (us)
     - 0.998
     - 1.108
     - 0.893
     - 0.984
     - 1.016
     - 0.761
     - 1.289
     - 1.192
     - 0.822
   * - shaper tail, 2 fC (mV)
     - 0.19
     - 0.32
     - 0.58
     - 0.04
     - 0.68
     - 0.29
     - **2.20**
     - 0.62
     - 0.15
   * - worst loop margin (deg)
     - 65.5
     - 60.3
     - 50.9
     - 63.5
     - 62.9
     - 60.5
     - 62.9
     - 62.4
     - 60.2
   * - BLH fast-mode ratio
     - 21.4
     - 21.5
     - 21.2
     - 21.2
     - 21.6
     - 21.0
     - 21.6
     - 21.7
     - 21.2
   * - comparator delay (ns)
     - 73.8
     - 69.1
     - 79.7
     - 79.9
     - 68.9
     - 69.1
     - 79.7
     - 73.8
     - 73.8
   * - PD write margin (deg)
     - 21.6
     - 24.1
     - 20.6
     - 20.9
     - 22.9
     - 16.5
     - 27.4
     - 25.1
     - 17.8
   * - PD hold drop, 400 mV (mV)
     - 0.30
     - **0.91**
     - 0.30
     - **1.10**
     - 0.19
     - **1.11**
     - 0.24
     - 0.27
     - 0.34
   * - pd_alone error, worst (mV)
     - 3.27
     - 3.15
     - 3.82
     - 3.90
     - 2.76
     - 2.84
     - 4.31
     - 3.38
     - 3.22
   * - VBL kick (mV)
     - 0.10
     - 0.09
     - 0.11
     - 0.09
     - 0.10
     - 0.10
     - 0.10
     - 0.09
     - 0.11

In these block benches three rows miss at the crossings. The shaper's tail reaches 2.2 mV at
ff_rc_high, against 0.58 mV at ff_hot: the holder's loop and the pole-zero pair follow the
transistors while the time constants follow the passives, and that crossing pulls them furthest
apart. It is listed in ``signoff/pending`` under crossed-shaper-tail. The peak detector's hold drop
misses at ss_hot and ss_rc_low as it does at ss_cold, and its write-loop margin misses everywhere; both
rows are listed already. The peaking time leaves 0.95 to 1.05 us at six of the nine corners, as
the passive corners move it; its row is judged at tt only.

These benches do not show that every block works at every crossing. pd_alone drives the detector
with a pulse of the peaking time of the corner of the same temperature (1.108 us at -20 C, from
ss_cold), so it never sees the 0.761 us pulse of ss_rc_low. The whole channel at ss_rc_low holds a
2 fC event 32.5 mV above its shaper peak, against the 5 mV of the held-peak row, while 0.05 and
0.5 fC stay within 4.91 and 2.86 mV (``peakhold`` in bench/crossed.toml, extracted detector core,
commit c46bb66, no mismatch). It is listed in ``signoff/pending`` under crossed-peak-hold.

Two later changes moved these rows, each run at the crossings for its own bench only (schematic).
With Mf and Mz on one gate line (commit 6fbf11b) every tail is negative, because the gate coupling
that used to cancel part of the holder's undershoot is gone: ``tail`` reads 0.17 mV at ss_hot,
1.25 mV at ff_cold, 0.11 mV at ss_rc_low, 2.77 mV at ff_rc_high, 0.91 mV at tt_rc_high and 0.19 mV
at tt_rc_low, so ff_cold now misses too. With the detector's half-unit load (commit 719199b) the
hold drop for 400 mV is 0.34 mV at ss_hot and 0.40 mV at ss_rc_low, within its row (scratch copies
of ``pd_alone`` armed 20 ns after the crossing).

The gain change of commit 6f5461f moved the crossed tails a little: ``tail`` reads 2.49 mV at
ff_rc_high, 1.19 mV at ff_cold, 0.10 mV at ss_hot and ss_rc_low, 0.67 mV at tt_rc_high and 0.17 mV
at tt_rc_low (schematic, bench/crossed.toml). A scratch copy of ``tail`` that also prints the
operating point and the nodes up to 9 us after the charge found the cause of the tail that is left.
At every corner it grows with the DC difference between the charge amplifier's output and blh, the
node that Mz returns to: 29.1 mV at ff_rc_high (-4.3 mV at vsh 9 us after the charge), 19.5 mV at
ff_cold (-1.7 mV), 10.5 mV at ss_cold (-1.1 mV), 6.9 mV at tt (-0.8 mV) and 0.2 mV at ff_hot
(-0.3 mV). Mf returns to the amplifier's input, which sits within 1.3 mV of its output. blh follows
vcsa_ref, the replica of that input, and the replica's 8 uA comes from the fixed bias unit while the
input device's current comes from the poly resistors of the fold and the load. So the replica moves
away from the input at the resistor corners, more so at high resistance. The weak-inversion Mz copies
then conduct about exp(dV/UT) times Mf's share, and the pole-zero cancellation leaves a slow undershoot
with Mf's time constant. The fix is a replica whose current follows the same resistors, a scaled copy
of the charge amplifier's own amplifier for example.

That fix was made on a branch (helper-replica, commit 571e365) and taken back before it landed.
vcsa_ref and vcsa_ref2 became three-quarter-scale copies of the charge amplifier's amplifier in unity
feedback, each with a loop probe and a bench (loop_replica, 88.8 and 89.0 deg). On the schematic the
replica then sat 0.26 to 0.28 mV above the amplifier's input at five corners, vcsa - blh fell to
within 1.7 mV everywhere, and ``tail`` read at most 0.69 mV at all nine corners (0.69 at ff_rc_high,
0.28 at ff_cold). ENC fell to 72.8 to 82.2 e, the offset between the two references from 2.38 to
1.60 mV sigma, and the channel's gain read 184.9 and 219.4 mV/fC at ss_cold and ff_hot. It cost
31.5 uA (0.245 mW for the transistors at tt). But the ``model`` bench at ff_hot then read a front-end
closed-loop gain of 0.851 instead of 0.978 from its AC sweep, and model_gain missed at 15.9%: the AC
transfer from vcsa to s1 fell by 13 to 17% from 10 kHz to 1 MHz while the chain's transient gain did
not move (219.2 mV/fC), and the Mf and Mz gate line vgf followed vcsa by 10.5% in AC instead of
6.7%. The cause was not found in the time left, so the row would have failed; the change waits on
its branch for that cause. On the way there, the first half-scale replica sat 2.9 to 4.7 mV below
the input (operating point, schematic): its load reference took its unit current from the private
nbias, whose unit differs from vbn's by about 3%, and the 300 kOhm string turned that into 15 mV on
the load gate; once it took vbn, the halved load device still fell in another width bin of the kit's
model than the 10 um original, 1.3 to 3% off in current. Three-quarter scale kept every width in its
original's bin, which also brought vcsa_ref2's impedance at 100 kHz from 10.3 kOhm back to 6.9 kOhm.

Run time
--------

The whole CI run on a clean clone of commit 1d3238f, with 8 cores, spent 1,983 s in ``signoff run
signoff/channel.toml``, which ran 165 simulations with 14,483 s of simulation time between them
(bench by bench, as ``make check`` prints it). peakhold's 39 runs took 7,744 s of that and 1,212 s of
wall time. That was over the 30 minutes aimed at. With the first drawn core extracted, each
whole-channel run took about 2.5 times as long; most of that came from the detector arming on the
kicks described under Whole channel on the extracted core, and with the core mended an extracted
``peakhold`` run at tt takes the same 6,900 time points and about the same time as the schematic
(125 s against 138 s of one core, ngspice's own count, scratch copies, commit 1161d11).

The whole ``.ci/run`` on a clean clone of commit 9e3fadd, with the drawn core extracted in the channel
configuration, the time grid, clock count and truncation tolerance of Whole-channel runs stepped
twice as finely, and 8 cores, took 1,306 s from start to end, with an empty HOME. ``signoff run
signoff/channel.toml`` took 1,204 s: 165 simulations with 7,859 s of simulation time between them,
of which peakhold's 39 runs took 3,095 s (524 s of wall time), restart 739 s, channel 733 s,
overload 621 s, pileup 563 s and idle_read 498 s. The longest single runs were the channel and
restart benches at about 340 s of wall time each. ``signoff/peakdet.toml`` took 84 s (pd_alone's nine
runs 361 s of simulation), and the package check, the gm/ID tables, the logic, the layout and pytest
the remaining 18 s.

A later whole run on a clean clone of commit 091ff26, whose change of R1 and R3 was taken back,
took 2,247 s, with 14,216 s of simulation over the same 165 runs (peakhold 7,192 s, channel 1,757 s,
restart 1,419 s). The machine's own speed moved at least part of that: afterwards the same
extracted ``peakhold`` run at tt and 2 fC on commit 3355edb took 173 s of ngspice's analysis time for
the same 6,922 time points that had taken 125 s at commit 1161d11. The run time of CI therefore
varies by tens of percent from one run to the next, and the 1,306 s above is one measurement.

The whole ``.ci/run`` on a clean clone of commit 7b0ffed, with the model, logic and flow benches
and the clock change below, took 2,322 s with 8 cores and an empty HOME: the flow about 100 s before
signoff, ``signoff run signoff/channel.toml`` 2,100 s (170 simulations, 12,701 s of simulation;
peakhold 5,774 s, channel 1,815 s, restart 1,027 s, model 281 s; the three faults 168 s) and
``signoff/peakdet.toml`` 80 s. The channel bench alone took 1,815 s against 733 s in the run of
commit 9e3fadd and 1,939 s in that of 9fbe044 with the same deck, so the machine ran at about the
speed of the slower of those two days. A second whole run on a clean clone of commit 34a9c02,
whose changes touch only the model bench's and the flow's scripts, took 2,040 s (``signoff run
signoff/channel.toml`` 1,803 s, 9,973 s of simulation). ci-time stayed in ``signoff/pending``.

The whole ``.ci/run`` on a clean clone of commit a535c14, which adds the ``train`` bench (six
whole-channel runs), took 1,396 s with 8 cores and an empty HOME: ``signoff run
signoff/channel.toml`` 1,242 s (176 simulations, 8,577 s of simulation; peakhold 3,223 s, train
1,871 s, channel 850 s, restart 466 s; the three faults 68 s) and ``signoff/peakdet.toml`` 56 s.
The channel bench took 850 s against 1,815 s in the run of commit 7b0ffed, so the machine ran at
about the speed of the fast day of commit 9e3fadd. The run met the 30 minutes aimed at, and a run on
a slow day can still miss them by the same tens of percent.

Clock breakpoints in the event benches
   Symptom: a ``peakhold`` run at tt and 0.5 fC (commit 6f5461f, ngspice's own count) took 26,553
   Newton iterations for 6,253 accepted points, and the 19 us of calibration took about half of them.
   Edges of 10 ns instead of 1 ns saved only 6.5%.
   Cause: every corner of a pulse source is a breakpoint, and ngspice cuts the step after a
   breakpoint to a tenth of the gap to the next one, so each 100 ns clock period cost about 25 points
   whatever the circuit did.
   Fix: the event benches (``peakhold``, ``droop``, ``power``, ``overload``, ``pileup``,
   ``idle_read``, ``restart``) take their clock from a behavioural source with 1 ns tanh edges, which
   sets no breakpoints, and an XSPICE triangle oscillator at 20 MHz, switched on only while the clock
   runs, puts a temporary breakpoint 0.5 ns after each crossing of mid-supply, where the logic sees
   the edge (``bench/fixture_events.spi``). The clock stops five periods after the search's last
   decision (155 periods). The channel bench keeps its pulse clock. On the schematic with the
   extracted core, the held-error figures stayed within 0.01 mV (peakhold at tt and 0.5 fC 2.0007 mV,
   overload at ss_cold 1.9192 mV, pileup at ff_hot 2.655 mV, idle_read at ff_hot 2.5236 mV) and
   restart read the same word and 14.41 us; the six runs ran together in 4 minutes of wall time.
   A start from an operating point with rst already high, as after a long reset, cut the
   iterations further (peakhold 14,841 against 26,553) but was not taken: it leaves no charge on Cf
   from the supply ramp, so at ss_cold the 20 fC event of ``overload`` no longer saturated the
   charge amplifier (a 0.5 fC peak of 89.5 mV after it, against 27.9 mV), and the benches would no
   longer test the least headroom that a legal reset leaves.

Clock source edges early and half lost
   Symptom: in stand-alone decks of the new clock source alone (no channel, no corner), the edges
   crossed mid-supply 1 ns early, and a 10 MHz triangle oscillator set a temporary breakpoint at only
   one edge of each clock period.
   Cause: a brace term such as ``{a+b}`` inside the behavioural source's expression was substituted
   without parentheses; and the triangle crosses its threshold once per period in the direction
   that sets the breakpoint.
   Fix: every brace term in the expression is parenthesised, and the triangle runs at 20 MHz, twice
   the clock.
