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

The extracted figures are from `signoff run` in the clean-clone CI run of commit 9acdc5a (2026-12-24, `bash .ci/run` with an empty HOME), with yelenv_core simulated as extracted from its layout (capacitance only, parallel fingers merged) and yelenv_bias and the kit cells from their netlists, at the corners of the specification: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, high passives) and ff_hot (ff, 1.98 V, 70 C, low passives). That run's spec/values.csv labels them "schematic", because yelenv_bias and the kit cells are not drawn. The schematic figures (in parentheses) are from `signoff sim` with --schematic. The decode bench ran from signoff/main_job/decode.toml, which holds the decode row alone, and the envelope bench from signoff/yelenv.toml, both on the sources of 7b6b74d, whose decode bench sends 8 preamble bits at 915 MHz after 60 us of acquisition where 9acdc5a sends 4 after 36 us at 200 mV. The other benches ran on the sources of 64993c5, whose circuits and those benches are the same as in 9acdc5a apart from the thread count of each run. A blank means that no schematic run was made.

Each cell gives the extracted figure, then the schematic one in parentheses.

| Row | Limit | tt | ss_cold | ff_hot | State |
|---|---|---|---|---|---|
| decode_tt, decode: bit errors, 32-bit PRBS7, 2 Mb/s, h = 20 %, 200 mV | 0 | 0 (0) | 0 (0) | 0 (0) | met |
| supply_current (carrier on, IREF included) | at most 7 uA | 3.59 uA (3.26 uA) | | | met at tt, where the row applies |
| gain: conversion gain, h = 10 %, 200 mV, 1 MHz | at least -6 dB | 19.8 dB (20.2 dB) | 21.4 dB (21.9 dB) | 18.0 dB (18.4 dB) | met |
| iav_hold: IAV at 50 and 500 mV against 200 mV | at most 15 % | 3.13 % (3.43 %) | 3.98 % (3.82 %) | 3.13 % (3.02 %) | met |
| loop_phase_margin, worse of reception and CAL | at least 55 deg | 80.1 deg (81.8 deg) | 80.7 deg (81.9 deg) | 81.1 deg (83.1 deg) | met |
| loop_dc_gain | at least 36 dB | 42.1 dB (42.1 dB) | 42.3 dB (42.3 dB) | 41.4 dB (41.3 dB) | met |
| ready_time: EN to READY and VB settled | at most 80 us | 45.2 us (43.1 us) | 43.5 us (41.3 us) | 46.6 us (43.7 us) | met |
| offset: after calibration, nominal | at most 2 mV | 1.40 mV (1.04 mV) | 1.22 mV (0.86 mV) | 1.66 mV (1.19 mV) | met |
| offset_mismatch: after calibration, 20 samples at tt | at most 2 mV | worst 6.35 mV, 5 of 20 over | | | unmet, open |
| offset_untrimmed: sigma before trim, 20 samples | reported | 2.43 mV | | | reported |
| logic_bench, logic_reset | 0 | 0, 0 | | | met |
| model_gain, model_iav_hold | 1.5 dB, 15 % | | | | not built, open |
| flow_violations, flow_setup_slack, flow_hold_slack | 0, 0 ns, 0 ns | | | | not built, open |
| decode_h10 (stretch): h = 10 % | 0 | 13 | 0 | 13 | stretch, missed at tt and ff_hot |
| decode_4mbps (stretch): 4 Mb/s, h = 25 % | 0 | 2 | 1 | 2 | stretch, missed at every corner |

Rows of the project's own, from the same runs:

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| decode_preamble: errors over the later 2 of the 4 preamble bits at 915 MHz | 0 | 0 (0) | 0 (0) | 0 (0) |
| decode_eye: error-free sampling range | at least 0.5 bit | 0.93 (0.97) | 0.87 (0.91) | 0.92 (0.98) |
| decode_500mv: 500 mV, h = 20 % | 0 | 0 | | |
| decode_deep, decode_deep_500mv: h = 90 % at 200 and 500 mV | 0 | 0, 0 | | |
| decode_supply: VDD behind 20 ohm, 10 mV step, 3 mV ripple | 0 | 0 | | |
| core_iav (signoff/core.toml, extracted core alone) | 1.275 to 1.725 uA | 1.55 uA | 1.50 uA | 1.59 uA |

The decode bench's pulse, lobe and latency at the three corners were 94.9, 115.0 and 76.6 mV, 3.1, 3.9 and 2.5 mV, and 267, 282 and 285 ns on the extracted core. The comparator is slower on the extracted core than on the schematic (128 to 134 ns), since its nodes carry more wiring (design notes, Extracted wire loads against the estimates). The loop now settles on the carrier before the data (design notes, Acquisition at a lower carrier): VB moved by 0.015 to 0.030 mV/us over the 915 MHz preamble. At 500 mV and tt the lobe inside a run was 8.2 mV, a quarter of the 32 mV half window, with a pulse of 294.4 mV, an eye of 0.91 bit and every bit right. At h = 90 % and 500 mV the lobe was 18.9 mV and the eye 0.82 bit, and at h = 90 % and 200 mV 9.0 mV and 0.88 bit, both with every bit right. The 4 Mb/s stretch row, met in the runs before, now misses one or two bits at each corner with no error-free sampling range. At 4 Mb/s a bit lasts 250 ns, about the comparator's latency on the extracted core (221 to 250 ns in these runs), and single bits come out stretched or lost (design notes, 4 Mb/s after the settled start).

signoff/core.toml passed whole in that run: zero errors in KLayout's deck and in Magic, an LVS match, the core_iav row, and its planted layout fault caught by LVS. In signoff/yelenv.toml both planted faults were caught, and every unmet row is on the list of open items (SIGNOFF OPEN). At tt the decode bench also gives the smallest edge pulse of VO - VAV (94.9 mV against a half window of 32 mV), its largest lobe inside a run (3.1 mV) and a latency of 267 ns.

The plot is the decode run at tt of that CI run (extracted core), drawn by yelenv.plot_decode as `make decode-tt` draws its own run: the carrier envelope with the preamble and the data, VO - VAV averaged over a carrier period, and DOUT against the bits sent. The record starts 1 us before the switch to 915 MHz, and over that first microsecond the average over a 915 MHz period still carries the ripple of the 45.75 MHz carrier.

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

yelenv_core is drawn by one gdstk script, layout/yelenv_core.py, as a block of 91.8 by 136.5 um (12,532 um2). The comparator and its trim DAC sit at the bottom left, with the DAC's 32 units in a 4 by 8 array inside a ring of dummies; each unit is a stack of two devices, and the units of a bit share their middle node through a track of their own. A channel of metal-1 tracks above them joins the parts and carries the ports to the left edge. The detector, the error amplifier and the reference sit above the channel: M1 and M2 in common centroid (ABBA), the ten M3 units in one row with the reference diode in the middle, and the error amplifier's pair interdigitated as ABBAABBA units. CC lies over the channel and the detector, and the CM column with RM under it is on the right. signoff/core.toml holds the drawn core to zero errors in KLayout's deck and in Magic, an LVS match with spice/yelenv_core.spice, and one row on the extracted core alone. In signoff/yelenv.toml every bench simulates the extracted core (capacitance only), with its parallel fingers merged and its shorted dummies dropped: `make extracted` runs `signoff extract` and then yelenv.reduce_extracted, which writes build/extracted/yelenv_core.reduced.spice, and signoff matches that netlist to the schematic again before it simulates it (design notes, A merged netlist for the extracted core).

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

benches/decode_source.inc is generated by `python3 -m yelenv.prbs --preamble 4 --bits 32`. `make test` regenerates it and fails if the committed copy differs.

## Simulation cost

The benches with the carrier are the cost. Every bench runs ngspice on one thread, since signoff runs eight benches side by side and ngspice's default of two OpenMP threads a run put sixteen spinning threads on eight cores (design notes, Benches ran two OpenMP threads each). The decode bench steps its carrier-off calibration at up to 10 ns, then lets the loop settle on a carrier of 45.75 MHz, a twentieth of 915 MHz, for 36 us (60 us at 500 mV), and only then runs 4 preamble bits and the 32 data bits at 915 MHz (design notes, Acquisition at a lower carrier). It integrates trapezoidally with no step cap, and the truncation error holds the step near 155 ps at 915 MHz and 2.6 ns at 45.75 MHz (design notes, Accuracy of the carrier step). The envelope bench integrates trapezoidally at a 200 ps cap. yelenv.reduce_extracted cuts the extracted core from 299 transistors to 88 instances (design notes, A merged netlist for the extracted core), and the configuration selects the KLU solver. On the extracted top at tt a short decode deck (calibration and 6 us of carrier at 915 MHz, no step cap) took 68,862 time points and 212,418 Newton iterations in 121 s of one thread with other simulations on the machine, 1.8 ms a time point and 0.57 ms an iteration.

The clean-clone CI run quoted above (`bash .ci/run` with an empty HOME, from install to the list of open items) took 1903 s (32 minutes) on 8 cores, still over the 30 minutes aimed at, against 3220 s before these benches changed. The last one, of commit 5d040c4, which changed only documents after 9acdc5a, gave the same figures to every digit and took 1867 s (31 minutes). Its sixteen carrier runs make most of it: the decode bench at three corners, the two stretch rows at three corners each, the four review cases at tt and the envelope bench at three corners. The decode runs at 200 mV and 2 Mb/s took 639 to 822 s (405 s at h = 90 %), the 4 Mb/s runs 328 to 424 s, the envelope runs 567 to 636 s and the decode run at 500 mV 939 s. signoff starts the runs of the stretch rows and review cases only after every run at the corners themselves has started, the 23 of the offset bench among them, which was 12 minutes in, and the run at 500 mV ended the sign-off 29 minutes in. Design notes, CI time with sixteen carrier runs, gives what was measured.
