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
     - The decode bench sends an alternating preamble of 48 bits before the
       data, and only the 32 PRBS bits are scored.
     - decode bench at every corner.
   * - R3
     - Detector noise of 2 to 3 mV rms at the comparator input turns the last
       search decisions into coin flips, which no transient shows.
     - high for silicon
     - A transmission gate shorts VO to VAV while CAL is high (yelenv_envdet),
       so the detector's noise is common mode during the search, and RM is
       250 kohm.
     - noise bench, not built yet (pending: noise), and the offset bench's
       20 mismatch samples.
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
     - The levels rise (50, 200, 500 mV) with 12, 12 and 24 us of settling,
       and the post script refuses a record whose VB drifts by more than
       0.5 mV in a window.
     - envelope bench, and the pytest case that refuses a drifting record.
   * - R7
     - The first time budget for CI did not close.
     - medium
     - One carrier run was timed, and each carrier bench's length and step
       were set from it.
     - the CI run's own wall time, recorded in the README.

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
     - open. The design has not been run at h = 90 % yet.
     - pending: deep_modulation
   * - 2
     - With CM returned to VSS, a 10 mV supply step moves M3's current and
       kicks VO - VAV by about 59 mV.
     - CM is returned to VDD in yelenv_envdet, so M3's gate follows its source.
       No bench applies a supply step yet.
     - pending: supply_step
   * - 3
     - The only configuration is of kind models and judges the schematic, so
       a layout that breaks a row or LVS would still pass.
     - not built yet. A configuration of kind analog for yelenv_core comes
       with its layout.
     - pending: layout
   * - 4
     - The search keeps the largest code whose answer is 0, so the residual
       lies anywhere in one LSB on one side, up to 1.5 mV.
     - yelenv_trimdac adds half an LSB while CAL is high, which centres the
       residual. The cosimulation test checks both ends of a code step.
     - offset bench (offset, offset_mismatch), tests/test_cosim.py.
