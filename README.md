# yelenv

yelenv is a self-calibrating UHF ASK detector for the receive path of a batteryless RFID tag, on SKY130. It takes a 915 MHz carrier from the matching network and recovers data at 2 Mb/s down to a modulation index of 20 %, drawing a few microamps from one supply of 1.62 to 1.98 V over -20 to 70 C. Its bias holds over carrier peaks of 50 to 500 mV differential, and it decodes from 150 to 500 mV (design notes, Decoding range). Each time it is enabled it trims its own comparator offset.

The detector is a common-source NMOS pair whose drains are tied, so the carrier's fundamental cancels and its even-order term rectifies. An adaptive-bias loop holds the pair's average current IAV at 15 IREF by moving the gate bias VB, so the bias holds over the whole carrier range. A current-regenerative Schmitt comparator with a 5-bit trim DAC turns the envelope edges into CMOS data, and SAR logic sets the trim code at start-up.

```
            yelenv_bias              yelenv_core
 RFP --CB--+-- G1 --> M1 --+               VDD --- M3 (gate VAV)
           RB              +-- VO ---------------+
 VB  ------+               |    |                |
           RB              |    RM               +--> Schmitt comparator --> DOUT
 RFN --CB--+-- G2 --> M2 --+    |                |    + 5-bit trim DAC
                    (sources   VAV -- CM -- VDD -+         ^ TRIM, CAL
                     on GNDRF)  |                          |
 IREF --> PMOS diode --> VREF --+--> error amp (+VAV, -VREF) --> VB, CC to VSS
                                                 yelenv_cal (SAR, CLK 1 MHz, EN, CAL_EN)
```

## Results

Every figure below is from `signoff run signoff/yelenv.toml` on 2026-12-23, simulated on the schematic (yelenv_core is not drawn yet), at the corners of the specification: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, high passives) and ff_hot (ff, 1.98 V, 70 C, low passives). The same figures are in that run's spec/values.csv.

| Row | Limit | tt | ss_cold | ff_hot | State |
|---|---|---|---|---|---|
| decode_tt, decode: bit errors, 32-bit PRBS7, 2 Mb/s, h = 20 %, 200 mV | 0 | 0 | 0 | 0 | met |
| supply_current (carrier on, IREF included) | at most 7 uA | 3.30 uA | (2.91) | (3.87) | met at tt, where the row applies |
| gain: conversion gain, h = 10 %, 200 mV, 1 MHz | at least -6 dB | 16.96 dB | 18.59 dB | 15.04 dB | met |
| iav_hold: IAV at 50 and 500 mV against 200 mV | at most 15 % | 2.29 % | 2.51 % | 2.26 % | met |
| loop_phase_margin, worse of reception and CAL | at least 55 deg | 89.9 deg | 89.8 deg | 91.7 deg | met |
| loop_dc_gain | at least 36 dB | 42.1 dB | 42.3 dB | 41.3 dB | met |
| ready_time: EN to READY and VB settled | at most 80 us | 44.3 us | 44.0 us | 44.5 us | met |
| offset: after calibration, nominal | at most 2 mV | 0.97 mV | 0.80 mV | 1.11 mV | met |
| offset_mismatch: after calibration, 20 samples at tt | at most 2 mV | worst 4.12 mV, 2 of 20 over | | | unmet, open |
| offset_untrimmed: sigma before trim, 20 samples | reported | 1.91 mV | | | reported |
| logic_bench, logic_reset: failures, unknowns after reset | 0 | 0, 0 | | | met |
| model_gain, model_iav_hold | 1.5 dB, 15 % | | | | not built, open |
| flow_violations, flow_setup_slack, flow_hold_slack | 0, 0 ns, 0 ns | | | | not built, open |
| decode_h10 (stretch): h = 10 % | 0 | 20 | 0 | 13 | stretch, missed at tt and ff_hot |
| decode_4mbps (stretch): 4 Mb/s, h = 25 % | 0 | 0 | 0 | 5 | stretch, missed at ff_hot |

Figures in parentheses are outside a row's corners. The supply current counts everything on VDD, IREF and the kit buffers included, but the calibration logic itself runs through d_cosim and draws nothing in simulation. At tt the decode bench also gives the smallest edge pulse of VO - VAV (68.3 mV), its largest reversed lobe inside a run (6.4 mV) and a latency of 163 ns. The comparator's own bench gives a window of 63.9 mV, a delay of 171 ns for an input 20 mV beyond the window, an LSB of 1.36 mV and 1.44 uA with the DAC (tt, `signoff sim signoff/yelenv.toml comparator --corner tt`).

The plot is the decode run at tt of the same sign-off run (schematic), and `make decode-tt` draws it again: the carrier envelope with the preamble and the data, VO - VAV averaged over a carrier period, and DOUT against the bits sent.

![decode at tt](doc/decode_tt.png)

## Ports

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, ground |
| RFP, RFN | input | carrier from the matching network, AC coupled on chip |
| IREF | input | 100 nA drawn out of the block by the host's bias generator |
| EN | input | high enables. Low clamps VB and the NMOS bias line NB, turns off the error amplifier's tail, holds DOUT low and resets the logic. EN must be low until the supply is up, since only EN low clears the logic |
| CAL_EN | input | high runs the offset search after each enable. Low keeps the mid-scale code (16) |
| CLK | input | 1 MHz calibration clock |
| DOUT | output | recovered data, high for the larger carrier. Low until READY rises |
| READY | output | calibration done |
| VO, VAV, GNDRF | analog test | detector output, its average, and the input pair's source return |

READY rises 42 clock cycles after EN (24 for the loop to settle, then three for each of the five trim bits), or 27 cycles with CAL_EN low.

## Using it

Every figure is judged by `signoff`, the sign-off command installed on this machine (read `signoff help`). The project needs it and does not contain it. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in signoff/pending.

On a fresh machine with the EDA tools and the SKY130 kit in PDK_ROOT, this command does all the set-up and then the main job: the whole circuit decoding at typical, with a plot of the carrier envelope, VO - VAV and DOUT against the data (doc/decode_tt.png).

```
python3 -m venv .venv && .venv/bin/pip install -r requirements.txt && PATH=$PWD/.venv/bin:$PATH make decode-tt
```

This one installs the same way, builds from source, and passes the tests and the whole sign-off, as CI runs them:

```
bash .ci/run
```

`make test` builds from source (the cosimulation library of the logic and the gm/ID tables) and runs pytest. `make signoff` runs `signoff run` on every configuration in signoff/.

## Layout

yelenv_core is drawn by one gdstk script, layout/yelenv_core.py, as a block of 91.8 by 129.9 um (11,926 um2). The comparator and its trim DAC sit at the bottom left, with the DAC's 32 units in a 4 by 8 array inside a ring of dummies. A channel of metal-1 tracks above them joins the parts and carries the ports to the left edge. The detector, the error amplifier and the reference sit above the channel: M1 and M2 in common centroid (ABBA), the ten M3 units in one row with the reference diode in the middle, and the error amplifier's pair interdigitated as ABBAABBA units. CC lies over the channel and the detector, and the CM column with RM under it is on the right. signoff/core.toml holds the drawn core to zero errors in KLayout's deck and in Magic, an LVS match with spice/yelenv_core.spice, and one row on the extracted core alone. In signoff/yelenv.toml every bench simulates the extracted core (capacitance only).

![yelenv_core layout](doc/yelenv_core_layout.png)

`make layout-png` draws the picture again with KLayout's Python ($PYTHON_EXE).

## Layout of the sources

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a file, with the reason for each size beside the device |
| layout/ | the gdstk script that draws yelenv_core (`make gds` writes build/gds/yelenv_core.gds) and the script for its picture |
| rtl/ | the calibration logic in SystemVerilog and its d_cosim wrapper |
| benches/ | plain ngspice decks, one a bench |
| yelenv/ | Python product code: gm/ID tables, PRBS source, post scripts that turn records into figures |
| tests/ | pytest cases, their inputs (tests/cases), the logic bench (tests/logic) and the planted faults (tests/faults) |
| signoff/ | the sign-off configurations (yelenv.toml for every row, core.toml for the drawn core), the copy of the locked limits, the open items, and the crossings configuration run outside CI |
| doc/ | design review, design notes and plots |

benches/decode_source.inc is generated by `python3 -m yelenv.prbs --preamble 32 --bits 32`. `make test` regenerates it and fails if the committed copy differs.

## Simulation cost

The benches with the carrier are the cost. The decode bench simulates 87 us of the whole top (about 205 transistors, the logic through d_cosim), 43 us of it with the carrier. The step is capped at 190 ps while the carrier is off, and during the carrier the truncation error control holds it near 100 ps, so a run takes about 670,000 steps. In CI, with eight runs side by side, that was 20 minutes of one core, about 1.8 ms a step. The envelope bench simulates 60.5 us of core and bias at a 97 ps cap, about 0.38 ms a step, in 5 to 6 minutes. How the steps were chosen, with the comparison of step sizes, is in the design notes (Carrier time step).

The sign-off run that made the figures above took 2254 s (37.6 minutes) of wall time on 8 cores, faults included. The whole of CI (`bash .ci/run` in a fresh clone with an empty HOME, from install to the list of open items) took 2145 s on the same 8 cores and gave the same figures. That is over the 30 minutes aimed at, and most of it is the nine decode runs, six of them for the stretch rows.
