Design review
=============

The plan was reviewed before design work, by reading only the requirements and
the plan and working concrete cases through it. Each fault below came with a
failing case. The fix is in the first cut, and the last column names the run
that covers it, or the open item (signoff/pending) of the part that will.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With RM = 1 Mohm the loop's reversed lobe after an edge (about 0.12 of
       the edge pulse) reaches 34 mV, so DOUT flips back inside the runs of
       six and seven in the first 32 bits of PRBS7.
     - high
     - RM = 250 kohm for an edge pulse of 120 to 250 mV at h = 20 %, loop
       unity gain well below f_hp (55 to 70 kHz in reception), half window
       between lobe plus offset plus noise and a third of the pulse.
     - decode bench at every corner, which scores the runs of six and seven
       and prints pulse_mv and lobe_mv.
   * - R2
     - When the carrier starts, the loop's recovery leaves DOUT low while the
       carrier is high, and PRBS7 from all ones opens with seven ones.
     - high
     - The decode bench sends an alternating preamble before the data. The
       loop settles on it for 36 us (60 us at 500 mV) at a twentieth of the
       carrier, and its last 4 bits go out at 915 MHz, with their later half scored with the
       32 PRBS bits (design notes, Acquisition at a lower carrier).
     - decode bench at every corner (decode_tt, decode_preamble,
       decode_eye, with VB's slope over the 915 MHz preamble printed as
       vb_slope_mv_us), and decode_500mv at tt.
   * - R3
     - Detector noise of 2 to 3 mV rms at the comparator input turns the last
       search decisions into coin flips, which no transient shows.
     - high for silicon
     - A transmission gate shorts VO to VAV while CAL is high (yelenv_envdet),
       so the detector's noise is common mode during the search, and RM is
       250 kohm.
     - noise bench at every corner (noise_reception, noise_calibration and
       noise_comparator, reported as estimates from .noise: 0.80 to 0.82 mV
       rms in reception and 0.04 to 0.07 mV with CAL high on the extracted
       core), the BER map of the model with that noise added, and the offset
       bench's 20 mismatch samples.
   * - R4
     - The weak-inversion amplifier slews VB from 0 V at about 15 mV/us at
       ss_cold, so the search could start before the loop settles.
     - high
     - The error amplifier's tail is boosted to four times while CAL is high
       (160 mV/us into 1 pF), SETTLE_CYCLES is 24, and the loop keeps its
       phase margin in both modes.
     - startup bench (ready_time) and loop bench (pm_deg is the worse of
       reception and CAL) at every corner.
   * - R5
     - Bypassing the whole positive feedback leaves a first stage of gain 1.5,
       and the window's centre moves by several mV when hysteresis returns.
     - high
     - The first cut switched off one small matched unit of cross-coupled
       width on each side, as the plan says, and missed (see the design
       notes). The kept design leaves the two hysteresis units on and moves
       only their gates: cross-coupled in reception, diodes while CAL is high.
       Every load then carries the same current at balance in both modes, and
       the ratio of cross-coupled to diode loads is 1.75 in reception and
       0.83 during CAL.
     - offset bench with 20 mismatch samples (offset_mismatch, still unmet,
       pending with its best figure), and the comparator block bench, which
       prints the centre in both modes.
   * - R6
     - Three carrier levels cannot settle in the envelope bench's first time
       budget, and a VB still 5 mV off reads IAV 15 % off.
     - medium
     - The levels rise (50, 200, 500 mV); each now starts with 6 us of CAL
       high, so the error amplifier's boost brings VB to the level, and then
       has 10 us in reception before its window. The post script refuses a
       record whose VB drifts by more than 0.5 mV across a window, taken
       from VB's mean over each modulation period (design notes, Envelope
       drift check read the ripple).
     - envelope bench (gain, iav_hold) at every corner on the extracted
       core, and the pytest cases that refuse a drifting record and accept
       ripple at the modulation rate.
   * - R7
     - The first time budget for CI did not close.
     - medium
     - One carrier run was timed, and each carrier bench's length and step
       were set from it, and every run now takes one thread. The budget
       still does not close: the clean-clone CI run of commit c87cd2b took
       3220 s against the 30 minutes aimed at (design notes, CI time with
       sixteen carrier runs, and Benches ran two OpenMP threads each).
     - the CI run's own wall time, recorded in the README. The clean-clone
       CI run of commit 26a834f, with the model bench, the flow and the noise
       bench added, took 902 s on a less loaded machine; the same benches
       took twice to three times as long a run in the CI run of 9acdc5a.

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Case
     - Failing case
     - State
     - Covered by
   * - 1
     - At h = 90 % a step from seven zeros to seven ones makes the pair's
       current jump about 4.4 times, and the loop's correction reverses
       VO - VAV by about 58 mV, beyond the half window.
     - met on the extracted core at tt, 200 and 500 mV (no bit error).
     - decode_deep and decode_deep_500mv (case a below).
   * - 2
     - With CM returned to VSS, a 10 mV supply step moves M3's current and
       kicks VO - VAV by about 59 mV.
     - CM is returned to VDD in yelenv_envdet, so M3's gate follows its source.
       With VDD behind 20 ohm, a 10 mV step and 3 mV of ripple the decode
       bench at tt has no bit error on the extracted core.
     - decode_supply (case c below).
   * - 3
     - The only configuration is of kind models and judges the schematic, so
       a layout that breaks a row or LVS would still pass.
     - signoff/core.toml, of kind analog, holds the drawn core to DRC, LVS
       and core_iav, and signoff/yelenv.toml simulates every row on the
       extracted core, matched to the schematic first.
     - signoff/core.toml and its planted layout fault (pair_finger_swapped),
       caught by LVS.
   * - 4
     - The search keeps the largest code whose answer is 0, so the residual
       lies anywhere in one LSB on one side, up to 1.5 mV.
     - yelenv_trimdac adds half an LSB while CAL is high, which centres the
       residual. The cosimulation test checks both ends of a code step.
     - offset bench (offset, offset_mismatch), tests/test_cosim.py.

Review of the first cut
-----------------------

The landed first cut was reviewed by reading every cell and bench and by short
decks. Each case below was then run once as the shortest simulation that shows
it, and the fix and the covering row or run are given. Rows named here are the
project's own, in the sign-off configuration, and judge the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - C1
     - At ff, 1.98 V, 70 C and 200 mV the smallest edge pulse was 50 to
       57 mV against a 35 mV half window, and the decode bench scored only the
       data, not the preamble.
     - RM 400 kohm, CM three MIM units, CC 4 pF (design notes, Decode margin
       too thin for layout). The post script scores the later half of the
       preamble and prints the eye.
     - decode at every corner: decode_preamble (max 0) and decode_eye
       (at least 0.5 bit), with pulse_mv and lobe_mv printed.
   * - C2
     - At ss, 1.62 V, -20 C and 500 mV the lobe inside a run was 24.7 mV
       against a 28.5 mV trip.
     - As C1: the loop's unity gain in reception fell from 64 to 25 kHz, and
       the lobe there is 14.9 mV against a 29.2 mV half window.
     - decode_500mv at tt, which starts from the settled loop (lobe 8.2 mV in
       the CI run of 9acdc5a, design notes, Acquisition at a lower carrier),
       and the runs from a settled start outside CI at every corner (lobes of
       8.5 to 11.1 mV, design notes, Slow acquisition at 500 mV).
   * - a
     - Deep modulation, h = 90 %, at 200 and 500 mV: a step from a run of
       zeros to a run of ones moves the pair's current several times over.
     - none needed where the rows are met.
     - decode_deep and decode_deep_500mv at tt.
   * - b
     - Decode at 500 mV and h = 20 %, the top of the carrier range.
     - as C2.
     - decode_500mv at tt.
   * - c
     - A supply step and ripple during reception.
     - none needed where the row is met (CM already returns to VDD).
     - decode_supply at tt: VDD behind 20 ohm, a 10 mV step in 50 ns and
       3 mV of ripple at 1.37 MHz during the data.
   * - d
     - The crossings of the supply, temperature and passives ranges had not
       been run.
     - none needed: every row of the shortest benches was met.
     - design notes, Crossings.
   * - e
     - The carrier started 1.7 us after CAL fell, before VB was within 1 mV.
     - The carrier starts at 50 us. READY now rises near 45.3 us, and the
       startup bench puts VB within 1 mV of its final value 49.4 to 52.2 us
       after EN (its ready_us), so VB is not within 1 mV by READY, and comes
       within it up to about 3 us after the decode bench's carrier starts,
       early in the acquisition that follows. The loop then settles on
       the carrier for 36 to 60 us before the 915 MHz part of the run.
     - decode and startup at every corner.
   * - f
     - The calibration short was 87 kohm at fs, -20 C, 1.62 V.
     - W = 6 for both devices, at most 7.5 kohm over the corners (design
       notes, Calibration short at the corners).
     - the DC sweep recorded in the design notes, and the offset bench.
   * - g
     - DOUT showed the search's decisions during CAL, and a part woken with EN
       high could stay in calibration.
     - DOUT is gated by READY in yelenv_top. DONE drives cal low every clock,
       and the port table says that EN must be low until the supply is up.
     - logic bench (the Icarus reset test forces the stuck state).
   * - h
     - The comparator bench's common mode missed VAV by about 0.12 V.
     - It takes its common mode from a reference diode on 100 nA.
     - comparator bench (`signoff sim`).
   * - i
     - The README claimed decoding from 50 mV; at 100 mV the pulse is under
       the window.
     - The README states 150 to 500 mV, from short runs at every corner.
     - design notes, Decoding range.
   * - C4
     - The trim step differs between CAL (1.36 mV a code at tt) and reception
       (1.46 mV), so a raw offset is corrected with an error of 7 to 30 % of
       itself, and the nominal offset after trim is mostly the half-LSB
       quantisation.
     - One tail unit is switched off while CAL is high, which matches the
       two steps (design notes, A fourth attempt on the offset after trim).
     - offset_mismatch, met.

Attack aid in the error amplifier
---------------------------------

A proposed attack aid (design notes, Slow acquisition at 500 mV) was reviewed
from the specification, the plan and the amplifier's netlist alone, with short
decks on a surrogate core around the amplifier. The review ran the threshold
of nUT ln 3. The aid was withdrawn, so no row covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - At 500 mV and h = 50 to 90 % a run of ones pulls VAV past the
       threshold (up to 97 mV below VREF at ss_cold, h = 90 %). The aid
       pulls VB down inside the run, the comparator sees a false falling
       edge, and bits are lost at ss_cold and ff_hot where the landed
       amplifier decodes them.
     - blocking
     - Aid withdrawn.
     - decode_deep_500mv at tt on the landed amplifier.
   * - A2
     - A carrier stepping from 200 to 500 mV during reception: the aid's
       attack reaches the comparator as a +113 mV pulse and DOUT stays low
       for 19 us with the carrier high.
     - major
     - Aid withdrawn.
     - none, no row steps the carrier during the data.
   * - A3
     - While the aid acts it sinks up to 690 nA onto VB, eleven to sixteen
       times the amplifier's own output, so the loop is no longer closed by
       the specification's five-transistor amplifier.
     - major
     - Aid withdrawn.
     - none needed.
   * - A4
     - No bench of the sign-off turns the aid on, so A1 and A2 would pass CI.
     - major
     - Aid withdrawn.
     - none needed.
   * - A5
     - Single wide devices for the 3:1 and 14:1 mirrors: the kit's
       narrow-width effect moved the ratios to 2.5 to 3.5 and 14 to 22 over
       the corners, so the threshold did not follow temperature as meant.
     - minor
     - Aid withdrawn.
     - none needed.

Review of the drawn core
------------------------

The drawn core was reviewed from its cells, its layout and a clean-clone CI
run, with decode runs on the extracted core at levels and corners that no row
held then.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Decode bench at ff_hot, 150 mV, h = 20 %, extracted core: 13 of 32
       bits wrong with every edge pulse at 47.6 mV against a 34.9 mV half
       window, because the extracted comparator is slower than the
       schematic's (NL and NR carried 48 fF of wiring each). The README gave
       150 to 500 mV from schematic runs.
     - high
     - The steering switches stand beside the load units, and NL and NR
       carry 22 fF each. The comparator runs at 2.5 times the bias, and its
       block bench prints the delay at 10 mV of overdrive. Its pair at W = 4,
       L = 1 and its load units at L = 3.5 then made it faster and its window
       narrower (design notes, Comparator speed on the extracted core, and
       Window of the comparator). The README and the datasheet give 200 to
       500 mV at every corner, measured on the extracted core.
     - decode_150mv at ff_hot, met in the clean-clone CI run of 859e638: no
       data bit wrong, with a pulse of 48.5 mV against a 33.8 mV half window,
       but one preamble bit lost and no clean eye (open item
       decode:150mv_eye). decode_500mv and decode_deep_500mv are met at every
       corner, and the decode rows at 200 mV too.
   * - D2
     - Offset bench, 20 samples at tt, extracted core: sample 18 went from
       1.86 mV before trim to 6.35 mV after, and with no mismatch the two
       modes differed by about 1.4 mV.
     - high
     - The offset bench prints each run's CAL-mode threshold, the shift
       between the modes and the final code, and an offset budget on the
       comparator block bench names each device's share (design notes,
       Offset budget of the comparator). The fourth attempt acts on the
       output stage, the loads' gm/ID and the trim step in CAL (design notes,
       A fourth attempt on the offset after trim).
     - offset_mismatch, met on the extracted core at tt: worst sample
       1.39 mV, shift sigma 0.51 mV (clean-clone CI run of 859e638; 1.26 and
       0.32 mV before the faster comparator).
   * - D3
     - A 200 mV carrier on through calibration, extracted core at tt and
       ss_cold: DOUT was high for about 100 ns at READY, then low for 6 us
       with the carrier high. With the carrier off, CAL falling kicked
       VO - VAV to +44.8, +31.6 and +61.5 mV at tt, ss_cold and ff_hot, past
       the half window.
     - high
     - The logic drives the DAC to full scale with CAL high for one clock,
       lowers CAL with the code still there, then applies the code found and
       raises READY a clock later, so the comparator enters reception at '1'.
       VO is routed away from the CAL and CALB tracks (0.43 fF to them all
       against 8.4 fF).
     - handover_edges, handover_high and handover_bits at every corner: a
       200 mV carrier from before EN, no DOUT edge and no time low from READY
       to the first data edge, and eight bits that open with a '0'.
   * - D4
     - Decode bench at ff_hot, 200 mV, IREF 80 nA, extracted core: every bit
       right, but the smallest pulse was 1.79 times the half window, the
       latency 415 ns and the eye 0.72 bit.
     - medium
     - The port tables give IREF as 100 nA within +-20 %.
     - decode_iref_low and decode_iref_low_eye at ff_hot with IREF 80 nA.

Hand-over from calibration to reception
---------------------------------------

The hand-over above (D3) was reviewed from the specification and the plan
alone, with the failing case and the proposed sequence, by working the clock
edges and the kicks through at each corner. Findings H1, H2 and H4 are open.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - The push that holds '1' when CAL falls is (31 - c) LSB for a final code
       c, not a fixed 16 LSB. A sample whose code ends at 24 or more gets at
       most 7 LSB, and at 31 none, so the state at READY would be left to the
       kick and to noise.
     - high
     - Not built. A preset unit of its own, used only in the hand-over, would
       make the push independent of the code. With an LSB of about 1.03 mV
       the 20 samples' codes at tt lie from 11 to 20 on the extracted core
       (clean-clone CI run of 859e638), so the push is at least 11 LSB (about
       11 mV) there.
     - handover rows, without mismatch. No row runs the hand-over over the
       mismatch samples.
   * - H2
     - CAL's fall both restores the hysteresis and opens the calibration
       short, so the kick on VO arrives while the latch is forming, held only
       by the push.
     - medium
     - Not built: the bypass and the short share CAL, and the error
       amplifier's boost is cut on the same edge. Separate edges for the
       three would need more control lines into the core.
     - handover rows at every corner.
   * - H3
     - A target of under 0.5 fF from VO to every CAL and CALB net counts the
       short's own gate overlap, which the layout cannot remove.
     - low
     - The target is taken for wiring. The extracted total is 0.43 fF.
     - the extracted core in every bench.
   * - H4
     - The decode rows at 150 mV and with IREF 20 % low at ff_hot call for a
       smaller half window, which would leave less margin to hold '1' at the
       hand-over.
     - high
     - The window was kept at first. The faster comparator narrows it from
       72.6 to 65.5 mV at tt on the extracted core (design notes, Window of
       the comparator), and the hand-over rows stay met at every corner.
     - decode_150mv, decode_iref_low and the handover rows.
   * - H5
     - A reader's edge during the three hand-over clocks is lost.
     - low
     - The datasheet states that decoding starts with the first falling edge
       after READY.
     - none needed.
