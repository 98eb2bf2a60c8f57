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
