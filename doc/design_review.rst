Design review
=============

The plan of the channel was reviewed before any circuit was designed, by reading and hand
calculation against the specification and the kit's model files. A second review of the plan
added four more cases. Each finding below was checked against the plan, the plan was corrected, and
no limit of the specification was eased. The last column names the test or run that covers the
finding today, or the part of the work that will cover it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 8 26 26

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The shaper had two poles, so it was CR-RC and not CR-RC²
     - The pulse peaked at 0.5 us with a peak factor of 0.368, giving 272 mV/fC at tt, above the
       230 mV/fC bound, and ENC was judged at the wrong peaking time
     - high
     - Stage 1 is the differentiator (tau_d = R1 C1) and stage 2 holds both integrators
     - ``noise`` bench prints the peaking time and the peak per electron; ``gain`` rows at every
       corner
   * - 2
     - The MIM corner spread alone fills the 15% gain window
     - A 50 fF square is +15.8% at cap high and -14.3% at cap low, so a perfect channel gives
       172.7 mV/fC at ss_cold and 233.5 mV/fC at ff_hot
     - high
     - Cf, Cz and C1 come from one unit cell, tau_d is on MIM and the integrators on MOS
       capacitors, which leaves about ±5%
     - ``gain`` rows at ss_cold and ff_hot; the gain at both cap corners with typical
       transistors (see the pending list)
   * - 3
     - Calibration armed the peak detector, which then held the baseline
     - flag toggles at each trial of the search and its first edge starts a write on the flat
       baseline, so the first event is lost
     - high
     - The PD stays cleared while cal_done is low
     - ``channel`` and ``peakhold`` apply their first event right after cal_done with no read
       before it
   * - 4
     - The write phase started with a catch-up step whose overshoot or early flip was held
     - Chold waited at VBL and was released with the input already 18 to 82 mV higher
     - high
     - The PD tracks the shaper output both ways, flag only removes the sink, the charging PMOS
       is limited to about 2.5 uA and the latch sets only once the input is a few mV below Chold
     - ``peakhold`` at 0.05 fC; ``pd_alone`` armed 20 to 100 ns after the crossing; the project
       rows for the write loop's phase margin and overshoot
   * - 5
     - A fixed 5 mV hysteresis leaves no single threshold that serves 0.05 fC at every corner
     - With Rth in poly, firing on 0.05 fC at ss_cold needs ithr below 66.5 nA while flag falling
       at ff_hot needs more than 67 nA
     - medium
     - The hysteresis is a quarter of the threshold, from a copy of ithr, active only while flag
       is high and cal_done is set
     - ``channel`` bench: two 0.05 fC events with a read between them, whose held values it
       prints (small_a_mv, small_b_mv); no row judges them yet
   * - 6
     - The droop bench did not measure the worst hold
     - pdo is driven only while read is high, and a 1 pF square Chold is 0.88 pF at cap low
     - medium
     - Chold = 1.2 pF, leakage below 80 pA, T-switches whose middle node the buffer holds
     - ``droop`` bench at ff_hot with 0.05 and 2 fC events, Chold read with read low
   * - 7
     - The trim residual of a plain search is one-sided, and the threshold ramp adds its own
       error
     - A plain search leaves [0, 1) LSB, and a comparator with 100 ns at 5 mV reads a ramp of
       1 mV/us about 1 mV late
     - medium
     - A half-LSB offset cell centres the residual, and the ramp is at most 0.05 mV/us with the
       clock stopped
     - ``trim`` bench (40 samples at ss_cold) and its unit tests with a known offset;
       ``channel`` bench
   * - 8
     - The verification did not fit the CI time
     - About 44 whole-channel transients with the logic, most of their time in reset and
       calibration
     - medium
     - Benches stop the clock after cal_done except the power bench and keep rst no longer than
       the BLH needs
     - the wall time of each CI run, recorded in the design notes

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 8 26 26

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - The threshold current flowed through the calibration shorting switch
     - With ithr = 2 uA set before reset, a 2 kOhm switch at ss_cold adds 4 mV that the search
       trims out as offset, 0.02 fC against a 0.01 fC limit
     - high
     - During calibration the comparator's threshold input reaches VBL through its own switch
       that carries no current, and ithr reaches VBL by another path
     - ``channel`` bench calibrates with ithr = 2 uA
   * - 10
     - The threshold measurement could not see the baseline move after calibration
     - The search trims against the fast-mode baseline, and the slow mode settles to another
       offset; the comparator's input difference at the flag edge is only its trimmed offset
     - medium
     - The error is the threshold node's voltage minus VBL at flag's rising edge, over the gain,
       taken more than five slow BLH time constants after reset release
     - ``channel`` bench, ``threshold_error_fc``
   * - 11
     - If flag is high when calibration ends, the PD arms without an event
     - The search leaves the comparator within half an LSB of balance, so flag is high at the
       end in about half of the channels and its gated rising edge starts a write on noise
     - high
     - The PD keeps tracking after cal_done until flag has been low, and arms only on the next
       rising edge
     - ``pd_cases`` bench with flag high across the rising edge of cal_done
   * - 12
     - Raising read before the peak was undefined
     - A readout that raises read on flag turns the amplifier into a buffer before the peak, or
       loads the write loop with pdo's 1 pF
     - medium
     - read connects pdo only once the phase latch is set, and an early read waits
     - ``pd_cases`` bench with read raised on flag

Review of the first cut
-----------------------

The first cut on transistors was read as a designer would, netlist by netlist, with single bench
runs at one corner. Each fault below was repaired, and the run or row named in the last column
shows the repair.

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 8 26 26

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - Calibration trimmed against a moving baseline
     - The trimmed threshold was 0.033 fC off at ff_hot, and the ss_cold channel run found no flag
       edge, because the baseline was still settling from the CSA's release and the holder's mode
       change
     - high
     - The Cf short acts only for the first 72 to 75 us of a reset, every rst pulse is at least
       120 us wide, and the holder's integrator is parked through its mode change
     - ``channel`` (cal_threshold at every corner); ``frontend_startup`` rows cf_release_lead,
       baseline_at_release, baseline_shift and baseline_shift_mismatch
   * - 14
     - Stage 2 drew signal current from stage 1's reference
     - A tail of about 4 mV for 5 us after a 1.5 fC event, through vcsa_ref and the gates of Mf
       and Mz
     - medium
     - Stage 2's reference arm has its own replica of vcsa_ref
     - ``shaper_tail`` row (2 fC, 5 us after the peak, within 1 mV, every corner)
   * - 15
     - The write loop lost its gain at the peak
     - The charging current, and the loop's gain with it, fell to zero at the peak, so a 2 fC
       event was held 5.4 mV high at tt and 8.1 mV at ff_hot, with 38.6 deg of margin
     - high
     - A faster write amplifier keeps the error inside the limit. The loop's gain at zero net
       charging current is not kept: three attempts are recorded in the design notes, and the
       margin row stays unmet
     - ``pd_write`` swept down to 3 nA (pd_write_margin); pd_read_offset and pd_hold_drop
       rows; ``peakhold`` and ``pd_alone``
   * - 16
     - Loop benches retyped the cells
     - loop_csa's copy of the CSA already differed from csa.spice in its dummy's length
     - medium
     - Every loop bench breaks its loop at a zero-volt probe inside the product's own cell
     - ``loop_csa``, ``loop_shaper1``, ``loop_shaper2``, ``loop_vbl``, ``loop_blh``, ``loop_pd``
   * - 17
     - res_xhigh_po keeps no temperature coefficient in ngspice
     - Time constants set by res_xhigh_po were about 12% short at -20 C and 14% long at 85 C
       against the kit's intent
     - medium
     - Resistors that set a time constant or an absolute current are res_high_po. The kit's
       coefficient cannot be carried in the netlist, because ngspice rejects temper in a
       subcircuit instance's parameters
     - peaking_time row (0.95 to 1.05 us at tt, printed at every corner)
   * - 18
     - The gain sat near the window's edges
     - 177.6 mV/fC at ss_cold (front end) and 224.8 mV/fC at ff_hot (held)
     - medium
     - R1, the integrators and R3 recentred the gain between the corners, and the charge
       amplifier's folding node was lowered for headroom at ss_cold, where the gain compressed.
       That left 8.8 mV/fC of margin at ss_cold. C3 was then halved, because a MIM pole inside the
       shaping follows the capacitor corner as 1/Cf does, and the integrator capacitors and Cz grew
       to keep the peaking time and the gain: 183.7 and 218.7 mV/fC at ss_cold and ff_hot
       (channel bench, commit 6f5461f), at least 11.3 mV/fC inside the window
     - ``channel`` gain rows; ``capgain`` rows; ``noise`` prints a linearity figure
   * - 19
     - Start-up benches ran in no configuration
     - frontend_startup, bias_kick and frontend_op were quoted by the notes but not run
     - low
     - frontend_startup and bias_kick are benches of the channel configuration with rows, and
       frontend_op and pd_droop are deleted
     - ``frontend_startup`` rows (cf_release_lead, baseline_at_release, baseline_shift);
       bias_kick row
   * - 20
     - Copies made with m shared one mismatch draw
     - Mz's twenty copies and the bias replicas
     - medium
     - Each copy is its own instance
     - mismatch rows (peak_error_mismatch, baseline_shift_mismatch, trim_yield)
   * - 21
     - Wire loads were missing
     - disc, trimdac and five nodes of the peak detector had no estimate
     - low
     - Estimates added and marked as such
     - ``disc_tran``, ``disc_dc``, ``pd_cases``
   * - 22
     - A detector that held nothing could pass the droop row
     - The droop bench printed a droop figure even when no peak was held
     - medium
     - The bench prints each event's held error and no droop figure unless the peak was held
       within 5 mV
     - ``droop``
   * - 23
     - Scripts fell back on defaults for missing bench variables
     - trim.py took 1.8 V and capgain.py the working folder when a SIGNOFF_* variable was
       missing, and offset_untrimmed took the three sigma of absolute values
     - low
     - A missing variable is an error, and the untrimmed offset is printed with its sign
     - tests/test_trim.py, tests/test_capgain.py, tests/test_spicerun.py, tests/test_gmid.py
   * - 28
     - The read buffer's margin was judged on an ideal bias
     - 41.7 deg at ff_hot, Chold at VBL + 10 mV, biased from the bias cell, by Tian's method
     - high
     - Read-phase Miller capacitor of 0.66 pF instead of 0.46 pF
     - ``loop_pd`` (stability_pd)
   * - 29
     - Mf stayed off after the power-up reset
     - Twelve 2 fC events after the minimum reset fell to 49.5 mV/fC at ss_cold
     - high
     - A follower precharges Mf's gate line while rst is high, and Cf stays shorted until 72 to
       75 us into the reset
     - ``train`` rows at 5 us and 1 ms supply ramps

Review of the changed plan
--------------------------

The changed plan was then reviewed once more by reading and hand calculation, with only the
specification and the plan at hand.

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 8 26 26

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 24
     - A standing sink that keeps the write loop's gain pulls Chold down with the falling pulse
     - 10 to 50 nA on 1.03 to 1.39 pF falls at 7 to 49 mV/us, faster than a 0.05 fC pulse, so the
       latch never sets and a 0.5 fC peak is held 7.3 mV low
     - high
     - The loop steers a standing current between Chold and a dump node, never out of Chold
     - ``peakhold`` at 0.05 fC at every corner and over mismatch; pd_hold_drop row
   * - 25
     - Switching the holder's integrating capacitance makes a step
     - A capacitor precharged through an amplifier with a 2 mV offset moves the baseline by
       about 0.95 k Vos when switched in, 0.016 to 0.027 fC at the search
     - high
     - The requirement is stated (baseline at the search within 0.3 mV of the later one, over
       mismatch) and the holder parks its integrator through the mode change instead
     - baseline_shift and baseline_shift_mismatch rows
   * - 26
     - The minimum reset was stated only from supply-up
     - A 5 us rst pulse while running leaves no time for the fast holder to absorb the CSA's
       release
     - high
     - Every rst pulse is at least 120 us wide, stated in the port table
     - ``restart`` bench (reset in the middle of the search) and ``frontend_startup`` with a
       second reset
   * - 27
     - The released part of the reset is live for charge
     - A 20 keV photon 10 us before rst falls leaves 5 to 12 mV of baseline error in the search
     - medium
     - The charge-free window from the CSA's release to cal_done is stated in the port table
     - no bench; the README states the window
