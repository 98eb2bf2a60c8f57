# locus-peak

locus-peak is a self-trimming, energy-resolving readout channel for one 250 um silicon pixel of a
spectroscopic X-ray imaging chip, designed at transistor level on SKY130. A folded-cascode charge
amplifier integrates the holes collected by the pixel, a CR-RC² shaper with pole-zero cancellation
forms a 1 us semi-Gaussian pulse, a baseline holder keeps the shaper output at the reference VBL,
a trimmed discriminator flags each event, and a multi-phase peak detector holds the first peak after
the threshold crossing until it is read. A small SystemVerilog block trims the discriminator once
after reset.

```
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
```

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | one supply for analog and logic |
| in | analog input | vdd minus the input device's Vsg | detector electrode, DC-coupled |
| iref | analog input | 1 uA into the pin | reference of every bias current |
| ithr | analog input | 0 to 2 uA into the pin | threshold through the channel's 100 kOhm on VBL, 1 uA is 100 mV (0.5 fC) |
| clk | digital input | 10 MHz | calibration logic only, may stop after cal_done |
| rst | digital input | active high, every pulse at least 120 us wide | precharges the gate line of Mf and Mz, shorts Cf for the first 72 to 75 us (not at power-up with a slow supply ramp), puts the BLH in fast mode, clears the PD; calibration restarts when it falls |
| read | digital input | active high | connects the held peak to pdo once it is held; its falling edge re-arms the PD |
| pdo | analog output | VBL to VBL + 0.46 V | held peak, driven while read is high, into 1 pF |
| flag | digital output | CMOS | discriminator output |
| trim[4:0], cal_done | digital outputs | CMOS | trim word and calibration done, from the logic through kit buffers |

Hold rst high for at least 120 us from the time the supply is up, and make every later rst pulse
at least 120 us wide too. While rst is high, the bias cell sets the common gate line of the charge
amplifier's feedback resistor Mf and the pole-zero resistor Mz to its operating level, which it
reaches by 80 us into the reset. The charge amplifier's feedback capacitor is shorted for the first
72 to 75 us of each pulse and released at least 45 us before rst falls at the minimum width, so the
fast baseline holder absorbs the release. These times hold for a supply that rises within 5 us, as
in the benches. With a slow supply ramp (1 ms) and rst high from the start, the short does not act
at power-up, and Mf clears the charge that the ramp leaves on the capacitor while the supply rises.
Calibration starts when rst falls and cal_done rises 14.4 to 14.5 us later. No charge may arrive
from the release of the short to cal_done, a window of about 62 us for a 120 us pulse (W - 72 +
14.5 us for a pulse W us wide), because a photon in that window moves the baseline that the search
trims against. Where the short does not act, the whole pulse must be free of charge. That is the
case at power-up with a slow supply ramp, and when rst rises again within about 30 us (ff_hot) to
50 us (ss_cold) of its previous fall. Until about 150 us after that fall the short acts for less
than its full time, and the whole pulse must be free of charge too. The times of the short and of
calibration come from the start-up and event-train benches (`frontend_startup`, `train`) in the
whole run of commit a535c14 at tt, ss_cold and ff_hot. The precharge time and the figures for a
repeated pulse come from front-end runs of commit a5322f0 (bias, csa, shaper and blh on their
schematics through `signoff sim`), with rst raised again 30 to 150 us after it fell.

Raise read after flag. pdo is connected only once the peak is held, so a read raised with flag waits
for the peak. For a 400 mV peak pdo is within 1 mV of its final value 1.43 to 1.54 us after flag
(pd_cases bench, extracted core, whole run of commit 9e3fadd). Small peaks took longer in the first
cut of the detector (2.7 us for 0.05 fC) and have not been measured with the present one.

## Results

Every figure below comes from one whole run of `.ci/run` on a clean clone of commit a535c14, 8 cores,
empty HOME (`build/signoff/*/spec/table.md` of that run). The peak detector's analog core
(`peakdet_core`) is simulated from its drawn layout, extracted with capacitance only, wherever a bench
includes the whole channel or the core; its phase control (`peakdet_ctrl`, not drawn yet) and every
other block are simulated from their schematics with estimated wire loads. The corners are tt (1.8 V,
27 C), ss_cold (ss, 1.62 V, -20 C, res and cap high) and ff_hot (ff, 1.98 V, 85 C, res and cap low).
Worst is over the three corners unless the row names fewer. The full table, every row with its basis,
is in `doc/datasheet.rst`; rows that are not met are listed, with their cause, in `signoff/pending`.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| ENC at 200 fF, 1 us (noise, .noise estimate) | at most 150 e rms | 89.4 e rms | ff_hot | met (stretch 100 e met) |
| Charge gain at the held output, whole channel with the logic (channel) | 170 to 230 mV/fC | 196.9 mV/fC | tt | met |
| Charge gain at every corner (channel) | 170 to 230 mV/fC | 184.6 at ss_cold, 218.8 at ff_hot | | met, at least 11.2 mV/fC inside |
| Held gain of twelve 2 fC events 30 us apart after the minimum power-up reset, 5 us and 1 ms supply ramps (train) | 170 to 230 mV/fC | 185.6 to 187.8 at ss_cold, 220.6 to 221.3 at ff_hot | | met |
| Calibration time after reset release (channel) | at most 20 us | 14.5 us | tt | met |
| Trimmed threshold error (channel) | at most 0.01 fC | 0.0015 fC | tt | met |
| Trim yield, 40 mismatch samples (trim, through the model) | at least 95% | 100% | ss_cold | met |
| Held peak against the shaper peak at 0.05, 0.5 and 2 fC (peakhold) | at most 5 mV | 2.47 mV | ff_hot, 0.5 fC | met (stretch 2 mV missed) |
| Held peak over 10 mismatch samples at 1.62 V (peakhold) | at most 5 mV | 2.36 mV | tt, 0.5 fC, sample 3 | met |
| Hold droop over 20 us (droop) | at most 2 mV | 0.28 mV | ff_hot | met |
| Power after calibration, transistors and logic (power) | at most 0.35 mW | 0.202 mW (0.188 + 0.014 from the flow) | tt | met |
| Model's held gain against the transistors (model) | within 3% | 2.83% | ff_hot | met |
| Loop phase margins: CSA, shaper 1, shaper 2, BLH, PD buffer, VBL buffer | at least 45 deg | 103.6, 60.4, 73.1, 74.9, 51.2, 86.6 deg | | met |
| Logic bench in Icarus and Verilator, reset unknowns (logic) | 0 | 0, 0, 0 | RTL | met |
| Routed logic: violations, setup and hold slack slow / fast with 5% derate (flow) | 0, at least 0 ns | 0; 9.26 / 0.68 ns; 9.69 / 0.21 ns | | met |
| Gain at the passive corners with typical transistors (capgain) | 170 to 230 mV/fC | 185.4 (high), 213.9 (low) mV/fC | tt | met |
| Peaking time (noise) | 0.95 to 1.05 us at tt | 1.036 us | tt | met |
| Shaper output 5 us after a 2 fC peak (tail) | at most 1 mV | 0.49 mV | ss_cold | met |
| Cf short released before rst falls at the minimum width (frontend_startup) | at least 30 us | 45.3 us | ss_cold | met |
| Baseline when rst falls against 100 us later (frontend_startup) | at most 0.3 mV | 0.116 mV | ss_cold | met |
| Baseline at the end of the search against 500 us later (frontend_startup) | at most 0.3 mV | 0.053 mV; 0.13 mV over 4 mismatch samples | ss_cold; tt | met |
| PD write loop phase margin, down to 3 nA (pd_write, schematic core) | at least 45 deg | 18.1 deg | ff_hot | not met (three attempts) |
| 0.5 fC event 30 us after a 20 fC event (overload) | at most 5 mV | 2.45 mV | ff_hot | met |
| First of two events 4 us apart held (pileup) | at most 5 mV | 2.68 mV | ff_hot | met |
| Read with no event: pdo moved, next event held (idle_read) | 10 mV, 5 mV | 0.69 mV, 2.46 mV | ff_hot | met |
| Reset in the middle of the search: trim word change, calibration time (restart) | 0 codes, 20 us | 0, 14.4 us | | met |

The drawn core alone (`signoff/peakdet.toml`) holds semi-Gaussian pulses of 10, 100 and 400 mV within
2.51 mV at the three corners on its extraction (26,763 um2), and passes Magic and KLayout DRC and
netgen LVS. All four planted faults are caught: Cf drawn at half area (gain_cap_high), C1 drawn with
eight units (the model's gain window), the search left running after cal_done (logic bench) and a
missing via in the core's layout (LVS). The whole `.ci/run` took 1,396 s, within the 30 minutes aimed
at. Earlier whole runs with fewer benches took 2,040 and 2,322 s, because the machine's speed moves the
time by tens of percent (design notes, Run time).

## Using it

You need the tools of this machine image: ngspice 45 with XSPICE and d_cosim, Icarus Verilog with
its ngspice bridge, Verilator, Yosys with read_slang, OpenROAD with OpenROAD-flow-scripts in
`$FLOW_HOME`, Magic and Netgen, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the project's
sign-off tool. `make` installs the rest (numpy, numba, matplotlib, pytest and gdstk 1.0.2) through
`scripts/install.sh`. Only a run of `signoff` whose last line is `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means that every failure is on the pending list in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | installs what is missing, builds the gm/ID tables, the logic and its routed block, and runs the channel bench at tt through `signoff sim`, printing its figures |
| `make layout` | draws the peak detector's analog core into `build/peakdet_core.gds` |
| `make flow` | takes the calibration logic through the stock OpenROAD flow on sky130_fd_sc_hd into `build/flow` |
| `make check` | runs `signoff run` on every configuration in `signoff/` (`channel.toml`, the whole channel on its schematics with the drawn core extracted, the model, the logic's bench and the flow's figures, and `peakdet.toml`, the drawn core alone), prints each bench's time, then runs the project's own tests |
| `make datasheet` | rewrites the datasheet's results table and curves from the last `make check` |
| `make yield` | the calibration yield of 2,000 draws at ss_cold through the model (`doc/calibration_yield.txt`) |
| `make spectrum` | a 20 keV line through the model at tt (`doc/spectrum.txt`, `doc/spectrum.png`) |
| `make logic-bench` | the logic's self-checking bench in Icarus and Verilator and its reset test, outside signoff |
| `make crossed` | runs each block's shortest benches at the three corners of the specification and six crossed ones (`bench/crossed.toml`), outside CI |
| `make layout-picture`, `make flow-picture` | render the drawn core and the routed logic to `doc/` |

The layout of the repository follows the blocks: `spice/` holds one subcircuit a block and the top
cell `channel.spice`, `bench/` the ngspice testbenches and the logic's SystemVerilog benches, `rtl/`
the calibration logic, `flow/` its OpenROAD flow, `model/` the channel's Python model and its
measurement code, `scripts/` the gm/ID tables, the command benches and the datasheet's script,
`tests/` the unit tests, their inputs and the planted faults, `layout/` the peak detector's gdstk
script, `signoff/` the configurations with the locked limits and the pending list, and `doc/` the
datasheet, the design review, the design notes and the pictures.
