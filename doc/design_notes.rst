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
caps the step at 97 ps and costs about 0.38 ms a step at tt.

The decode bench first capped the step at 190 ps over the whole run, and a
third of its 670,000 steps went to the 44 us of calibration with the carrier
off. It now has no cap at all. On the whole top the step during the carrier
stays near 100 ps without one (median 100 ps, 5 % of steps under 74 ps, over
the 41 us of carrier), and ``.options trtol=1`` gave the same 644,352 time
points as the default, so the truncation error tolerance is not what sets it
there. The uncapped run at tt gave the landed figures to the rounding: 0 bit
errors, 3.299 uA, a latency of 164 ns against 163 ns, a pulse of 68.0 mV
against 68.3 mV and a lobe of 6.33 mV against 6.4 mV, in 14 minutes with
eight other simulations on the machine.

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

With the clock's edges clear of the bit boundaries, trapezoidal integration
without a step cap ran through calibration and 6 us of carrier on the whole top
at tt, ss_cold and ff_hot (short decode decks on the extracted core), and the
decode bench now uses it (Accuracy of the carrier step). The carrier-off
benches keep Gear.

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

The kept fault draws the error amplifier's mirror load at L = 0.18 instead of
4, near the minimum length, which takes the loop's DC gain to 24.0 to 29.1 dB
against the limit of 36 dB at the three corners.

It first drew the load at L = 0.15. At that length the layout script joins the
load's gate net DA to VSS, so the faulty layout never matched its faulty
schematic. That went unseen while the sign-off simulated Magic's netlist
without a match; once the simulated netlist was the merged one, which signoff
matches to the schematic first, the fault's build stopped at LVS. At L = 0.18
the faulty layout matches, and L = 0.5 would leave 38.4 dB, which no row
catches. A minimum-length device in that row of the layout is left as drawn
wrong; no device of the core is drawn there at that length.

Decode margin too thin for layout
---------------------------------

The first cut decoded at every corner, but with little to spare. At ff, 1.98 V,
70 C and 200 mV the smallest edge pulse of VO - VAV was 56 mV against a half
window of 35 mV, and at ss, 1.62 V, -20 C and 500 mV the loop's reversed lobe
inside a run reached 24 mV against a half window of 29 mV. We aimed at a pulse
of at least twice the half window and a lobe of at most half of it, at every
corner, at 200 and 500 mV and h = 20 %.

The pulse is the envelope current step times RM, and the lobe is the loop
pulling VAV back during a run, RM CM dVAV/dt with dVAV/dt set by the loop's
unity gain. So the pulse scales with RM, and the lobe with RM, CM and the
loop's unity gain. We raised RM from 250 to 400 kohm, took CM from four MIM
units to three, and made CC 4 pF instead of 1 pF, which brings the loop's
unity gain in reception from 64 to 25 kHz. The start-up boost grew from three
to seven times the tail, so the loop still settles inside the calibration's
24 clocks.

The table gives the smallest edge pulse and the largest lobe in a run, in mV,
from a short deck of core and bias with the carrier at 91.5 MHz instead of
915 MHz (CAL low, mid-scale code, schematic with the estimated wire loads).
At tt it gave 70.6 mV and 6.6 mV for the first cut, where the decode bench
gave 68.3 mV and 6.4 mV. The half windows come from the comparator bench with
its common mode on the reference diode.

==========  ===========  ==================  ==================  ==================  ==================
Corner      Half window  Pulse 200 mV        Lobe 500 mV         Pulse 500 mV        Lobe 200 mV
                         (before, after)     (before, after)     (before, after)     (before, after)
==========  ===========  ==================  ==================  ==================  ==================
tt          32.0         70.6, 101.1         20.2, 10.3          204, 321            6.6, 3.7
ss_cold     29.2         85.3, 122.5         24.2, 14.9          239, 409            8.5, 4.6
ff_hot      34.9         56.9, 80.2          15.8, 7.9           167, 257            4.7, 2.7
==========  ===========  ==================  ==================  ==================  ==================

Every pulse is now more than twice its half window (2.3 at ff_hot). The lobe
at ss_cold and 500 mV is 0.51 of the half window, just over the aim. Most of
it is the loop still acquiring: at that corner VB falls by 140 mV when the
carrier starts, the slew in reception is 10 mV/us, and VB is still falling by
1.5 mV/us when the data begin. A CC of 4.5 pF made the lobe there larger
(16.5 mV), not smaller, for the same reason, so we kept 4 pF.

The slower loop costs acquisition time after the carrier starts. In the same
short runs every preamble bit was right from the first at every corner and
both amplitudes, except at ss_cold and 500 mV, where bits up to the 17th were
wrong. The decode bench therefore scores the later half of its 32-bit
preamble.

Calibration short at the corners
--------------------------------

The transmission gate that shorts VO to VAV during CAL had two W = 1 devices.
At VDD 1.62 V with VAV near the middle of the supply both are barely on, and
a DC sweep of the gate alone, with VAV from the reference diode, gave 87 kohm
at fs, -20 C, 1.62 V and 76 kohm at ss, 27 C, 1.62 V, a third of RM. Both
devices are now W = 6, which gives at most 7.5 kohm over the five process
corners at -20, 27 and 70 C and 1.62 and 1.98 V (ss, 70 C, 1.62 V is the
worst), under RM/50.

Decoding range
--------------

The bias loop holds IAV from 50 to 500 mV, but the comparator needs a pulse
larger than its half window, and the pulse falls with the carrier. The short
deck above, at h = 20 %, decoded every bit down to 125 mV at tt and ss_cold
and down to 150 mV at ff_hot, and failed at 100 mV at every corner (pulse
32 mV at tt against a 32 mV half window). The decoding range is therefore
150 to 500 mV over the corners.

Envelope bench and the slower loop
----------------------------------

With the loop's unity gain at 25 kHz the envelope bench no longer settled: at
ss, 1.98 V, -20 C VB drifted by 2.9 mV across the 200 mV window and 2.6 mV
across the 500 mV one, and the post script refused the record (its limit is
0.5 mV). In reception the loop slews VB by only 10 mV/us and settles on a
6 us time constant. Each level now starts with CAL high for 8 us, so the
error amplifier's start-up boost brings VB to the level's settled state, and
then runs in reception before its 4 us window. With 8 us of each on the
schematic the drift at tt, ss_cold and ff_hot was 0.18 to 0.25 mV. On the
extracted core a run of that length (60.5 us at the 97 ps step cap) passed the
bench's 20 minutes with eight runs on the machine. A shorter run with 6 us
of each did not settle on the extracted core (drift 0.52 to 0.84 mV at the
500 mV level), so each level now has 6 us with CAL high and 10 us in
reception, 60.5 us in all, and the bench has 90 minutes.

Logic that wakes with EN high
-----------------------------

Only EN low clears the calibration logic, so a part whose EN is already high
when the supply comes up starts from whatever state its flops take. If that
state is DONE with cal high and ready low, the part stays in calibration for
good, with the hysteresis bypassed and VO shorted to VAV. The DONE state now
drives cal low and ready high on every clock, so any power-up state ends with
the comparator in reception. The trim code of such a part is still not the
searched one, so EN must be low until the supply is up (README, Ports). The
Icarus reset test forces the logic into that state with EN high and fails the
logic bench if cal is still high two clocks later; it did with the old RTL.

Crossings
---------

Each block's shortest bench ran once at the four crossings of the supply,
temperature and passives ranges (configuration signoff/crossings/yelenv_crossings.toml,
`signoff sim ... --corner NAME`). These runs used the schematic with the
estimated wire loads, before the core was drawn, and the envelope runs at
the first two crossings used the old envelope bench, which did not settle
(the note above). Their envelope rows were run again on the extracted core.

=========================  ============  ===========  ===========  ===========  ===========  ===========
Crossing                   Loop DC gain  Loop PM      Unity gain   EN to READY  Half window  Comparator
                                                                                             delay
=========================  ============  ===========  ===========  ===========  ===========  ===========
ss, 1.98 V, -20 C          42.5 dB       81.7 deg     28.2 kHz     41.3 us      28.2 mV      169 ns
ff, 1.62 V, 70 C           40.9 dB       83.2 deg     22.1 kHz     43.3 us      35.5 mV      162 ns
ss, 1.62 V, -20 C, low RC  42.3 dB       81.7 deg     30.5 kHz     43.6 us      29.2 mV      200 ns
ff, 1.98 V, 70 C, high RC  41.3 dB       83.1 deg     20.4 kHz     41.3 us      34.9 mV      155 ns
=========================  ============  ===========  ===========  ===========  ===========  ===========

The envelope bench gave a gain of 19.8 dB and an IAV change of 3.6 % at
ss, 1.62 V, -20 C with low passives, and 19.9 dB and 2.9 % at ff, 1.98 V,
70 C with high passives. Every row that these benches hold is met at every
crossing, and no block stopped working.

Two terms of the offset after trim
----------------------------------

Two terms of the open offset row were found in review and are recorded here
for the next attempt. The trim step is 1.36 mV a code while CAL is high but
1.46 mV in reception at tt (1.18 mV at ss_cold, 1.85 mV at ff, 1.62 V, 70 C),
because the hysteresis units change the first stage's gain. A raw offset is
therefore corrected with an error of 7 to 30 % of itself. And the nominal
offset after trim, 0.80 to 1.11 mV at the three corners, is mostly the
half-LSB quantisation of the search.

Offset bench sweep after RM grew
--------------------------------

The offset bench sweeps VO - VAV with a triangle of test current out of VAV,
which reaches ipeak x RM. Its 280 nA was set for RM = 250 kohm (70 mV). With
RM at 400 kohm the sweep reached 112 mV and ran 1.6 times faster, and on the
extracted core, whose comparator is slower (latency 256 ns in the decode
bench at tt against 145 ns on the schematic), the trip points moved with the
sweep: the window read 80 to 90 mV against 64 mV in the comparator bench, and
positive raw offsets of 1.5 to 4 mV were left by the search, whose own
decisions are static. The test current is now 175 nA, which restores the
70 mV sweep.

Extracted wire loads against the estimates
------------------------------------------

The schematic carried estimated wire loads until the core was drawn. The
extracted core has more on the comparator's nodes: VO 88 fF against 30 fF
(12.5 fF of it to VAV), NL and NR 48 fF each against 10 fF (8 fF between
them) and NB 108 fF against 20 fF. The comparator is slower for it: the
decode bench's latency at tt went from 145 ns on the schematic to 256 ns on
the extracted core, the eye from 0.96 to 0.94 bit, and the smallest pulse at
200 mV stayed near 100 mV. With the short 91.5 MHz deck on the extracted core
at tt and 500 mV the lobe in a run grew from 10.3 mV (schematic) to 23.5 mV,
0.73 of the half window and over the aim of a half, with every bit still
right. We have not found what couples the larger lobe in. The extracted
netlist also holds 315 devices against about 175 in the schematic, because
every finger and dummy is a device of its own, and a decode run takes about
twice as long.

A merged netlist for the extracted core
---------------------------------------

Magic's flat netlist of the core held 299 transistors, 58 of them dummies with
every terminal on one rail, and every finger a device of its own: 1971 circuit
equations in the decode deck, since the kit's transistor model gives each
device internal body nodes. A run of the decode deck with 4 us of carrier took
331 s. yelenv.reduce_extracted writes the same netlist with the dummies
dropped and the parallel fingers merged into one instance of m fingers, which
is how LVS counts them, and keeps every capacitor and resistor. signoff matches
that netlist to the schematic again before it simulates it. The merged netlist
had 140 instances and 1176 equations, and the same short deck took 155 s next
to it. The decode bench at tt on it gave the figures of the CI run on Magic's
netlist: no bit error, an eye of 0.94 bit, a latency of 256 ns, a pulse of
104.6 mV against 104.7 mV, a lobe of 4.17 mV against 4.2 mV and 3.651 uA.

Sixty-two of the 140 instances were the trim DAC's unit current sources. Each
unit is a stack of two W = 1.65, L = 2 devices, and each stack had a middle
node of its own, so the units of a bit were not parallel devices. A single
L = 4 device a unit was tried first. It raised the offset after trim at every
corner (1.65, 1.51 and 1.96 mV at tt, ss_cold and ff_hot, against 1.40, 1.20
and 1.74 mV), because the stack's upper device holds the unit's current
against the swing of NL and NR, which differs between CAL and reception. The
stacks were kept, and the units of a bit now share their middle node, in the
schematic and in the layout (a track a bit in the array's channels): equal
stacks in parallel hold their middle nodes at one voltage anyway. The merged
netlist has 88 instances and 890 equations, the short deck takes 102 s, or
92 s with the KLU solver, which the configuration now selects. The offset
after trim on it is 1.40, 1.22 and 1.66 mV.

A merged device took the mismatch of one finger
-----------------------------------------------

The first merged netlist gave each merged device m = N alone. The offset
bench's 20 mismatch samples at tt then gave a raw offset sigma of 4.30 mV and
a hysteresis sigma of 7.12 mV, where the CI run of Magic's netlist had given a
raw offset sigma of 3.17 mV. The kit's transistor is a subcircuit whose
threshold mismatch is drawn once an instance and divided by sqrt(l w mult);
m multiplies the device but does not reach mult, so a merged device of N
fingers carried the mismatch of a single finger, sqrt(N) too much. The script
now writes mult = N beside m = N, which gives a merged device the mismatch of
the mean of N fingers drawn apart. The same 20 samples then gave a raw offset
sigma of 2.43 mV and a hysteresis sigma of 3.61 mV. They are other draws than
those of Magic's netlist, and 20 samples put a sigma within about 16 %.

Comparator and VO redrawn for their wire loads
----------------------------------------------

The first drawn comparator put about 48 fF of wiring on each of NL and NR,
against 10 fF estimated (Extracted wire loads against the estimates), and the
decode bench's latency at tt was 267 ns against 145 ns on the schematic. The
DAC's eleven steering switches stood at the two ends of the pair's row, so NL's
and NR's tracks ran that row's whole width side by side (6.6 fF between them),
the load units, a device each, filled two rows whose channels each carried both
nets, and the CAL, TRIM and output nets' trunks crossed them. The comparator
part is now drawn so that NL keeps to the left half of its core and NR to the
right half, each with a short track a channel and a trunk near the middle, and
no other trunk crosses the core:

- The load units of one gate net are fingers of one device on a bare poly bar,
  with one contact where its net leaves and one over each diode's drain. The
  NL-gated row holds the output pfets, NL's diodes and the cross-coupled units
  that drain into NR, then NR's hysteresis units; the row above, across a VDD
  rail, is its mirror image. So NR's drains meet one channel and NL's another.
- The input pair stands side by side, two fingers each about a shared drain,
  and no longer ABBA, whose outer strips took NL's track across NR's drain. The
  pair's offset is trimmed, and its centroids lie 7 um apart.
- The steering switches sit in the switch row beside the gate switches and one
  clamp, facing the pair and the other clamp across one channel that both rows
  share: NL's switches on the left, NR's on the right, bits 1 and 2 and bits 3
  and 4 as the two fingers of one diffusion about their shared drain. Each
  unit current leaves both of its switches by a trunk of its own down to the
  array, so only C0..C4 and CC cross to it.
- VO and VAV reach the pair's gates through a channel of their own under a VSS
  rail, from the right and from the left. The output stage (XMND, XMNM and the
  inverters' nfets) sits on top, so O1 and ON stay short and ON no longer runs
  down beside VO, and the control inverters and the CAL, TRIM and NB pins are
  on the left.

VO had 6.5 fF to CALB_DET and CALB_AMP and 1.5 fF to CAL. In the
detector its riser stood between CALB_DET's and CALB_AMP's in the column, and
VO:top between their top tracks; VO:top now takes the outermost level, beside
ENB_REF, and VO's riser stands outermost, past VDD and VSS. In the channel
above the comparator VO's track lies lowest after the supplies, where no riser
from the detector crosses it and only VO's and the supplies' come up to it from
the comparator, and it spans its risers only, so its port label is at its left
end rather than at the core's left edge. The redraw made the block 91.8 by
154.5 um (14,184 um2) instead of 91.8 by 136.5 um.

The fourth attempt on the offset (A fourth attempt on the offset after trim)
made every load, hysteresis, output and DAC unit L = 4, added two output pfets
a side, made the output mirror W = 2, L = 4 and switched one tail unit off
while CAL is high. The drawing keeps the arrangement above at the new sizes:

- The NL-gated device has 13 fingers at L = 4, so each load row is 66 um long
  instead of 31.5 um, and NL's and NR's drain tracks in the load rows are 23 um
  long. NL's trunk stands at the diode contact of the NL-gated bar that lies
  over NL's drain track in the row above, and NR's at the mirrored place, so
  neither track runs past its last drain. GL and GR leave the hysteresis bars
  at their inner ends, next to the loads.
- NL's and NR's tracks now reach 29 um either side of the core's axis. The
  trunks of VAV, NB, the code and CAL pass the core on its left, outside them,
  and take 5 um of extra width there.
- The DAC's 32 units are in 8 rows of 4 inside the ring of dummies. A row of 8
  units at L = 4 would have been 95 um long.
- The switched tail unit XMT9 is the tail's first finger, with its drain on an
  outer strip of its own (TS), and its switch XMTS stands between it and the
  inverter that makes CALB_C.
- XMP has five fingers of 5 um in the detector's pfet row instead of two (four
  while the NB line carried 200 nA).

The comparator part is 80.3 by 134.4 um instead of 58.0 by 105.6 um, and the
block is 114.1 by 183.3 um (20,903 um2).

Wiring capacitance in Magic's netlist of the core, in fF (the sum of every
capacitor on the node, or between the two):

================================================  =====  =======  =====
Node or pair                                      First  Redrawn  L = 4
================================================  =====  =======  =====
NL                                                47.3   15.5     22.2
NR                                                48.1   16.7     23.4
NL to NR                                          6.6    1.6      1.9
VO                                                88.0   75.4     79.4
VO to CAL, CALB_C, CALB_D, CALB_DET and CALB_AMP  8.4    0.43     0.43
VO to VAV                                         12.8   8.7      8.7
NB                                                143.8  149.9    200.2
O1                                                13.1   4.0      6.3
ON                                                21.5   5.0      10.1
================================================  =====  =======  =====

Of NL's 15.5 fF in the redrawn core, 5.4 fF is to VDD (much of it the NL-gated
device's own field poly over its well: that device extracted alone puts 4.7 fF
on NL), 3.1 fF to
VSS, 2.4 fF to GL and GR, which follow NR and NL through the gate switches in
reception, 1.2 fF to the unit currents, 0.9 fF to TAIL and 0.7 fF to VAV.
At L = 4 the NL-gated device alone puts 9.4 fF on NL, so about 12.8 fF of
NL's 22.2 fF is wiring, against 10.8 fF in the redrawn core. NL then has
9.6 fF to VDD, 5.0 fF to VSS, 2.2 fF to GL and GR, 1.9 fF to NR, 1.0 fF to
the unit currents and 0.8 fF each to TAIL and VAV. ON's track in the output
stage's gate channel runs 51 um, from ON's drains at the right end of the upper
load row to the mirror on the left. NB grew with the array, which has twice the
rows, and with its units' gates, which are twice as long.

The decode bench at tt, on the first drawn core and on the redrawn one, gave no
bit error in either, an eye of 0.932 and 0.93 bit, a latency of 267 and 215 ns,
a pulse of 94.9 and 96.4 mV and a lobe of 3.10 and 3.31 mV. At 500 mV the
latency went from 193 to 151 ns, and at h = 90 % and 500 mV from 180 to 138 ns.
The 4 Mb/s stretch case went from 2 bit errors to none (an eye of 0.45 bit),
and the h = 10 % stretch case, with no error-free sampling range in either,
from 13 bit errors to 19. On the core at L = 4 with a 200 nA NB line the decode bench at tt gave no
bit error, an eye of 0.92 bit, a latency of 224 ns, a pulse of 96.1 mV and a
lobe of 3.15 mV. The 500 mV, h = 90 % and stretch cases were not run again on
it.

Envelope drift check read the ripple
------------------------------------

On the extracted core at tt the envelope bench refused its record: VB moved by
0.675 mV across the 500 mV window, over the check's 0.5 mV. Nearly all of it
was VB's answer to each modulation period, 0.58 mV peak to peak in every
period (0.20 mV at 200 mV and 0.06 mV at 50 mV), which is the loop's steady
response, not a loop still settling. The means over the window's four periods
were 0.37672, 0.37676, 0.37679 and 0.37682 V. The check took the peak to peak
of the carrier-averaged VB, so it read that ripple as drift. It now takes the
mean of VB over each whole modulation period in the window, and scales the
spread of those means from the n - 1 periods that they span to the window's
n. The limit stays 0.5 mV. The same record then gave 0.13 mV in the 500 mV
window and 0.20 mV at most (the 50 mV window), a gain of 19.8 dB and an IAV
deviation of 2.8 %. A synthetic record with 0.8 mV of
ripple at the modulation rate over a known drift is among the post script's
tests.

CI time with sixteen carrier runs
---------------------------------

The aim was each carrier run within about 12 minutes of one idle core and the
whole CI within 30 minutes on 8 cores. The merged netlist and KLU bring a
decode deck to 1.45 ms a time point with one other run on the machine, which
puts a whole decode run near 13 minutes of an idle core. The sign-off holds
sixteen carrier runs: the decode bench at three corners, the two stretch rows
at three corners each (the 4 Mb/s one half as long), the four review cases at
tt, and the envelope bench at three corners, whose 60.5 us run at the 97 ps cap
costs about as much as a decode run. With eight of them side by side a run
takes about twice its idle time (full-length decode runs of 822 to 1736 s, the
longest at 500 mV, 4 Mb/s runs of 721 to 756 s and envelope runs of 1228 to
1343 s in the clean-clone CI of commit 64993c5), because each run then took
two OpenMP threads (Benches ran two OpenMP threads each), and the last of
them start only when the first wave ends. That CI run took 3561 s, against
4237 s before the merged netlist, and stays over the 30 minutes aimed at.
Three cuts were measured and not taken:

- A step cap during the carrier would remove the third of the time points that
  the truncation check rejects (a 90 ps cap took the short deck from 190,502
  to 135,870 iterations), but ngspice's cap holds over the whole run, and with
  the carrier off it would multiply the calibration's steps.
- Raising the truncation tolerance that ngspice lowers to 1 for XSPICE devices
  (xtrtol) to 2 or 3 cut the iterations by 19 and 29 %, and moved the swing of
  VO by 2 and 8 % in the same short deck.
- Device bypass cut the model time by a third, and moved VAV by 3.5 mV in the
  same deck, which the offset rows cannot afford.

Trapezoidal integration took 25 % fewer iterations, but it had stopped runs at
a clock edge before (Runs stopped at a clock edge), and was not tried on the
whole bench set.

After these changes the decode runs at the corners took about half to two
thirds of their earlier time, and
the clean-clone CI run of commit 9acdc5a took 1903 s, still over the 30 minutes
aimed at. In that run the decode runs at 200 mV and 2 Mb/s took 639 to 822 s
(405 s at h = 90 %), the 4 Mb/s runs 328 to 424 s, the envelope runs 567 to
636 s and the run at 500 mV 939 s. The variant runs began 12 minutes in, once
the last of the offset bench's 23 runs had started, and the run at 500 mV ended
the sign-off 29 minutes in. The configurations now run side by side. Three more
cuts were measured and not taken:

- Trapezoidal integration at a truncation tolerance of 2 or 3 took 23 and 33 %
  fewer time points than at 1, but read the largest pulse 8 % high and 6 % low
  (table in Accuracy of the carrier step).
- The same integration in the offset bench took 51 s against 64 s, and moved
  the raw offset at tt from 1.41 to 1.55 mV and the trimmed one from 1.37 to
  1.26 mV, which we did not want to trade without a reference.
- The envelope bench with its levels settled at a twentieth of the carrier and
  no step cap took 279 s against 451 s at tt, and read the gain 0.6 dB low.

The sixteen carrier runs sum to about 10,300 s of run time in that CI and the
offset, startup and loop runs to about 1,900 s, so even perfect packing on 8
cores needs about 25 minutes for signoff/yelenv.toml, and the variant runs
cannot start before every run at the corners has. Under 30 minutes in all
therefore needs fewer carrier runs or fewer time points a microsecond of
carrier at the same accuracy.

Benches ran two OpenMP threads each
-----------------------------------

The cache was not what slowed eight side-by-side runs. ngspice gives each run
two OpenMP threads for its device evaluation unless ``num_threads`` is set, and
only the comparator bench set it. Eight runs thus put sixteen threads on eight
cores, and each thread spun on its partner at every evaluation (a third of a
profile of one run sat in the OpenMP library's wait loop). A short decode deck
at tt (calibration and 4 us of carrier) took 104 s alone with two threads and
150 s with one. Eight copies side by side took 487 to 592 s each with two
threads and 165 to 206 s with one, so one thread a run gives about three times
the throughput on a full machine. Every bench now sets ``num_threads=1``.

The decode bench's carrier-off part was also capped at 1 ns: ngspice caps the
step at the print step when a deck gives no cap, and the deck's print step was
1 ns. With a print step of 10 ns the calibration took 8,054 time points
instead of 52,321 (16 s instead of 63 s on one thread) and ended on the same
code (16) with VB within 2 uV.

The clean-clone CI run of commit c87cd2b, with both changes, took 3220 s
against 3561 s before. Its runs at the corners themselves were a quarter to a
third shorter (decode 1114 to 1189 s against 1517 to 1615 s, envelope 860 to
938 s against 1228 to 1343 s). signoff starts the runs of the stretch rows and
review cases only when every run at the corners, the 23 of the offset bench
among them, has started, and the two runs at 500 mV (1803 and 1542 s) began
19 and 25 minutes in and ended the sign-off. Every row's figure matched the
run before to the digits that the README prints.

Slow acquisition at 500 mV
--------------------------

The lobe at 500 mV on the extracted core (23.3 mV at tt in the CI run of
commit c87cd2b, 0.73 of the half window) is mostly the loop still acquiring. When a 500 mV carrier starts, VB
must fall by about 145 mV, and in reception the error amplifier's 40 nA tail
slews CC at about 7 mV/us. On the extracted core at tt VB was still falling by
4 mV/us at the end of the 32 data bits, and VO - VAV carried an offset of
about 13 mV (RM CM dVAV/dt) through the data. A settled start there would need
about 30 us of preamble. The small-signal loop cannot be made faster without
raising the lobe of every run, and the tail's 150 mV of headroom at ss_cold
leaves no room for a degenerated or strong-inversion pair, which would raise
the slew rate at the same unity gain.

We tried an attack aid beside the five-transistor amplifier. A small PMOS pair
with its own 20 nA tail compared VAV with VREF, and when VAV lay more than
nUT ln 6 below VREF it mirrored the excess of its VAV branch fourteen times
onto VB as a pull-down. In short decks of core and bias (schematic, carrier
at 91.5 MHz, CAL low, mid-scale code) it brought VB within a few mV in 3 us at
500 mV and h = 20 %, and the lobe fell from 16.0 to 9.8 mV at tt (11.5 mV at
ss_cold, 7.9 mV at ff_hot). A threshold of nUT ln 3 had given two bit errors
at 500 mV and h = 90 %, where ln 6 matched the landed circuit. The drawn core
with the aid passed DRC and LVS, and the loop's figures did not move. Its
first layout failed DRC with two pairs of vias that touched or overlapped. The aid's
devices shifted the error amplifier's pair row, and a pair gate then dropped
onto the VAV gate track next to an M3 gate of the row above. A gate track of
its own for the pair (VAV:pair) fixed it. Any change of the amplifier row's
length meets the same hazard.

A review of the change (Design review, Attack aid in the error amplifier)
showed that a fixed threshold cannot tell a growing carrier from a long run of
ones at deep modulation, where VAV falls up to 97 mV below VREF at ss_cold, so
the aid can fire inside the data and give false falling edges. Its own attack
also reaches the comparator as a pulse of the opposite sign when the carrier
grows during reception (+113 mV in the review's run, DOUT low for 19 us with
the carrier high), and while it acts the loop is closed through the aid rather
than the five-transistor amplifier. We withdrew it. The decode bench at
500 mV keeps its 32-bit preamble, so its lobe still includes the acquisition
offset, and the aim of a lobe of at most half the half window is not met
there.

From a settled start the circuit meets that aim. We ran the decode deck of the
CI run of commit c87cd2b once outside CI at each corner, at 500 mV and
h = 20 %, with the carrier held at the '1' level for 30 us before the
preamble, on the extracted core. VB then moved by 1 to 10 mV over the
preamble, whose mean carrier lies below the '1' level, against about 100 mV
in the CI's run at tt.

==========  ===========  ==========  ==========  ========  ==========
Corner      Half window  Pulse (mV)  Lobe (mV)   Eye       Bit errors
==========  ===========  ==========  ==========  ========  ==========
tt          32.0         280.0       8.5         0.90      0
ss_cold     29.2         334.9       11.1        0.76      0
ff_hot      34.9         235.6       6.3         0.94      0
==========  ===========  ==========  ==========  ========  ==========

Each run took about 50 minutes of one core, against 30 minutes for the CI's
decode_500mv run, which would make the sign-off's longest runs longer still,
so the CI rows at 500 mV kept the bench as it was. The decode bench now reaches
the settled state at a lower carrier (Acquisition at a lower carrier).

Acquisition at a lower carrier
------------------------------

The loop's acquisition does not depend on the carrier frequency: the pair
rectifies the envelope, and RB with CB and the gate is a pole near 2.9 MHz, far
below the carrier. The decode bench therefore lets the loop settle on a carrier
of 45.75 MHz (a twentieth of 915 MHz) after calibration, with the
alternating preamble at the bit rate, and switches to 915 MHz, phase continuous,
for the last 4 preamble bits and the data. Only the 915 MHz part is scored.

We checked that VB does not see the switch. In a deck of core and bias
(schematic, alternating preamble at 500 mV, 40 us at 91.5 MHz and then 12 us at
915 MHz) VB ran on across the switch at tt, ss_cold and ff_hot. At ff_hot,
where it had settled, it moved by 0.08 mV over the 11 us after the switch. On
the extracted top at tt and 500 mV, with 45.75 MHz, VB fell from 521 to
387 mV in 40 us and kept its slope through the switch (0.27, 0.26 and 0.22 mV
a microsecond in the microseconds around it), so what was left was the
acquisition itself, on a time constant of about 9 us. The acquisition is
therefore 60 us long at 500 mV. At 200 mV and tt VB was within 0.1 mV of its
final value 35 us after the carrier started, so the acquisition is 36 us
there. The bench prints VB's slope over the 915 MHz
preamble (vb_slope_mv_us). At 45.75 MHz the bench takes 380 time points a
microsecond against 6,500 at 915 MHz, and 40 us of it took about 45 s of one
core.

With 40 us of acquisition and 8 preamble bits at 915 MHz, the decode bench at tt (extracted core, 200 mV)
decoded with no error, an eye of 0.93 bit, a pulse of 94.3 mV, a lobe of
3.1 mV and a VB slope of -0.0001 mV/us. At 500 mV it gave an eye of 0.91 bit,
a pulse of 297.6 mV and a lobe of 8.3 mV, under half the half window, against
23.3 mV with the 32-bit preamble at 915 MHz, and a VB slope of -0.22 mV/us.

The CI run of commit 9acdc5a, with 36 us of acquisition at 200 mV, 60 us at
500 mV and 4 preamble bits at 915 MHz, gave these figures on the extracted core.
VB's slope over the 915 MHz preamble was 0.015 to 0.030 mV/us at 200 mV and
0.021 mV/us at 500 mV.

==================  ===========  ==========  =========  =====  ==========
Run                 Half window  Pulse (mV)  Lobe (mV)  Eye    Bit errors
==================  ===========  ==========  =========  =====  ==========
tt, 200 mV          32.0         94.9        3.1        0.93   0
ss_cold, 200 mV     29.2         115.0       3.9        0.87   0
ff_hot, 200 mV      34.9         76.6        2.5        0.92   0
tt, 500 mV          32.0         294.4       8.2        0.91   0
==================  ===========  ==========  =========  =====  ==========

Every pulse is at least twice its half window and every lobe at most half of
it, at 200 mV at each corner and at 500 mV at tt. The pulses at 200 mV are 7 to
11 % smaller than in the CI run of commit c87cd2b (104.6, 129.8 and 82.5 mV),
where the loop was still moving when the data began and Gear integrated the
carrier. We have not separated the two.

4 Mb/s after the settled start
------------------------------

The stretch row at 4 Mb/s and h = 25 % was met at every corner until the decode
bench settled the loop before the data. In the CI run of commit 9acdc5a it
missed 2, 1 and 2 bits at tt, ss_cold and ff_hot, with no error-free sampling
range, while its pulses (71.2, 88.1 and 64.6 mV) stayed above twice the half
window. A bit lasts 250 ns there, and the latency that the post script found
was 221 to 250 ns, about the comparator's delay on the extracted core (267 to
285 ns at 2 Mb/s). The record at tt shows single bits coming out stretched or
lost. The lone '1' at data bit 13 held DOUT high from 13.9 to 15.5 bits, and
after the lone '1' at bit 25 DOUT missed the lone '0' at bit 26 (it rose at
25.9 bits and fell only at 29.3). So the comparator cannot follow single 250 ns
bits on the extracted core. We have not found why the runs before passed, with the loop
still moving and Gear integration. The row is a stretch row and gates nothing.

Accuracy of the carrier step
----------------------------

A short deck of core and bias at 915 MHz (tt, 200 mV, h = 20 %, 32 data bits)
was run with a 50 ps step cap as the reference, and with the step controls in
use. We compared the carrier-averaged VO - VAV over the data.

==============================================  ===========  =============  ===============
Step control                                    Time points  Largest error  Largest pulse
==============================================  ===========  =============  ===============
Gear, 50 ps cap (reference)                     684,259      0              91.69 mV
Gear, 97 ps cap (envelope bench before)         352,809      0.47 mV        91.52 mV
Gear, 200 ps cap                                172,182      1.15 mV        92.42 mV
Gear, no cap, trtol = 1 (decode bench before)   325,815      5.18 mV        87.49 mV
Gear, no cap, trtol = 2                         258,026      7.94 mV        84.76 mV
Gear, no cap, default trtol                     172,110      12.94 mV       81.86 mV
trapezoidal, 200 ps cap (envelope bench)        171,259      0.34 mV        91.74 mV
trapezoidal, 300 ps cap                         115,138      8.39 mV        84.45 mV
trapezoidal, no cap, trtol = 1 (decode bench)   239,605      2.08 mV        92.57 mV
trapezoidal, no cap, default trtol              106,642      14.24 mV       87.61 mV
==============================================  ===========  =============  ===============

With Gear and no cap, at the truncation tolerance of 1 that ngspice sets when
XSPICE devices are present, the decode bench read edge pulses about 5 % low.
Trapezoidal integration at the same tolerance reads them 1 % high with a
quarter fewer time points, and the decode bench now uses it. On the whole top
at tt the step during the carrier went from a median of 111 ps to 155 ps
(9,000 to 6,500 accepted time points a microsecond), and a short deck of
calibration and 6 us of carrier took 212,418 Newton iterations instead of
278,162. A cap still holds over the whole run and would give the carrier-off
calibration many times its time points (a 200 ps cap made that short deck
three times as long), so the decode bench has none.

Our first trapezoidal runs of that short deck still integrated with Gear:
ngspice keeps the first method on a single .option line, so "method=gear klu
method=trap" stays Gear. A later .option line of its own does override the
configuration's, which is how the decode and envelope decks set it.

The envelope bench reads the swing at 50 mV as well as at 200 mV, and there the
truncation error alone is not enough. A run at tt with trapezoidal integration,
trtol = 1, no cap and each level settled at a twentieth of the carrier read the
gain 0.6 dB low at 200 mV and 2.1 dB low at 50 mV. We put it down to the step
growing with a small carrier, and did not look into it further. The
envelope bench therefore caps the step at 200 ps with trapezoidal integration,
which holds the reference within 0.34 mV with half the time points of Gear at
97 ps. The whole envelope bench at tt, extracted core, gave these figures.

===========================  ==========  ============  =============  ===========
Step control                 gain (dB)   gain 50 mV    gain 500 mV    iav_dev_pct
===========================  ==========  ============  =============  ===========
Gear, 50 ps cap (reference)  19.83       10.89         21.79          2.59
Gear, 97 ps cap (before)     19.82       10.87         21.79          2.79
trapezoidal, 200 ps cap      19.84       10.88         21.85          3.13
===========================  ==========  ============  =============  ===========

The gains agree within 0.06 dB. The pair's current at 500 mV reads 0.6 %
high at the 200 ps cap, so iav_dev_pct is overstated by about half a point,
against a limit of 15 %. The reference run took 1439 s of one core, three
times the bench's run.

The model bench's transistor run
--------------------------------

The model bench runs the transistors once under the gain condition (h = 10 %,
200 mV, 1 MHz) and settles the loop on a carrier of a twentieth of 915 MHz, as
the decode bench does, before 5.7 us at 915 MHz. Our first deck had no step
cap and the default truncation tolerance. Without an XSPICE device in the deck
ngspice keeps its default trtol of 7, and the run stepped at its 10 ns print
step straight through the 915 MHz carrier, 776 points for 5 us. With
trtol = 1, as under XSPICE, the step held at the carrier, but the swing read
0.55 dB low at tt (19.23 dB against 19.77 dB with a 200 ps cap, the envelope
bench's setting). The same deck capped at 200 ps gives 19.77 dB, within
0.03 dB of the envelope bench's 19.8 dB, in 55 s of one core instead of 33 s.
The deck now has the cap over the whole run, as the envelope bench has.

A command bench gets the device models and our cells from $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, but not the kit's standard cells that plain decks get, so the
first block deck stopped at the kit buffer on DOUTA. yelenv.model includes
sky130_fd_sc_hd from $PDK_ROOT beside them.

Fitting the model to the block runs
-----------------------------------

The pair's rectified current in weak inversion is the modified Bessel
function I0 of the gate amplitude over n UT. It did not hold along the loop's
trajectory. With VB forced at its no-carrier value the current grew 17 times
from 0 to 500 mV, and 63 times with VB 200 mV lower (tt), because the carrier's
peaks take the gates into moderate inversion. The model now averages the EKV
drain current, ln(1 + exp((VG - VT) / 2nUT)) squared, over one carrier period
at twelve points. It reduces to the Bessel form in weak inversion and fits the
DC sweep and the carrier runs of the extracted core within 4 % at tt and 7 % at
ss_cold.

Our first carrier runs held each level for 150 ns and averaged its last 50 ns.
At the lowest VB the points scattered by up to 20 % about the fit, because the
gates' DC level moves with the carrier level and settles through RB and CB on
about 55 ns. Each level now lasts 300 ns and is averaged over its last 100 ns.

The load's EKV fit over VAV +-150 mV missed by up to 10 % at the ends and gave
gm3 6 % high at the operating point. Fitted over +-50 mV, where VAV stays over
the whole carrier range, it holds within 0.3 %.

The model's gain then read 0.7 to 1.1 dB above the transistors' (20.7 against
19.8 dB at tt). The pair was not the cause: its current step between 180 and
200 mV at the settled VB is within 2.7 % of a transistor run at the same VB,
and it follows an envelope step within a carrier period. The load was. With VB
held and a 1 MHz square current of 0.2 uA peak to peak drawn from VO, the
transistors swung 85.8 mV and the model 92.2 mV, and VO's impedance from 10 kHz
to 100 MHz differed by up to 15 %. Two things were wrong. The model put the
output conductance of the pair and M3 between VO and VAV, in parallel with RM,
where it belongs between VO and ground. With it moved there, the impedance
still peaked 5 % high near 1.5 MHz, because RM, the output conductance, CM and
VO's capacitance taken one by one (at DC, or from the imaginary part at 1 MHz)
do not make the best small-signal network together. The model bench now runs
an AC block run of the load (VB held, a test current into VO), keeps RM at its
DC value and gm3 from the load's law, and fits the output conductance, CM and
VO's capacitance to VO's impedance over the band (within 2 %). The square test
then swings 86.5 mV in the model, and the gain error is 0.24, 0.31 and 0.23 dB
at tt, ss_cold and ff_hot (model bench, run by signoff sim while it was being
written, on the extracted core).

The model's pair and M3 also leave saturation as VO nears a rail, with the
weak-inversion factor 1 - exp(-VDS/UT). Without it the BER map's deep
modulation at 500 mV drove VO below ground in the model.

Where the model and the transistors disagree
--------------------------------------------

At tt the model's decode of the first 32 data bits gives a smallest pulse of
100.5 mV and a largest lobe of 2.9 mV at 200 mV and h = 20 %, against 94.9 and
3.1 mV on the transistors (decode bench, clean-clone CI of 9acdc5a), and a
pulse of 288.9 mV at 500 mV against 294.4 mV. Its lobes grow faster than the
transistors' with the signal: 14.7 against 8.2 mV at 500 mV and h = 20 %,
15.8 against 9.0 mV at 200 mV and h = 90 %, and 123 against 18.9 mV at 500 mV
and h = 90 %, where the model misses 309 of 2000 bits and the transistors
decode every one of their 32. There VO - VAV swings by more than 300 mV either way
in the model, and its lobe flips DOUT inside the runs.
We have not found which part of the large-signal behaviour (VO's clamping, the
pair's current at gate peaks well into strong inversion, or the error
amplifier's slewing) the model gets wrong, so the BER map is pessimistic at
deep modulation and high carrier, and says so.

A fault that moves the model
----------------------------

RM drawn at half its length lowers the transistors' gain by 6 dB, but the
model takes RM from its own block run, so its gain falls by the same amount
and no row of the model can catch it. The planted fault is instead the error
amplifier's input pair drawn at the kit's minimum length. At L = 0.18 the
amplifier's own gain fell from about 40 dB to 25, 27 and 22 dB at tt, ss_cold
and ff_hot, and the model's IAV moved by 13.4, 11.9 and 16.7 % over 50 to
500 mV, so only ff_hot went over the specification's 15 %, by a thin margin.
At L = 0.15, the planted fault, the amplifier's gain is 17, 20 and 14 dB and
the model's IAV moves by 31, 26 and 42 %, so the fault is caught at every
corner. Its layout still matches its schematic.

Noise bench traps
-----------------

ngspice refuses .noise under KLU, which the configuration selects for every
simulation. The noise deck returns to Sparse 1.3 on an .option line of its own,
which comes after the configuration's and wins. A save line of chosen nodes
gave "no data saved for Noise analysis" and ran nothing, so the deck saves
everything. meas does not read noise plots, and the plot numbers run on across
analysis types, so the deck keeps the name of each plot as it is made. The
per-device summary of .noise keeps only every Nth point of the spectrum while
its integral uses every point, so it was used only to list the contributors.

The noise at VO - VAV in reception is 0.80 to 0.82 mV rms over 1 kHz to
100 MHz at the three corners (extracted core), against the plan's budget of
1.5 mV. The pair's shot noise gives 56 % of the power, RB 25 %, M3 14 % and RM
3.5 %. With CAL high it is 0.04 to 0.07 mV, almost all the transmission gate's
own thermal noise, which lies mostly above the comparator's bandwidth. These
are estimates from .noise about the settled operating point, since the circuit
is clocked and ngspice has no periodic noise analysis. For the bit error map
the model adds a held gaussian source at the comparator input with that rms
and a sample time of 1/(2 ENBW) (about 160 ns at tt). The real spectrum is a
band-pass (-3 dB at 0.40 and 2.66 MHz at tt), so the held white source
overstates the density 2.5 times at 100 kHz.

Flow of the calibration logic
-----------------------------

The stock flow takes ABC's timing target from a literal period in the SDC, and
ours is a Tcl variable, so synthesis first ran with no target. flow/config.mk
now gives ABC_CLOCK_PERIOD_IN_PS, and the netlist did not change (1238.7 um2).
KLayout and Qt write into HOME, which CI leaves empty, so the flow script gives
the flow a HOME and runtime folder of its own under build/flow. This OpenROAD
has no -corner option on report_worst_slack, and the flow's metrics give only
the worse of the two corners, so the script checks the final log for the slow
and fast Liberty reads before it takes the slacks. The setup slack (18.6 ns)
is set by our own 20 ns bound on the asynchronous inputs' paths to their first
flop, and the hold slack (0.10 ns) by the flow's hold margin, for which it added
16 hold buffers. With the hand-over's three states and its register of the code
the logic synthesises to 1715.4 um2 (34 flops), the flow adds 5 hold buffers,
and the slacks in the clean-clone CI run of 3d1eb1a are 18.6 and 0.098 ns.

CI time with the model and the flow
-----------------------------------

The model bench, the flow and the noise bench add about 480 s of one core to
the rows (three model runs of 126 to 130 s, the flow's 88 s and three noise
runs of a second), and the planted fault erramp_pair_short 327 s more, since
it runs the model bench again at every corner. The clean-clone CI run of
commit 26a834f took 902 s in all, with 602 s for the rows of
signoff/yelenv.toml and 222 s for its faults. Each of its runs took a third to
a half of the time that the same run took in the CI run of 9acdc5a (a decode
run at 200 mV 205 to 222 s against 639 to 822 s), with the same figures to
every digit, so the machine was far less loaded than then. By the same ratio
we estimate that the whole CI would take about 30 minutes again on a machine
as busy as that one.

Offset budget of the comparator
-------------------------------

Before the fourth attempt we measured each term of the offset after trim
instead of inferring it. The offset bench now also sweeps VO - VAV while CAL
is high in the settle wait (a current across the calibration short, with the
comparator's own output read), so each run prints the CAL-mode threshold at
mid-scale, the mode shift (the reception centre minus that threshold, both at
code 16) and the final code. On the extracted core at tt (the landed design, in a
`signoff sim` of the offset bench outside CI) the nominal run gave a CAL-mode threshold of -0.30 mV, a reception centre of
+1.25 mV and a shift of 1.55 mV. Over the 20 samples the shift had a sigma of
1.55 mV and ran from -1.02 to +5.63 mV, and sample 18's 5.63 mV was exactly
its offset after trim less the residual of the search (6.33 mV). The search's
decisions were right in every sample. The trimmed offset is the shift plus
the CAL-mode threshold left at the final code, which lies in [-LSB, 0), so
the shift is the term to remove.

`make offset-budget` (yelenv.offset_budget) then runs the comparator block
bench once for each matched device with its threshold moved by its own sigma
from the kit's mismatch model (3.356 mV um over the square root of the area
for nfets, 5.856 mV um for pfets), as a source in its gate, and reads the
window's centre in both modes and the trim step in both modes. A group's
share is its device's shift times the square root of its count, and the
shares add in quadrature. The tail, the switches and the logic carry no
current at a trip point and are left out. The landed comparator at tt, in mV
of the input (inp - inn):

=======================  =====  ==========  ========  ===========  ==========
Group                    Count  Sigma (mV)  Centre,   Centre, CAL  Shift
                                            reception
=======================  =====  ==========  ========  ===========  ==========
input pair               2      1.19        1.68      1.68         0.00
diode loads, each side   4      5.86        1.07      0.89         0.18, 0.24
cross loads, each side   5      5.86        0.72      0.93         0.21, 0.30
hysteresis units, each   2      5.86        0.45      0.63         0.18, 0.15
output pfets, each side  2      5.86        0.00      0.34         0.35, 0.37
output mirror, each      1      3.36        0.03      0.40         0.43, 0.44
trim DAC, every unit     64     1.85        0.13      0.12         0.02
sum in quadrature                           2.56      2.73         0.95
=======================  =====  ==========  ========  ===========  ==========

Three things follow. The output stage sets the CAL-mode threshold alone (in
reception the first stage is latched and the output stage only follows it),
so its mismatch divided by the first stage's gain in CAL (about 16) goes
straight into the shift, 0.79 mV of the 0.95. The loads weigh differently in
the two modes: with CAL high every unit carries the same current, while at
the trip points in reception the diode units weigh about 1.7 times the cross
and hysteresis units, so the loads leave 0.54 mV. And the trim step was
1.36 mV a code in CAL against 1.54 mV in reception, so a raw offset of n codes
was corrected with an error of 0.18 n mV. The pair and the DAC move both
modes alike and cost nothing here. The block bench's sum (0.95 mV) is close to
the shift's sigma on the schematic at the top level (1.11 mV over 20 samples).

A fourth attempt on the offset after trim
-----------------------------------------

The fourth attempt acts on those three terms, and keeps the shift's mean where
the search's residual is centred:

* Every load and output unit is W = 0.5, L = 4, and the NB line carries
  250 nA instead of 100 nA (the reference block's copy of IREF is 2.5 times
  wider), so the comparator's tail is 2.5 uA. Each unit then runs at about
  115 nA, at a lower gm/ID and with a threshold sigma of 4.1 mV instead of
  5.9 mV, which shrinks both the loads' share and the output stage's, since
  the first stage's gain in CAL rises as the loads' gm/ID falls. The current
  pays for the longer gates: at L = 4 and 100 nA the delay at 20 mV of
  overdrive was 304 ns on the block bench.
* Four output pfets a side instead of two, and the output mirror at W = 2,
  L = 4 instead of W = 1, L = 1. A W = 2, L = 2 mirror saved 8 ns of delay and
  cost 0.07 mV of shift.
* One of the ten tail units is switched off while CAL is high. The input
  pair then runs at 0.9 of its current, which raises the CAL-mode trim step by
  about the ratio by which the trip points' unbalanced currents raise it in
  reception (1.0605 against 1.0590 mV a code at tt with a 200 nA NB line).
* The DAC's units are L = 4, so the LSB is about 1.1 mV, a range of about
  eight sigma of the raw offset either side.
* The half-LSB unit keeps its place on NR. The search leaves the CAL-mode
  threshold in [-LSB, 0), and the half unit puts the reception centre in the
  middle of that when the shift is half an LSB. Moving the unit to NL nulled
  the shift's mean but left the residual off centre, and the worst sample
  grew from 1.80 to 2.75 mV in that trial.

With a 200 nA NB line the block bench at tt gave a shift of 0.42 mV in
quadrature (output stage 0.27, loads 0.32), against 0.95 mV, and the trim step
matched between the modes to 0.15 %. On the schematic at the top level the
offset bench's 20 samples at tt, each a `signoff sim --schematic` outside CI, in the
order of the trials:

==========================================  =======  =======  =======  ============
Trial                                       Worst    Shift    Shift    Block delay,
                                                     sigma    mean     20 and 10 mV
==========================================  =======  =======  =======  ============
landed design                               2.69 mV  1.11 mV  1.4 mV   167, 234 ns
output stage and switched tail unit         1.80 mV  0.72 mV  1.2 mV   196, 271 ns
as above, half unit on NL                   2.75 mV  0.71 mV  -0.2 mV
L = 4 units, NB 200 nA, DAC L = 4           0.88 mV  0.41 mV  0.76 mV  199, 271 ns
as above, L = 3 units                       1.65 mV  0.50 mV  0.85 mV  162, 224 ns
L = 4 units, NB 250 nA (kept)               0.92 mV  0.40 mV  0.79 mV  176, 242 ns
==========================================  =======  =======  =======  ============

The trials are other draws of the same 20 seeds, since every change of the
netlist moves the draws. On the extracted core the L = 4 design with a 200 nA
NB line gave a decode latency of 224 ns at tt, against 215 ns for the landed
comparator in the same layout, which is why the kept design has 250 nA. The
comparator and DAC then draw 3.92 uA against 1.54 uA (block bench at tt).

Hand-over from calibration to reception
---------------------------------------

A tag calibrates with the reader's carrier on, and the reader's first command
opens with a falling edge. Until now READY rose on the edge where CAL fell, so
DOUT showed the search's last decision for about 100 ns and then sat low under
the steady carrier, and with the carrier off the kick of CAL's fall on VO
(+44.8 mV at tt, past the half window) did the same. A falling edge cannot show
on a DOUT that is already low.

The logic now hands over in three clocks. On the edge of the last decision it
keeps the code found but drives the DAC to full scale (31), with CAL still high,
so the bypassed comparator decides '1' with about 15 LSB to spare. CAL falls on
the next edge with the code still at 31, and the regenerative stage keeps '1'
as the hysteresis returns, its window then shifted towards '1' by the push. The
code found is applied on the edge after, which moves the window back without
crossing the input, and READY rises one clock later. The trim outputs come
from flops of their own, so the forced code is glitch free. READY now rises 45
clocks after EN (30 with CAL_EN low). In the layout VO was moved away from the
CAL and CALB tracks (Comparator and VO redrawn for their wire loads).

The hand-over bench holds it: a 200 mV carrier from 0.2 us (a twentieth of
915 MHz during calibration, then 915 MHz from 44 us, phase continuous), EN at
1 us, and eight bits from 52 us that open with a '0'. Its post script counts
DOUT's edges and its time low from READY to the first data edge, and reads
each bit at 0.9 of its length. On the schematic at tt (L = 4 units, 200 nA NB
line) it gave no edge, no time low and no bit error, with READY at 45.3 us.
The push is (31 - c) LSB for a final code c, so a sample whose code ends high
gets less of it. No row runs the hand-over over the mismatch samples (design
review, Hand-over from calibration to reception).

Operating point of the decode bench
-----------------------------------

With the fourth attempt's comparator the decode deck found no operating point
on the schematic at tt: dynamic and true gmin stepping and source stepping all
failed, and the transient operating point ran on for over ten minutes. The
deck put the IP's supply behind a 1 mohm resistor for the cases without a
supply resistance. With 1 ohm the operating point is found at once, and the
drop is a few microvolts, so the default is now 1 ohm. The decode run at tt on
the schematic (L = 4 units, 200 nA NB line) then gave no bit error, an eye of
0.968 bit, a latency of 149 ns and 4.70 uA.

Window of the comparator
------------------------

The half window must reject the largest lobe inside a run, plus the offset
after trim, plus seven sigma of the noise at the comparator input, and pass
the smallest edge pulse that must decode with enough overdrive for the
comparator's delay. In the clean-clone CI run of commit 3d1eb1a (extracted
core, fourth attempt) the largest lobe was 19.7 mV at 500 mV and h = 90 % at
tt, the worst offset after trim 1.26 mV and the noise 0.82 mV rms, so the half
window had to be at least about 27 mV, and the offset bench gave half windows
of 36.3, 34.3 and 38.1 mV at tt, ss_cold and ff_hot. The decode bench at
ff_hot, 150 mV and h = 20 % then got 19 of 32 bits wrong, and at h = 10 % it
lost 19 and 13 bits at tt and ff_hot: a pulse about 10 mV beyond the trip point
for some 150 ns did not trip the comparator, whose delay at 10 mV of overdrive
was 242 ns on the block bench at tt. A trial with the input pair at W = 8 gave
a half window of 29 mV at tt on the schematic but a block delay of 191 ns
against 176 ns, so it was not kept.

The faster comparator (Comparator speed on the extracted core) narrows the
window and shortens the delay at once: its pair at W = 4, L = 1 runs nearer
weak inversion, and its delay at 10 mV of overdrive is 206 ns on the block
bench. In the clean-clone CI run of commit 859e638 the offset bench gave half
windows of 32.7, 31.7 and 33.8 mV at tt, ss_cold and ff_hot, and the decode
bench on the extracted core:

=====================================  =========  ===========  ==========  =========
Case, extracted core                   Pulse      Half window  Bit errors  Eye
=====================================  =========  ===========  ==========  =========
200 mV, h = 20 %, tt                   98.1 mV    32.7 mV      0           0.94 bit
200 mV, h = 20 %, ss_cold              119.0 mV   31.7 mV      0           0.90 bit
200 mV, h = 20 %, ff_hot               79.9 mV    33.8 mV      0           0.94 bit
200 mV, IREF 80 nA, ff_hot             66.0 mV    33.8 mV      0           0.89 bit
150 mV, h = 20 %, ff_hot               48.5 mV    33.8 mV      0           0
200 mV, h = 10 %, tt                   47.1 mV    32.7 mV      0           0.28 bit
200 mV, h = 10 %, ss_cold              58.5 mV    31.7 mV      0           0.90 bit
200 mV, h = 10 %, ff_hot               40.5 mV    33.8 mV      13          0
=====================================  =========  ===========  ==========  =========

(The half window is that of the offset bench, carrier off.) At 150 mV every
data bit is right, but one bit of the preamble is lost at every sampling
latency, so there is no clean eye: the falling edges' pulses pass the half
window by about 15 mV, and DOUT follows them 280 to 470 ns after the
envelope's edge, or not at all for a lone bit. At h = 10 % and ff_hot the
pulse passes the window by 7 mV and 13 bits are lost.

The narrower window leaves less room above the lobes. At 500 mV and h = 90 %
the lobe inside a run was 16.8, 28.4 and 16.5 mV at tt, ss_cold and ff_hot in
the same run. With the worst offset after trim (1.39 mV) and seven sigma of
the noise estimate (0.85 to 0.87 mV rms), the half window needs about 24.3 mV
at tt and 23.9 mV at ff_hot, which it has, but 35.8 mV at ss_cold against
31.7 mV. The transient decodes every bit there, since it carries no noise, and
the window that the plan asks for at that corner and level, with its noise
margin, is not met by this fixed window. The earlier design was not run at
that corner and level; with the same lobe its 34.3 mV half window at ss_cold
would also have been short of 35.8 mV. Passing the smallest pulses
by the plan's rule (twice the half window) needs a half window of about 20 to
24 mV, so no fixed window serves both ends. A window that tracks the carrier
level, which VB measures, is the answer that the plan names, and it is not
built; the open items list both ends (decode:150mv_eye,
window:deep_lobe_ss_cold).

Comparator speed on the extracted core
--------------------------------------

The decode bench's latency on the extracted core, in the clean-clone CI run of
commit 3d1eb1a, was 205, 218 and 225 ns at tt, ss_cold and ff_hot, against 267,
282 and 285 ns for the first drawn core, and 298 ns at ff_hot with IREF 80 nA.
The aim of 200 ns at tt was missed by 5 ns.

In that run's decode record at tt, VO - VAV (averaged over a carrier period)
passed the 36 mV half window about 25 ns after the envelope's edge, and DOUT
followed 145 to 175 ns later, so the comparator, not the detector, sets the
latency. A step of +-100 mV behind 400 kohm on the comparator block (schematic,
23 fF added on NL and NR and 79 fF on the input, as extracted) shows where the
time goes. The node that must fall drops quickly from 1.41 V to about 1.0 V and
then crawls to where it meets the other, near 0.74 V: the other node still sits
near 0.65 V, so the seven cross-coupled and hysteresis units on the falling
side source almost all that the pair sinks until the other node starts to
rise. Below about 1.0 V the falling node also carries the unit-current tracks
of the bits steered to it, since a steering switch leaves saturation once its
drain falls to its source. The drawn core's C0 to C4 carried 36, 49, 62, 81 and
79 fF against 22 fF on NL, so routing only the unit currents across the array
was not free: on the block (pair W = 4, L = 2, output mirror L = 2) those
loads, grounded, added about 45 ns. On the extracted core they count for much
less. With the trunks of C0 to C4 and CC three trunk pitches apart and the
array's tracks at twice their pitch, C0 to C4 carried 18, 25, 50, 70 and
79 fF, and the decode latency at tt was 204 ns against 205 ns. The trunks stay
apart; the wider array pitch, which cost 20 um of height, was dropped. In the
kept layout C0 to C4 carry 29, 23, 31, 71 and 83 fF (README, Layout).

So the comparator is made faster at the same current, by its gate loads and
its window. The trials, each on the comparator block bench at tt (schematic),
on the decode bench at tt (extracted core) and on the offset bench's 20 samples
at tt (schematic), all `signoff sim` runs outside CI on the sources of commit
859e638, which brought the change, or on the variants named:

=============================================  ===========  =======  =======  =======  =======  =======
Trial                                          Block delay  Window   Block    Decode   Worst    Shift
                                               20, 10 mV             current  latency  sample   sigma
=============================================  ===========  =======  =======  =======  =======  =======
landed: pair W = 4 L = 2, units L = 4          176, 242 ns  67.0 mV  3.92 uA  205 ns   0.92 mV  0.40 mV
pair W = 3 L = 1.5, mirror L = 2               163, 228 ns  68.6 mV  3.91 uA  197 ns   1.42 mV  0.47 mV
mirror L = 2, trunks apart                                                    202 ns   1.80 mV  0.46 mV
pair W = 3 L = 1.5                             170, 233 ns  68.6 mV
pair W = 4 L = 1.5                             170, 233 ns  64.3 mV
pair W = 3 L = 1                               165, 227 ns  65.0 mV
pair W = 4 L = 1                               165, 227 ns  61.8 mV  3.93 uA           1.09 mV  0.38 mV
pair W = 5 L = 1.5                             171, 236 ns  61.6 mV
pair W = 4 L = 1, NB 300 nA                    148, 206 ns  61.9 mV  4.68 uA
pair W = 4 L = 1, NB 300 nA, two output units  150, 208 ns  60.5 mV  4.07 uA
pair W = 4 L = 1, units L = 3.5 (kept)         148, 206 ns  61.1 mV  3.93 uA  179 ns   1.21 mV  0.42 mV
=============================================  ===========  =======  =======  =======  =======  =======

(The landed row's latency is from the clean-clone CI run of 3d1eb1a and its
offset figures from the fourth attempt's trials. The second row's decode
latency is without the trunks apart, the third's and the kept design's with
them. The block figures are the comparator and DAC alone.) The pair at W = 4, L = 1 has half
the gate area that VO carries, and at W/L = 4 it runs nearer weak inversion
(gm/ID 21 against 19), so the window narrows and a given pulse overdrives it
more; its offset is trimmed, and its threshold sigma of about 2.4 mV keeps the
raw offset well inside the DAC's range of about 17 mV either side. Load and
output units at L = 3.5 take an eighth off NL's and NR's gate load at the same
current. A 300 nA NB line was as fast, but at 4.68 uA for the comparator and
DAC it would take the supply current at tt to about 6.9 uA against 7. The
output mirror at L = 2 saved 2 to 3 ns of decode latency but moved sample 14's shift between
the modes from 1.67 to 2.06 mV (worst sample 1.80 mV), so the mirror stays at
L = 4. On the extracted core the kept design gave, in `signoff sim` runs at tt
outside CI: a decode latency of 179 ns with an eye of 0.94 bit and 6.12 uA;
on the offset bench a worst sample of 1.39 mV over 20 (shift sigma 0.51 mV,
raw offset sigma 2.55 mV) and a window of 65.5 mV; and on the hand-over bench
no edge, no time low and no bit error. The clean-clone CI run of commit
859e638 gave the same figures at tt, and decode latencies of 179, 188 and
188 ns at tt, ss_cold and ff_hot (241 ns at ff_hot with IREF 80 nA), against
205, 218 and 225 ns before. The 4 Mb/s stretch row is met at every corner with
eyes of 0.62, 0.63 and 0.63 bit, and the h = 10 % stretch row now loses bits
at ff_hot alone (Window of the comparator).

Three other levers were tried on the block step above and dropped. Clamps of W = 4
instead of 1 took the latched swing from 0.76 to 0.67 V but saved only 2 ns.
Steering switches of L = 2 to 8 instead of 0.5, meant to lower the voltage
below which a unit-current track follows its load node, changed the delay by
less than 5 ns either way. Clamps of the kit's low-threshold nfet saved about
9 ns, but the specification names nfet_01v8 and pfet_01v8 alone, so they
were not considered further. With the shorter units the comparator part grew
narrower, and the layout script stopped with "no room for a trunk of CAL
near 13.445": the trunks of VAV, NB, TRIM and CAL on the part's left no
longer fitted beside the core. PIN_ROOM, the room added on that side, went
from 5 to 6 um, and the part is still 6.5 um narrower than before.

The offset budget (`make offset-budget`, outside CI, each matched device's
threshold moved by its own sigma on the block bench at tt) gives the kept
design a shift between the modes of 0.43 mV in quadrature: 0.19 and 0.21 mV
for the cross-coupled units of each side, 0.14 and 0.15 mV for the output
pfets, 0.13 mV for each mirror device, 0.12 mV for each side's hysteresis
units and 0.01 to 0.02 mV for the diode units. The pair gives 2.37 mV of raw
offset and no shift, as a threshold common to both modes should, and the trim
step is 1.029 mV a code with CAL high and 1.026 mV in reception.

The offset bench's first CAL-mode reading
-----------------------------------------

The first offset bench with the CAL-mode sweep started its window 1 us after
the sweep reached its low end. In the sign-off run before the fourth attempt's
commit, the run at ss_cold and the run of tt sample 2 were refused: the
comparator, still waking with the loop in the settle wait, only settled at the
sweep's low end at 13.0 and 13.8 us, inside the window, so the window held two
rising crossings. The sweep now holds its low end for 1.5 us and the window
starts after it. Every run of the clean-clone CI run of 3d1eb1a then read its
CAL-mode threshold. At ss_cold that threshold (+0.44 mV at code 16) is read
while the loop is still settling, and it is a little off the threshold that the
search meets later, since the search ends at code 16 all the same.
