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
| rst | digital input | active high | restarts calibration, puts the BLH in fast mode, clears the PD |
| read | digital input | active high | connects the held peak to pdo once it is held; its falling edge re-arms the PD |
| pdo | analog output | VBL to VBL + 0.46 V | held peak, driven while read is high, into 1 pF |
| flag | digital output | CMOS | discriminator output |
| trim[4:0], cal_done | digital outputs | CMOS | trim word and calibration done, from the logic through kit buffers |

Hold rst high for at least 50 us after the supply is up. Calibration starts when rst falls and
cal_done rises about 14.5 us later. Raise read after flag; pdo is connected only once the peak is
held, so a read raised with flag waits for the peak.

## Results

RESULTS_TABLE

## Using it

You need the tools of this machine image: ngspice 45 with XSPICE and d_cosim, Icarus Verilog with
its ngspice bridge, Python 3 with numpy and pytest, the SKY130 kit under `$PDK_ROOT`, and `signoff`,
the project's sign-off tool. Only a run of `signoff` whose last line is `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means that every failure is on the pending list in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | checks the tools, builds the gm/ID tables and the logic, and runs the channel bench at tt through `signoff sim`, printing its figures |
| `make check` | runs `signoff run` on every configuration in `signoff/` and the project's own tests |

The layout of the repository follows the blocks: `spice/` holds one subcircuit a block and the top
cell `channel.spice`, `bench/` the ngspice testbenches, `rtl/` the calibration logic, `scripts/`
the gm/ID tables and the command benches, `tests/` their unit tests and planted faults, `signoff/`
the configuration with the locked limits and the pending list, and `doc/` the design review and
design notes.
