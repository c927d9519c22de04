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

Every figure below is from `signoff run` in the clean-clone CI run of commit 792fb60 (2026-12-23), with yelenv_core simulated as extracted from its layout (capacitance only) and yelenv_bias and the kit cells from their netlists, at the corners of the specification: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, high passives) and ff_hot (ff, 1.98 V, 70 C, low passives). That run's spec/values.csv labels these figures "schematic", because yelenv_bias and the kit cells are not drawn. The envelope rows were not measured in that run: the envelope bench refused its record because VB still drifted in the 500 mV window, and the bench was then lengthened (design notes, Envelope bench and the slower loop) without a second CI run.

| Row | Limit | tt | ss_cold | ff_hot | State |
|---|---|---|---|---|---|
| decode_tt, decode: bit errors, 32-bit PRBS7, 2 Mb/s, h = 20 %, 200 mV | 0 | 0 | 0 | 0 | met |
| supply_current (carrier on, IREF included) | at most 7 uA | 3.65 uA | | | met at tt, where the row applies |
| gain, iav_hold (envelope bench) | at least -6 dB, at most 15 % | | | | not measured on the extracted core (see above); on the schematic 20.0 dB and 2.9 % at tt, 21.6 dB and 3.6 % at ss_cold, 18.2 dB and 2.8 % at ff_hot |
| loop_phase_margin, worse of reception and CAL | at least 55 deg | 80.1 deg | 80.7 deg | 81.1 deg | met |
| loop_dc_gain | at least 36 dB | 42.1 dB | 42.3 dB | 41.4 dB | met |
| ready_time: EN to READY and VB settled | at most 80 us | 45.3 us | 43.5 us | 46.6 us | met |
| offset: after calibration, nominal | at most 2 mV | 1.40 mV | 1.20 mV | 1.74 mV | met |
| offset_mismatch: after calibration, 20 samples at tt | at most 2 mV | worst 3.75 mV, 4 of 20 over | | | unmet, open |
| offset_untrimmed: sigma before trim, 20 samples | reported | 3.17 mV | | | reported |
| logic_bench, logic_reset | 0 | 0, 0 | | | met |
| model_gain, model_iav_hold | 1.5 dB, 15 % | | | | not built, open |
| flow_violations, flow_setup_slack, flow_hold_slack | 0, 0 ns, 0 ns | | | | not built, open |
| decode_h10 (stretch): h = 10 % | 0 | 9 | 0 | 13 | stretch, missed at tt and ff_hot |
| decode_4mbps (stretch): 4 Mb/s, h = 25 % | 0 | 0 | 0 | 0 | stretch, met |

Rows of the project's own, from the same run:

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| decode_preamble: errors over the later half of the preamble | 0 | 0 | 0 | 0 |
| decode_eye: error-free sampling range | at least 0.5 bit | 0.94 | 0.82 | 0.93 |
| decode_500mv: 500 mV, h = 20 % | 0 | 0 | | |
| decode_deep, decode_deep_500mv: h = 90 % at 200 and 500 mV | 0 | 0, 0 | | |
| decode_supply: VDD behind 20 ohm, 10 mV step, 3 mV ripple | 0 | 0 | | |
| core_iav (signoff/core.toml, extracted core alone) | 1.275 to 1.725 uA | 1.55 uA | 1.50 uA | 1.59 uA |

signoff/core.toml passed whole in that run: zero errors in KLayout's deck and in Magic, an LVS match, the core_iav row, and its planted layout fault caught by LVS. In signoff/yelenv.toml both planted faults were caught. At tt the decode bench also gives the smallest edge pulse of VO - VAV (104.7 mV against a half window of 32 mV), its largest lobe inside a run (4.2 mV) and a latency of 256 ns.

The plot is that decode run at tt: the carrier envelope with the preamble and the data, VO - VAV averaged over a carrier period, and DOUT against the bits sent. `make decode-tt` draws it again.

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

benches/decode_source.inc is generated by `python3 -m yelenv.prbs --preamble 32 --bits 32`. `make test` regenerates it and fails if the committed copy differs.

## Simulation cost

The benches with the carrier are the cost. The decode bench has no step cap: with the carrier off the step grows to the clock's edges, and with it on it stays near 100 ps. On the extracted core (315 devices, every finger and dummy its own) a decode run at 200 mV took 34 to 36 minutes with eight runs side by side on 8 cores, and one at 500 mV took over 40 minutes. The clean-clone CI run quoted above (`bash .ci/run` with an empty HOME, from install to the list of open items) took 4237 s (71 minutes) on 8 cores, over the 30 minutes aimed at: thirteen decode runs, six of them for the stretch rows and four for the review's cases, make most of it.
