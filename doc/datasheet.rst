yelenv datasheet
================

yelenv is a self-calibrating ASK detector for the receive path of a batteryless
UHF RFID tag, on SKY130. It takes a 915 MHz carrier from the tag's matching
network and recovers data at 2 Mb/s down to a modulation index of 20 %, drawing
a few microamps from one supply. Each time it is enabled it trims its own
comparator offset.

Operation
---------

The carrier reaches the gates of an NMOS pair (M1 and M2) through on-chip
coupling capacitors, and resistors set their DC level to the gate bias VB. The
drains of the pair are tied, so the carrier's fundamental cancels and its
even-order term rectifies. The pair's average current IAV therefore grows with
the carrier. A diode-connected PMOS (M3) loads the drains at VO, with its gate
on VAV, which RM and CM filter from VO.

An error amplifier holds VAV at VREF, the gate voltage of a PMOS diode that
carries the host's reference current IREF, by moving VB. M3 and that diode form
a mirror through the loop, so IAV stays at 15 IREF whatever the carrier does.
When the carrier grows, the loop lowers VB. This adaptive bias is what keeps the
detector in its operating point from 50 to 500 mV of carrier.

RM carries no DC current, so the comparator input VO - VAV is a high-pass of
the envelope current. The comparator sees a pulse at each edge of the envelope,
and its hysteresis holds the level between edges. It is a current-regenerative
Schmitt trigger with a 5-bit binary current trim DAC on its input pair. DOUT is
high for the larger carrier.

When EN rises, the calibration logic (yelenv_cal) asserts CAL. CAL bypasses the
hysteresis, shorts VO to VAV so that the comparator sees zero input, and boosts
the error amplifier's tail so that VB settles quickly from 0 V. After 24 clock
cycles for the loop to settle, a successive-approximation search sets the five
trim bits on the comparator's decisions, three cycles a bit. The hand-over to
reception then takes three cycles. The logic keeps the code it found but drives
the DAC to full scale (31) for one cycle with CAL still high, so the bypassed
comparator decides '1'. CAL falls on the next edge, and the regenerative stage
keeps that '1' as its hysteresis returns. The code found is applied on the edge
after, and READY rises one cycle later. So DOUT is high when READY rises, as a
tag's steady carrier calls for, and the reader's first falling edge shows as a
falling edge of DOUT. READY rises 45 cycles after EN, or 30 with CAL_EN low,
which keeps the mid-scale code (16). DOUT is held low until READY rises, and
decoding starts with the first falling edge of the envelope after READY.

Only EN low clears the calibration logic, so EN must be low until the supply is
up. A part that wakes with EN high ends in reception, but with a trim code that
was never searched.

The plot shows the whole circuit decoding at tt, from the decode bench of the
clean-clone CI run of commit 859e638 (extracted core), drawn by
yelenv.plot_decode. It gives the carrier envelope with the preamble and the
data, VO - VAV averaged over a carrier period, and DOUT against the bits sent.

.. image:: decode_tt.png
   :width: 100%

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 15 12 73

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V, ground
   * - RFP, RFN
     - input
     - carrier from the matching network, AC coupled on chip
   * - IREF
     - input
     - 100 nA drawn out of the block by the host's bias generator, within
       +-20 %. The decode rows hold 80 nA at ff_hot; 120 nA is not run, and
       the supply current grows with IREF
   * - EN
     - input
     - high enables. Low clamps VB and the NMOS bias line NB, turns off the
       error amplifier's tail, holds DOUT low and resets the logic
   * - CAL_EN
     - input
     - high runs the offset search after each enable. Low keeps the
       mid-scale code (16)
   * - CLK
     - input
     - 1 MHz calibration clock
   * - DOUT
     - output
     - recovered data, high for the larger carrier. Low until READY rises,
       and high when it rises
   * - READY
     - output
     - calibration done
   * - VO, VAV, GNDRF
     - analog test
     - detector output, its average, and the input pair's source return

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Condition
     - Range
   * - Supply (VDD)
     - 1.62 to 1.98 V
   * - Temperature
     - -20 to 70 C
   * - Carrier frequency
     - 915 MHz, from a 200 ohm differential source
   * - Carrier peak, differential, over which the bias holds
     - 50 to 500 mV
   * - Carrier peak, differential, over which data decode
     - 200 to 500 mV on the extracted core at every corner (see Decoding
       range)
   * - Data rate and modulation index
     - 2 Mb/s, h of 20 % or more
   * - Reference current (IREF)
     - 100 nA +-20 %, drawn out of IREF by the host
   * - Calibration clock (CLK)
     - 1 MHz

Results
-------

Every figure is judged by the sign-off command against the specification's
limits, or against the project's own rows for the decode bench. The rows are
simulated at three corners.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 42

   * - Corner
     - Process
     - VDD
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.62 V
     - -20 C
     - high
   * - ff_hot
     - ff
     - 1.98 V
     - 70 C
     - low

yelenv_core is simulated as extracted from its layout (capacitance only), and
yelenv_bias and the kit cells from their netlists. The schematic figure is
given in parentheses where a run with the schematic core was made. Rows with
mismatch take 20 samples at tt. A blank cell means that the row does not apply
at that corner. A stretch row gates nothing, and a reported row has no limit.
A row that is not met and is on the list of open items is marked open.

The table is generated by yelenv.results from the values that the sign-off run
leaves, and its first sentence names that run.

.. include:: results.rst

Decoding range
--------------

The bias loop holds IAV from 50 to 500 mV, but the comparator needs an edge
pulse larger than its half window, and the pulse falls with the carrier. We
ran short decks of core and bias outside CI (schematic with the estimated wire
loads, carrier at 91.5 MHz, CAL low, mid-scale code, h = 20 %). They decoded
every bit down to 125 mV at tt and ss_cold and down to 150 mV at ff_hot, and
failed at 100 mV at every corner, where the pulse at tt was 32 mV against a
half window of 32 mV (design notes, Decoding range).

On the extracted core, in the clean-clone CI run of commit 859e638, the decode
bench decoded every bit at 200 mV and at 500 mV at every corner, at h = 20 %
and at h = 90 % (rows decode, decode_500mv and decode_deep_500mv), and every
data bit at 150 mV at ff_hot (row decode_150mv), where the pulse is smallest
against the window:

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - 200 mV, h = 20 %
     - 500 mV, h = 20 %
     - 500 mV, h = 90 %
     - 150 mV, h = 20 %
   * - tt
     - no error, eye 0.94 bit
     - no error, eye 0.96 bit
     - no error, eye 0.90 bit
     - not run
   * - ss_cold
     - no error, eye 0.90 bit
     - no error, eye 0.86 bit
     - no error, eye 0.80 bit
     - not run
   * - ff_hot
     - no error, eye 0.94 bit
     - no error, eye 0.97 bit
     - no error, eye 0.91 bit
     - no data error, one preamble bit lost, no clean eye

The range is therefore 200 to 500 mV on the extracted core at every corner. At
150 mV and ff_hot the falling edges' pulses pass the half window by only about
15 mV, so DOUT follows them late and loses a lone bit of the preamble, and we
do not claim that level. At the top of the range the lobe inside a run at
h = 90 % and ss_cold, 28.4 mV, leaves the 31.7 mV half window less margin than
the offset and seven sigma of noise ask for (design notes, Window of the
comparator). The lower ends that the short decks above found were with the
estimated wire loads and an earlier comparator, and hold on the schematic only.

Gain and average current against carrier
----------------------------------------

The Verilog-A model (model/yelenv.va, compiled by OpenVAF) takes the carrier's
envelope as its input. It holds the pair's drain current in the EKV form,
averaged over one carrier period, the load M3 with RM, CM and VO's own
conductance and capacitance, the error amplifier as a tanh transconductor into
CC, and the comparator as a continuous bistable state with its residual offset,
half window and delay. Every parameter comes from block runs of the extracted
core at the same corner (the model bench of signoff/yelenv.toml), never from
the gain that it is compared with. The specification holds the model's gain
within 1.5 dB of the transistors' and its IAV within 15 % over the full sweep
of 50 to 500 mV. Both are in the results table (model_gain, model_iav_hold).

The plot gives the model's conversion gain and IAV against the carrier peak
for h = 10, 20 and 50 % at each corner. It was made by ``make ber-map``, whose
run the title names, with the parameters of that run's model benches. The
values are in doc/model_sweep.csv.

.. image:: model_sweep.png
   :width: 100%

Loop gain
---------

The plot gives the bias loop gain with the carrier off at tt, in reception
(CAL low) and with CAL high. It comes from the loop bench of the clean-clone CI run of commit 859e638, drawn by yelenv.plot_loop, and the plot's title names that run.
The dots mark the unity-gain frequency, where the phase margin is read.

.. image:: loop_bode.png

Offset before and after trim
----------------------------

The plot gives the comparator offset of each mismatch sample at tt, before
trim (signed, at the mid-scale code) and after the search (magnitude, at the
centre of the hysteresis window). It comes from the offset bench's sample runs of the
clean-clone CI run of commit 859e638, drawn by yelenv.plot_offset, and
the plot's title names that run. The dashed lines are the specification's
limit of 2 mV. Every sample is under it since the fourth attempt (design
notes, A fourth attempt on the offset after trim).

.. image:: offset_samples.png

Noise
-----

The noise bench runs .noise about the settled operating point with the carrier
off, from the core's own devices. The circuit is clocked and ngspice has no
periodic noise analysis, so these figures are estimates. In reception the
noise of VO - VAV over 1 kHz to 100 MHz was 0.85 to 0.87 mV rms at the three
corners in the clean-clone CI run of commit 859e638. The noise bench's device
summary in the first runs on the extracted core, before the comparator's
fourth attempt, gave it mostly as the pair's shot noise (56 % of the power),
then RB (25 %), M3 (14 %) and RM (3.5 %); that split was not read again since
(design notes, Noise bench traps). With CAL high the transmission gate shorts
VO to VAV and the comparator sees 0.04 to 0.07 mV, and its own noise referred
to its input is 0.09 to 0.10 mV, in the same run. The rows noise_reception, noise_calibration, noise_comparator and
noise_bandwidth of the results table give the figures at each corner.

Bit error map
-------------

``make ber-map`` runs the Verilog-A model over 2000 bits of PRBS7 at 2 Mb/s
for each modulation index and carrier peak of the map, at each corner, with an
8-bit preamble after 40 us of acquisition. The detector's noise is a held
gaussian source at the comparator input, with the rms of noise_reception and a
sample time of 1/(2 noise_bandwidth) from the noise bench at the same corner.
The map counts errors with the decode bench's own counter (the latency is
searched as there). The counts are in doc/ber_map.csv and the plot, whose title
names the run: the model and noise benches of signoff/yelenv.toml on the
sources of commit 859e638, the comparator of the results table.

.. image:: ber_map.png
   :width: 100%

A count near 1000 means that DOUT does not follow the data at all. The model
decodes every bit at h = 20 % from 200 to 500 mV at every corner, with eyes of
0.92, 0.94 and 0.92 bit at 200 mV (tt, ss_cold, ff_hot), and at 150 mV at tt
and ss_cold. The transistors agree at the points that both have: at 200 mV and
h = 20 % the decode rows have no error at any corner. At 150 mV and h = 20 %
the model fails at ff_hot, where the extracted core gets every data bit right
but loses a preamble bit (decode_150mv). At 200 mV and h = 10 % the model
fails at tt and ff_hot and decodes at ss_cold, where the transistors lose bits
at ff_hot alone and decode at tt with an eye of 0.28 bit (decode_h10). The
model's comparator has a single delay, while the transistors' grows as the
overdrive falls (148 ns at 20 mV and 206 ns at 10 mV on the block bench at
tt). The map is pessimistic at
deep modulation and high carrier: at 500 mV and h = 75 to 100 % it loses 48
to 97 bits at tt and ff_hot, and at ss_cold it loses 50 to 443 bits from
300 mV up at h = 75 to 100 % and from 400 mV up at h = 50 %, while the transistors decode every bit of decode_deep_500mv (h = 90 %)
at every corner, because the model's reversed lobe grows faster with the
signal than the transistors' (design notes, Where the model and the
transistors disagree). At ss_cold the transistors' lobe, 28.4 mV at h = 90 %,
is itself close to the half window (Decoding range).

Layout
------

yelenv_core is a block of 107.6 by 183.3 um. The comparator and its trim DAC
sit at the bottom left, with the DAC's 32 units in 8 rows of 4 inside a ring of
dummies, and the comparator's load nodes NL and NR each kept to one half of its
core. A channel of metal-1 tracks above them joins the parts and carries the
ports to the left edge, but for VO's track, which spans its risers only. The detector, the error amplifier and the reference sit
above the channel, with M1 and M2 in common centroid. The picture is drawn by
``make layout-png`` from the GDS that the layout script writes.

.. image:: yelenv_core_layout.png
   :width: 60%

Making the table and plots
--------------------------

The table and the loop and offset plots are made from a sign-off run's folder,
here that of the clean-clone CI run of commit 859e638, and a schematic run of
the same sources. From the project's root, with RUN naming the run:

.. code-block:: sh

   signoff sim signoff/yelenv.toml loop startup envelope decode offset model noise handover \
       --schematic --out build/schematic
   python3 -m yelenv.results build/signoff/yelenv/spec/values.csv --run "RUN" \
       --schematic build/schematic/spec/values.csv --schematic-run "RUN, schematic" \
       --pending signoff/pending --rst doc/results.rst --markdown doc/results.md
   python3 -m yelenv.plot_loop build/signoff/yelenv/spec/loop/tt doc/loop_bode.png \
       --title "Bias loop gain at tt, extracted core, RUN"
   python3 -m yelenv.plot_offset build/signoff/yelenv doc/offset_samples.png \
       --title "Comparator offset at tt, extracted core, RUN"
   make ber-map
