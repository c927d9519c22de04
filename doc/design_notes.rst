Design notes
============

Each note is a failure met while building the first cut, with its cause and fix.
Figures are from schematic runs at the corner named.

Error amplifier tail headroom
-----------------------------

The first error amplifier had its PMOS input pair at W = 100 um, L = 2 um. At tt
the loop settled, but the tail node sat at 1.760 V, so the tail PMOS had only
40 mV across it. A long PMOS has a higher threshold than the L = 0.5 um
reference diode, which cancelled most of the drop in current density.

We moved the pair to L = 0.5 um, the reference diode's length, at W = 200 um,
and lowered the tail to 0.4 IREF (40 nA). The pair then runs at 0.05 nA per
square against the diode's 5, and the tail keeps 149 mV at ss, 1.62 V, -20 C,
151 mV at tt and 155 mV at ff, 1.98 V, 70 C. The loop's DC gain stayed between
41.3 and 42.1 dB.

Loop probe on the wrong side
----------------------------

The first loop bench joined both the amplifier's output and the bias network to
the same side of the Tian probe, so nothing was broken and the figures were
meaningless. The core's VB port (the amplifier's output) now sits on the
probe's driving side and yelenv_bias on the other. We checked the probe's formula
on an ideal amplifier with a 1 kohm output resistance into 10 kohm, which must
give 100 x 10/11 = 90.9. It gave 90.92.

Bench mirror of unequal widths
------------------------------

The loop bench first fed both of its copies from one NMOS diode of W = 2 um
through mirrors of W = 1 um at L = 4 um, for 100 nA each. The narrow devices
gave about 85 nA, and IAV read 1.28 uA instead of 1.5 uA. Every bench now
mirrors IREF through a pair of identical devices.

Envelope bench settling at 500 mV
---------------------------------

With 15 us between the 200 mV and 500 mV levels, VB was still moving by
0.61 mV across the 500 mV window at tt, and the post script refused the record
(its limit is 0.5 mV). The step from 200 to 500 mV must pull VB down by about
130 mV at the reception slew rate of 40 mV/us and then settle on a 2.5 us loop
time constant. The 500 mV level now gets 24 us before its window.

Carrier time step
-----------------

We compared the rectified current and the swing at VO on a 5 us window at
200 mV and h = 10 % (core and bias only, tt).

===============================  ============  ===========  ==========
Step control                     IAV (uA)      VO pp (mV)   VB (V)
===============================  ============  ===========  ==========
70 ps cap, trapezoidal           1.5176        68.64        0.48539
200 ps cap, trapezoidal          1.5190        68.71        0.48544
100 ps cap, Gear                 1.5173        68.52        0.48544
190 ps cap, Gear                 1.5177        70.02        0.48569
no cap, trtol = 1                1.5170        71.48        0.48573
no cap (truncation error only)   1.5434        69.29        0.48433
===============================  ============  ===========  ==========

Truncation error control alone takes about four points a carrier period and
overstates IAV by 1.7 %. The envelope bench, whose gain row reads the swing,
caps the step at 97 ps and costs about 0.38 ms a step at tt. The decode bench
reads only edges and levels, so it caps the step at 190 ps, where IAV is exact
and the swing 2 % high. The whole top costs about 1.1 ms a step, and a decode
run at the smaller cap took 19 minutes on a loaded machine.

Runs stopped at a clock edge
----------------------------

With the 100 ps cap and trapezoidal integration, every top-level run whose EN
rose at 1 us stopped exactly at 4 us, at a falling clock edge, with "timestep
too small" on a source's branch. Gear integration got that run through, and
the configuration now sets method=gear for every simulation. Gear changes IAV
by 0.02 % and the swing by 0.2 % against the 70 ps trapezoidal run (table
above).

The decode bench then stopped at 44.5 us, with Gear and with a 97 ps cap alike.
There the clock's rising edge fell on the same instant as a bit boundary of the
envelope source, which put two breakpoints at one time. A 6 us deck with the
carrier starting at 4.2 us, whose edges do not coincide, ran through with every
variant we tried. The host clock in every bench now has its edges 0.3 us after
each microsecond, clear of the bit boundaries at 2 and 4 Mb/s.

Hysteresis centre moves between CAL and reception
-------------------------------------------------

The plan expects only the switched unit of cross-coupled width to move the
window's centre when CAL falls. At tt the nominal offset after trim is 0.91 mV,
but 6 of the 20 mismatch samples of the offset bench exceed 2 mV (worst
3.95 mV). Samples whose raw offset is small come out worse after the search
(sample 1: 0.15 mV raw, 3.07 mV after trim), so the centre moves by up to about
3 mV between the two modes. The comparator block bench puts the sigma of that
shift at 1.4 mV over 10 seeds, mostly from the switched units, with the diode
and cross-coupled loads and the output mirrors also weighing differently in
the two modes.

Decode ran its transient twice
------------------------------

The first decode deck kept one measure as a netlist card (.meas) beside a
.control block that starts the .tran card with run. In batch mode ngspice then
ran the whole transient a second time after the control block, which doubled
the run's cost (the tt record was written after 19 minutes and the process was
still running at 28). Every measure now sits in the control block, and no deck
mixes netlist measures with run.

Three attempts on the offset after trim
---------------------------------------

Each attempt was judged on the offset bench at tt, nominal and 20 mismatch
samples, and the worst sample is the row's figure.

======================================================  ==========  ============  ===========
Attempt                                                 tt nominal  over 2 mV     worst
======================================================  ==========  ============  ===========
1. hysteresis units switched off during CAL             0.91 mV     6 of 20       3.95 mV
2. all loads built from W 0.5 units, hysteresis units   1.09 mV     3 of 20       3.43 mV
   kept on and turned into diodes during CAL
3. as 2, with a two-unit output stage (kept)            0.97 mV     2 of 20       4.12 mV
======================================================  ==========  ============  ===========

Two things were behind the first miss. The kit's narrow-width bins give a
W = 0.5 pfet about twice the current per micron of a W = 2 one, so loads of
mixed widths never had their drawn ratios (about 0.875 during CAL and 1.75 in
reception instead of 0.8 and 1.5). And a unit that is switched off takes its
whole mismatch into the centre shift. With every load made of one unit, and
the hysteresis units reconnected as diodes during CAL, a 2 mV threshold step on
one unit moves the centre by 0.014 mV instead of 0.20 mV (block bench, tt).

A first try at moving the hysteresis units' gates used single devices of
W = 0.8 and 2.2. The narrow unit's extra current per micron cut the first
stage's gain during CAL from about 16 to 4.6, and 14 of 20 samples missed
(worst 7.0 mV), which is why every load is now one unit size.

What is left is the output stage's mismatch divided by the first stage's gain
during CAL (about 9). A larger output mirror slowed the ON node and made both
the resolve time and the worst sample worse (3.62 mV, 4 of 20). Attempt 3 was
kept for its speed (delay 171 ns, quarter-LSB resolve 249 ns at tt, against
187 and 356 ns for attempt 2). The row stays open with its best figure.

The worst sample of attempt 3 (sample 2) starts at -1.72 mV and ends at
4.12 mV, more than a centre shift of the size above can explain, so one of its
search decisions is likely wrong. The block bench shows a gap of 2.3 mV between
the two trip points with CAL high, which is either memory left in the bypassed
stage or only the sweep rate times the delay. That is where the next attempt
should look.

Planted circuit faults that nothing caught
------------------------------------------

The circuit fault must move a figure of a carrier-off bench beyond its limit.
Three slips were tried before one was kept.

- Compensation capacitor typed 10 times too small on a side (10 fF). The loop
  bench still read 132 degrees, because above 300 kHz the loop gain flattens
  near -11 dB with little phase lag, and the crossing moved into that region.
- MSB steering switches of the trim DAC swapped. The code's map to current
  folds over, and a search from 16 still ends one unit from balance, so the
  offset after trim did not move.
- Comparator inputs swapped in the core. The search depends only on how the
  DAC moves the output with the input shorted, so calibration still worked
  and only the sign of the raw offset changed. The decode bench would catch
  it, but it is a carrier run.

The kept fault leaves the error amplifier's mirror load at the minimum length,
which takes the loop's DC gain to 24.2 to 28.1 dB against the limit of 36 dB
at the three corners.
