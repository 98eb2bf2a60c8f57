locus-peak readout channel
==========================

locus-peak reads one 250 um silicon pixel of a spectroscopic X-ray imaging chip and gives the energy
of each photon as a held analog level. It is built on SKY130 at transistor level and trims its own
discriminator after every reset.

- Charge gain at the held output: 200 mV/fC within 15% at every corner
- Noise: ENC below 150 electrons rms at 200 fF of detector capacitance, 1 us peaking
- Multi-phase peak detector: the same amplifier writes the peak and then buffers it, so its offset
  cancels; the held peak is within 5 mV of the shaper's peak from 0.05 to 2 fC
- Self-trimming discriminator: a five-bit search of the trim word against the baseline after each
  reset, done 14.5 us after the reset falls
- One supply of 1.62 to 1.98 V, -20 to 85 C, about 0.2 mW

What the channel does
---------------------

The detector's holes flow into ``in``. A folded-cascode charge amplifier integrates them on Cf, and a
long-channel MOS (Mf) drains Cf slowly. A pole-zero network of 21 copies of Cf and Mf turns the
decaying step into a clean step for the CR-RC² shaper, whose semi-Gaussian pulse peaks about 1 us
after the charge. The baseline holder keeps the shaper output at the reference VBL. The discriminator
compares the shaper output with a threshold set by ``ithr``; its rising edge arms the peak detector,
which holds the first peak on a 1.2 pF capacitor until ``read`` asks for it. A small SystemVerilog
block searches the discriminator's trim word once after each reset.

::

     in o--[CSA]--[pole-zero]--[stage 1 CR]--[stage 2 RC²]--+-- vsh ----------------+
            Cf,Mf      Cz,Mz       R1 C1       R2 R3        |                        |
     sensor                          ^                      +--[BLH]                 |
     200 fF, 1 pA                    +-----------------------'                       |
                                                            +--[disc + trim DAC]--+--+--> flag
                                                            |     ^       |       |
                                                            |     | trim  v cmp   | arm
                                                            |   [cal logic] <-- clk, rst
                                                            |     --> trim[4:0], cal_done
                                                            +--[peak detector]<---+
                                                                   ^ read  --> pdo

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 14 30 42

   * - Port
     - Direction
     - Level
     - Function
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
     - one supply for analog and logic
   * - in
     - analog input
     - vdd minus the input device's Vsg
     - detector electrode, DC-coupled, holes in
   * - iref
     - analog input
     - 1 uA into the pin
     - reference of every bias current
   * - ithr
     - analog input
     - 0 to 2 uA into the pin
     - threshold through the channel's 100 kOhm on VBL; 1 uA is 100 mV, about 0.5 fC
   * - clk
     - digital input
     - 10 MHz
     - calibration logic only; may stop after cal_done
   * - rst
     - digital input
     - active high, every pulse at least 120 us wide
     - precharges the gate line of Mf and Mz, shorts Cf early in the pulse (not at power-up with a
       slow supply ramp), puts the BLH in fast mode, clears the peak detector; the search starts
       when it falls
   * - read
     - digital input
     - active high
     - connects the held peak to pdo once it is held; its falling edge re-arms the detector
   * - pdo
     - analog output
     - VBL to VBL + 0.46 V
     - held peak, driven while read is high, into 1 pF
   * - flag
     - digital output
     - CMOS
     - discriminator output
   * - trim[4:0], cal_done
     - digital outputs
     - CMOS
     - trim word and calibration done, from the logic through kit buffers

Timing
------

::

   vdd    __/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
   rst    __/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\______________________________________________
            |<--- at least 120 us --->|
   Cf short __/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_________________________________________________________
            |<- 72-75 us ->|
   clk    ______________________________/‾\_/‾\_/‾\ ... /‾\_/‾\________________________
   cal_done ____________________________|<-- 14.4 to 14.5 us -->/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
   charge              no charge from the short's release to cal_done      ^ event
   vsh    ___________________________________________________________/‾\_______________
   flag   ___________________________________________________________/‾\_______________
   read   _____________________________________________________________________/‾‾‾\___
   pdo    ---------------------------------------------------------------------<peak>--

Hold rst high for at least 120 us after the supply is up, and make every later rst pulse at least
120 us wide. While rst is high, the bias cell sets the gate line of Mf and Mz to its operating
level, which it reaches by 80 us into the reset. The charge amplifier's feedback capacitor is
shorted for the first 72 to 75 us of each pulse and released at least 45 us before rst falls, so the
fast baseline holder absorbs the release. These times hold for a supply that rises within 5 us, as
in the benches. With a slow supply ramp (1 ms) and rst high from the start, the short does not act
at power-up, and Mf clears the charge that the ramp leaves on Cf while the supply rises; the held
gain of events after such a reset is in the results below (train_gain rows at a 1 ms ramp). The
search starts when rst falls and cal_done rises 14.4 to 14.5 us later. No charge may arrive from
the release of the short to cal_done (about 62 us for a 120 us pulse, W - 72 + 14.5 us for a pulse
W us wide), because such a photon moves the baseline that the search trims against. Where the short
does not act, the whole pulse must be free of charge: at power-up with a slow supply ramp, and when
rst rises again within about 30 us (ff_hot) to 50 us (ss_cold) of its previous fall. Until about
150 us after that fall the short acts for less than its full time, and the whole pulse must be free
of charge too.

Raise read after flag. pdo is connected only once the peak is held, so a read raised with flag waits
for the peak; for a 400 mV peak pdo is within 1 mV of its final value 1.43 to 1.54 us after flag.
The falling edge of read returns the detector to tracking, and it then arms on the next flag edge.
The times of the short and of the search come from the start-up bench (``frontend_startup``) of the
whole run of commit a535c14, and the read time from the detector's case bench (``pd_cases``) of the
whole run of commit 9e3fadd, at tt, ss_cold and ff_hot, with the peak detector's core extracted and
the rest on schematics. The precharge time and the figures for a repeated pulse come from front-end
runs of commit a5322f0 (bias, csa, shaper and blh on their schematics), with rst raised again 30 to
150 us after it fell.

Operating conditions
--------------------

Every row below is judged at three corners: tt (typical transistors and passives, 1.8 V, 27 C),
ss_cold (slow transistors, resistors and capacitors high, 1.62 V, -20 C) and ff_hot (fast
transistors, resistors and capacitors low, 1.98 V, 85 C), unless the row names fewer. Rows with
mismatch are run over fixed-seed samples. The detector is 200 fF with 1 pA of leakage; the threshold
current and iref come through 10 MOhm, clk, rst and read through 50 Ohm, and every digital output
drives a kit buffer.

Electrical characteristics
--------------------------

The table is written by ``make datasheet`` from the reports of the last whole run of ``make check``
and names that run's commit in its first line. Basis says what was simulated. "schematic, PD core
extracted" means that the peak detector's analog core comes from its drawn layout, extracted with
capacitance only, and every other block from its schematic with estimated wire loads. The peak
detector's phase control is not drawn yet and is simulated from its schematic everywhere. A row marked
pending is not met, or not built, and is listed with its reason in ``signoff/pending``.

.. include:: datasheet_results.rst

The model
---------

``model/`` is a Python package (numpy, numba) that writes the channel as equations:

- the held gain, (1/Cf)(Cz/C1)(R3/R2) times the peak factor of the shaper's real time constants
  (tau_d = R1 C1, the two RC sections on MOS capacitors, R3 C3 and the capacitance at stage 2's
  inverting input), with each amplifier's own response as a fitted second-order section;
- ENC from the series white, 1/f and parallel noise coefficients;
- the held-peak error from the write loop's overshoot against the pulse's curvature, plus the read
  buffer's residual;
- the droop, the hold node's leakage over Chold;
- the trim residual from the untrimmed offset, the five DAC steps and the comparator's input noise.

In CI the ``model`` bench reads the element values from the netlist, measures each stage's transfer
and every passive of the gain path at its operating point, and compares the model's held gain with a
short transient of the transistor chain (0.5 and 1.5 fC, held and read) at each corner: rows
model_gain (within 3%) and model_gain_window (within the specification's gain window). The trim
bench runs its search through the model. The model is linear. Its gain leaves out the compression
of large pulses (about 2% from 0.5 to 1.5 fC at tt), the pole-zero residue, the baseline holder's
feedback, the amplifiers' slewing and the peak detector's own gain error. Its trim search leaves out
the logic's synchroniser and the comparator's hysteresis, which is off during the search. The same
bench fits, at each corner, the white, 1/f and parallel noise coefficients to a .noise run of the
chain at the shaper output, the hold node's leakage from a run of the drawn core holding a peak, and
the write loop's lead from the chain's events, and prints the model's ENC, droop and held-peak error
beside the chain's own. Those are printed figures only. In the whole run of commit 7b0ffed the
model's ENC read 77.1 / 72.7 / 85.4 e against the chain's 78.5 / 73.5 / 88.8 e at tt / ss_cold /
ff_hot (within 4%); its droop, 0.002 to 0.006 mV, counts DC leakage alone; and its held-peak error at
0.5 fC read 1.15 mV at ss_cold against the chain's 2.01 mV, because the input filter of the write
loop cancels most of the curvature term that the model is built on.

``make yield`` draws 2,000 channels at ss_cold from the untrimmed offsets and DAC steps of the trim
bench's 40 mismatch samples and runs the search through the model. ``make spectrum`` passes a 20 keV
line in silicon (5,479 electrons, Fano factor 0.115) through the model's gain, ENC and held-peak
error from the model bench at tt, and the threshold. Their last results, with the commit that made them:

.. include:: calibration_yield.txt
   :literal:

.. include:: spectrum.txt
   :literal:

The yield with noise takes the whole shaper output noise at ss_cold (2.2 mV rms) as noise at the
comparator during the search, so it says how far a single decision per bit is from the limit when
the search meets noise; the trim_yield row, as the specification asks, is mismatch only.

Estimates and what is not met
-----------------------------

- ENC is an estimate from ngspice's .noise analysis of the front end, which is not clocked. It
  includes the thermal noise of the res_xhigh_po bodies, which the kit's behavioural resistor
  leaves out, through parallel noise currents.
- The logic's power comes from OpenSTA on the routed netlist at the typical Liberty (tt, 1.8 V,
  25 C), with the toggles of a simulation of the search itself from reset release to cal_done, and
  is added to the transistors' figure in the power row. The idle logic after cal_done draws less, so
  the sum is an upper bound.
- The write loop's phase margin towards zero charging current (pd_write_margin) is not met: 18.1 to
  20.5 deg against 45 deg at 3 nA (``pd_write``, schematic of the detector core, whole run of commit
  a535c14), with 42.7 deg at 0.1 uA and at least 49.8 deg from 0.3 uA up at ff_hot (extracted core,
  scratch runs of commit 32da3b2). The loop has
  no gain at zero net charging current, and the held-peak rows, which depend on it, are met. Three
  attempts are recorded in the design notes.
- At crossed corners outside the specification's three (ff process at 85 C with resistors and
  capacitors high, and ff at -20 C), the shaper's output 5 us after a 2 fC peak is 2.49 and 1.19 mV
  from the baseline against the 1 mV of the tail row (``tail`` in bench/crossed.toml, schematic,
  commit 6f5461f). The cause is the reference replica of the charge amplifier's input (design notes,
  Crossed corners). At ss process, 1.62 V and -20 C with resistors and capacitors low, where the
  shaper peaks in 0.76 us, the whole channel holds a 2 fC event 32.5 mV above its shaper peak
  against 5 mV, while 0.05 and 0.5 fC stay within it (``peakhold`` in bench/crossed.toml, extracted
  detector core, commit c46bb66).
- The held-peak stretch goal of 2 mV is missed at some charges; the binding 5 mV row is met.

Typical curves
--------------

.. figure:: datasheet_pulse.png

   Shaper output for a 2 fC charge at the three corners (``tail`` bench, schematic).

.. figure:: datasheet_held.png

   Held output and held-peak error against charge at the three corners (``peakhold`` bench,
   whole channel with the logic, peak detector core extracted).

.. figure:: datasheet_enc.png

   ENC at the three corners (``noise`` bench, .noise estimate, schematic).

.. figure:: spectrum.png

   20 keV line through the channel at tt, 20,000 events (``make spectrum``, model).

.. figure:: peakdet_core.png

   Drawn analog core of the peak detector: common-centroid input pair with dummies, 1.2 pF hold
   capacitor, guard rings (26,763 um²).

.. figure:: flow_cal.png

   Calibration logic routed by the stock OpenROAD flow on sky130_fd_sc_hd (55.5 x 55.5 um die, 30%
   utilisation), timed at the slow and fast corners with a 5% derate.

Using it
--------

``make`` installs what is missing and builds the gm/ID tables, the logic and the channel bench at tt.
``make check`` runs the whole sign-off (``signoff run`` on each configuration in ``signoff/``) and the
project's tests; only a run whose last line is ``SIGNOFF PASS`` is signed off, and ``SIGNOFF OPEN``
means that every failure is on the pending list. ``make datasheet`` then rewrites the table and the
curves above from that run.
