Design review
=============

The plan was reviewed before design work by reading and arithmetic against the kit's VBIC model cards and
the SG13G2 process specification (rows 1 to 11). The first transistor-level cut was then read and run
block by block, and its planned repair read again (rows 12 to 22, numbered as in that review). Rows S1 to
S12 were found in simulation while building, S13 in a review of the power-up conditions, and rows 23 to
31 come from the reviews of the drawn core and of the plan for the drawn macro and the pair. Each row
names the test or signoff run that now covers it.
"Open" means the row is still listed in ``signoff/pending`` or as a listed miss of the test suite.

Plan
----

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - Resistive loads with 0.1 V of DC drop against a 75 mV peak swing moved device currents by 75 %,
       which computes to -26 dBc of TIA distortion.
     - blocks THD
     - 200 mVpp differential at every node, 0.4 V TIA collector drop, HD3 budgeted at -50 dBc a stage. B now
       carries 0.16 V of DC drop in RL, three times its peak swing, to leave the inverter room in hold
       (row 19).
     - rows thd, thd_mismatch and thd_grid (trimmed bench), the THD printed by the sim bench
   * - 2
     - RL of 167 ohm against 40 to 56 fF of C_B put the B pole near 20 GHz and the chain at 13 to 16 GHz.
     - blocks bandwidth
     - Q1 with three emitters, RL now 80 ohm because the Cclk bank counts twice at B (row 21).
     - row bandwidth (track bench, least over all 16 codes) at -40, 27 and 105 C
   * - 3
     - Feedthrough and the function figure read the driver's settling when the reads sit at the hold edge.
     - blocks feedthrough, trim and function
     - Feedthrough is read over the hold's plateau, 50 % to 80 % of the delayed window (row 17).
     - tests/test_measure.py
   * - 4
     - Sources under one VBE reached 1.61 to 1.64 V of Vce at 2.75 V, 105 C with 0.35 V of degeneration.
     - blocks vce
     - 0.5 V of degeneration on every npn tail (vbn line).
     - row vce (stress bench), 2.75 V, -40 and 105 C, every corner
   * - 5
     - Collectors near vcc with emitters two VBEs down saw 1.8 to 1.9 V of Vce.
     - blocks vce
     - No input follower; the hold switch and the driver are cascoded; the inverter sees about VBE + 0.2 V
       and needs none.
     - row vce; row vce_int_min
   * - 6
     - Cclk switch midpoints had no DC path, so a supply ramp could charge an off unit to 2.33 V.
     - blocks lv stress
     - Every midpoint leaks to gnd through a 6 um long hv nMOS held on from vbn.
     - project row lv_max (stress bench, power-up from 0 V with trim 1111); planted fault
       tests/faults/cclk_leakers_off.patch
   * - 7
     - The hold pedestal left the driver's npn sources at 0.13 to 0.19 V at slow.
     - costs THD at slow
     - Driver and switch-pair sources are sg13_lv nMOS.
     - rows function and thd at the slow corner
   * - 8
     - The signoff run did not fit a 2-core CI (150 to 250 CPU minutes).
     - blocks CI
     - The 16 codes run in one ngspice session with alterparam, 16 holds a code; faults aim at the stress
       bench and the layout.
     - CPU times recorded in doc/failures.md from the signoff run
   * - 9
     - Five 50 GHz poles give 19.3 GHz, not 21 GHz.
     - costs bandwidth
     - TIA, inverter and hold poles planned at 90 GHz or more.
     - row bandwidth
   * - 10
     - The output pole was left out of the bandwidth budget.
     - blocks bandwidth
     - The load is 50 ohm plus 50 fF; short-channel driver tails keep the tail-capacitance zero above
       50 GHz.
     - row bandwidth
   * - 11
     - Q1 rings with C_H through its inductive output impedance.
     - costs function and THD
     - About 4.5 ohm of rppd in series with each C_H.
     - rows function (sim bench) at every corner

First cut and its repair
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 12
     - The inverter pair saturates in hold: the hold current passed through its cascode, so X fell 0.3 V.
     - blocks feedthrough
     - The hold current reaches B through a cascode of its own (Q5); the inverter drives B directly. B's hold
       signal rose from 12 to 22 dB below the input change to within 5 dB of it. vce_int_min reads 0.224 V
       at worst with the core extracted.
     - project row vce_int_min (stress bench)
   * - 13
     - The inverter cascode carried 3.56 mA per emitter averaged over a period at fast.
     - blocks reliability
     - The cascode is gone; every device's period mean is 1.49 mA per emitter or less.
     - project row ic_emitter_max (stress bench)
   * - 14
     - The trim code did not hold over supply (-28.5 dB at slow, 2.75 V, -40 C).
     - blocks feedthrough
     - Rows 12 and 17; the trimmed bench runs at both supply ends and both temperature ends at slow and fast.
       The miss on the extracted core at the slow process, 105 C, 2.25 V (-28.1 dB) came from the driver:
       H's common-mode step at each clock edge moved its gain into the hold; 6 mA driver tails fixed it
       (doc/failures.md).
     - project rows thd_grid and feedthrough_grid (trimmed bench)
   * - 15
     - The trim range was not centred (typical null at 0011, fast at 0001).
     - costs feedthrough margin
     - A fixed MIM plus binary units that scale whole; with the core extracted the nulls sit at 1001
       (typical), 1000 (slow) and 1001 (fast) at the trim conditions, and at 1010 to 1101 over the
       mismatch samples. A scan of all 16 codes at each of the eight grid points (scratch runs of 16
       holds, core extracted) put the nulls at 0111 to 1011 at fast and 0111 to 1100 at slow.
     - code printed by every trimmed run; block row monotonic (cclk_bank)
   * - 16
     - The track bench's operating point fell back to a transient in 9 of 12 runs.
     - blocks AC rows
     - Nodesets near the answer in every bench that takes an operating point.
     - track and tia_loop logs at every corner and crossing, read for "Transient op"
       (doc/crossed_corners.md)
   * - 17
     - The feedthrough reading included the output's settling (-38.3 dB for an ideal sampler behind two
       3 ps poles).
     - costs feedthrough accuracy
     - Open in part. Seven reads from 50 % to 80 % of the hold, where the circuit's output has settled and
       the next acquisition has not begun, regressed together; checked against the held node H of the
       circuit itself. Settling by shape was tried and read 1 to 20 dB off on the circuit's records
       (doc/failures.md). Two 3 ps poles, slower than the circuit, still leave -29.0 dB.
     - tests/test_measure.py (listed misses with their figures); doc/failures.md
   * - 18
     - Q3's own cascode saturates in hold if its base sits on vcc.
     - blocks the saturation row
     - Q5's base sits a fixed 0.33 V below vcc (1 mA of the mirror bank's sink through 330 ohm), bypassed
       by a MIM, with a standing current from its emitter.
     - rows vce and vce_int_min
   * - 19
     - A fixed forward-Vbc limit tests the wrong thing; the inverter's cascode was saturated in hold at
       105 C.
     - would block at cold and miss at hot
     - Saturation is judged by the intrinsic Vce; the inverter has no cascode.
     - project row vce_int_min at vdd 2.25 and 2.75, temp -40 and 105
   * - 20
     - The feedthrough misses followed the supply.
     - blocks feedthrough
     - Diagnosed first: H's hold signal moved 1.4 to 1.9 dB with the supply, the output reads 6 to 10 dB;
       the driver's settling and the next acquisition were read as coupling (doc/failures.md).
     - doc/failures.md; project rows feedthrough_grid
   * - 21
     - Bandwidth at slow 105 C had under 1 GHz left and the repair adds capacitance at B.
     - blocks bandwidth
     - RL 65 ohm; the track bench runs the production trim first and reports that code's bandwidth, with
       the least over all 16 codes printed beside it. With the core extracted that left 17.35 GHz at slow,
       105 C; 78 fF of peaking MIM across the inverter's degeneration lifts it past 20 GHz
       (doc/failures.md).
     - row bandwidth
   * - 22
     - A second sinusoidal regressor hides delayed feedthrough.
     - would pass a failing row
     - No second regressor: one regression on the input's change. Couplings 15 and 20 ps late read 0.8 and
       1.3 dB low behind two 0.5 ps poles and stay listed misses.
     - tests/test_measure.py (listed misses with their figures)

Found in simulation
-------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - S1
     - The RL cascode starved at fast process and -40 C with a 607 ohm bleed.
     - blocks THD at fast, cold
     - The bleed and the cascode are gone (row 12).
     - rows thd and thd_grid
   * - S2
     - With vcc up before iref, the tails see over 2 V of Vce.
     - blocks vce at power-up
     - The ports require iref at full value whenever vcc is above 1.5 V; the stress bench applies iref
       exactly as vcc passes 1.5 V.
     - rows vce, veb_reverse and lv_max (stress bench)
   * - S3
     - THD sampled at 78 % of the hold window reads a signal-dependent settling tail lower than at
       mid-hold.
     - hides THD
     - THD is taken at 50 % of the delayed window; the 78 % figure is printed beside it.
     - rows thd and thd_mismatch
   * - S4
     - The mirror bank held a stable state with every current at zero.
     - blocks start-up
     - The cascode gate comes from an hv level shift under the iref diode.
     - stress bench, power-up from 0 V at every corner
   * - S5
     - The TIA loop gain with the 50 ohm source never reaches unity, so no phase margin exists there.
     - hides stability
     - The bench also breaks the loop with the input pins open and takes the smaller margin of both.
     - row tia_stability (tia_loop bench)
   * - S6
     - Recharging the switch pair's emitter node drew hold-current peaks near twice the mean out of B.
     - costs function at slow and saturation margin
     - 0.25 V of clock swing at the switch pairs, 4.5 mA of hold current.
     - rows function and vce_int_min
   * - S7
     - The 64 holds of the trimmed bench start 8 periods in, while the input's coupling capacitors still
       carry a decaying offset of about 0.8 mV (2 ns time constant). Its skirt reaches -48.7 dBc in bin 1,
       where harmonic 5 folds, so THD read -44.19 dBc at typical against -46.11 dBc once settled.
     - hides THD margin, and blocks model_thd
     - The model bench starts its 64 holds 160 periods in. The stimulus now starts the coupling
       capacitors in their steady state, so the trimmed bench's THD rows read the part (row 23).
     - row model_thd (model bench); doc/failures.md
   * - S8
     - The output acquires over about 15 ps after the sine clock turns the switch pair on, which is not
       one exponential: a one-pole fit read 7 to 43 GHz with the fitted part of the track window.
     - blocks the model's track pole
     - The track pole is the one whose model comes closest to the whole output waveform, with the output
       allowed a lag of its own.
     - tests/test_model.py; the model bench's fitted pole
   * - S9
     - One mismatch sample at the slow process starts to move its output about 5 ps before each
       acquisition. The clock-to-output delay then reads 2.5 ps against 8.7 ps, the reads at 50 % to
       80 % of each window fall into the next acquisition, and the trim of that sample reads -15 to
       -20 dB at every code and takes 1111.
     - hides a sample's trim
     - Open. The same sample reads -41.6 dB at its corner with that code, and -31.46 dB with the wire
       loads of the drawn top (extracted blocks, signoff run), close to the -30 dB row. The delay taken
       from the acquisition's own edge would change every figure and is not built yet.
     - row feedthrough_mismatch_slow; doc/failures.md
   * - S10
     - In the pair, the Cclk codes found at 27 C do not hold the channels' feedthrough at 105 C on every
       mismatch sample. With the mismatch draw of an earlier pair netlist, sample 2 at typical, 105 C
       read -26.9 and -28.9 dB of feedthrough on its two channels and -36.44 dBc of image. At 19.0625
       GHz a feedthrough F moves a channel's mid-hold sample by about F over its gain in phase and in
       amplitude, so a difference between the channels' feedthrough shows as skew and gain ratio.
     - costs the pair's image margin at 105 C
     - Open. The draw of the present netlist reads -42.68 to -46.71 dBc at -40 and 105 C, and -30.35 to
       -38.56 dB of feedthrough at 105 C on the two samples' channels (signoff run of
       ``signoff/aegsampler_pair.toml``). The null's drift with temperature belongs to the single
       macro's cells, whose rows judge feedthrough with mismatch at 27 C and at slow, -40 C only.
     - row image_temperature; ``signoff/pending``
   * - S11
     - A channel's output can move before its own acquisition, as in S9: on one mismatch sample of the
       pair at its skew end code, channel b's clock-to-output delay read 4.44 ps against 11.2 ps, and
       its windows were refused as not holds.
     - voids a pair record
     - The two channels are one circuit, so a channel whose own delay leaves windows that are not holds
       takes the other channel's delay, and the trim prints a note; both failing is a failure.
     - tests/test_interleave.py
   * - S12
     - The pair's skew spread from mismatch is larger than the plan's: the five mismatch samples at
       typical read 0.38, 0.85, -0.19, -0.37 and -1.05 ps of skew at the zero codes, near 0.7 ps at one
       sigma. With a 20 uA step the skew code moved the spacing by about 0.077 ps a step, about 1.2 ps
       either way, and sample 5 needed the top code, 11111, with two gain codes helping.
     - costs yield margin of the image rows
     - A 30 uA step, about 0.096 ps at the clock lines at typical and 1.36 to 1.74 ps either way at the
       three corners (block_skew_trim). Sample 5 then takes 11010, five codes short of the top. The
       coarser step costs image: the five samples read -46.75 to -65.21 dBc against -50.06 to -68.51,
       and the samples at -40 and 105 C -42.45 against -44.70 dBc at worst (the two signoff runs of
       ``signoff/aegsampler_pair.toml`` that compared the steps, on an earlier extraction of sef; the
       signoff run on the present layout reads -46.77 to -63.33 and -42.68 dBc at 30 uA).
     - rows image_mismatch and image_temperature, with the codes printed by each run
   * - S13
     - Ramps faster than 1 us overstress the mirror bank's cascode (Vce) and Cclk switches (lv_max)
       before the bias is up.
     - blocks power-up
     - Pins require 1 us or longer, rising and falling.
     - rows vce, lv_max (1 us rise; fall not run)

Drawn core
----------

The landed macro with its core drawn was run again from a clean clone beside decks of its own (records
settled for 160 periods, an ac split of each stage, the inner nodes at slow and fast, a second mismatch
draw). Rows 23 to 26 are its findings.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 23
     - The trimmed bench's 64 holds start 8 periods in, while the input coupling still decays; the THD
       rows read -44.19, -45.69 and -42.94 dBc where settled records of the same circuit read -46.1,
       -50.9 and -44.4 dBc.
     - costs the datasheet's accuracy
     - Each coupling capacitor starts with the voltage that the running sine leaves on it, through a
       series step at the first time step. The same circuit and code then read within 0.1 dB after 8
       and after 160 periods at the three corners, with no added CPU time (doc/failures.md).
     - rows thd, thd_mismatch and thd_grid
   * - 24
     - The held gain falls about 3 dB from -40 to 105 C, because every npn tail is a fixed ratio of
       iref, and spreads over 5.43 dB over the corners and the grid.
     - costs the ADC's range
     - A Widlar pair run from iref feeds a second npn reference (vbp) for the TIA and inverter tails,
       so each stage's re follows its own resistors; the driver takes half of its diode current from
       it. The process part came from the hbt corners' extrinsic emitter resistance: the TIA pair has
       six emitters and the inverter pair three, with more degeneration at the same gain.
     - rows gain and gain_grid, at most 3.5 dB apart; the datasheet's gain table
   * - 25
     - At slow, 2.25 V, -40 C the driver's tail drains fall to 0.065 V late in track and sit at 0.163 V,
       where the short-channel tails carry less than their current.
     - costs margin; threatens the assembly
     - Not recovered. Half of the driver's tail current now comes from the near-PTAT line, but with every
       block extracted the drains still fall to 0.10 V late in track and sit at 0.24 V in hold at that
       corner, where every row is met. The drawn macro's slow rows run once more with vcc lowered by
       both computed drops, at 2.241 V, and are met there: feedthrough -52.64 dB, THD -45.24 dBc,
       sample error 0.181 LSB, bandwidth 26.39 GHz (extracted macro, signoff run of
       ``signoff/macro.toml``).
     - the levels table (driver emitters, least and mean, at slow, 2.25 V, -40 C); the rows ending in
       _dropped of ``signoff/macro.toml``
   * - 26
     - Over ten mismatch samples of two draws the trimmed code runs from 9 to 15 against 9 without
       mismatch, so a die three sigma out cannot reach its null.
     - costs yield margin
     - The fixed part of the Cclk bank is larger (2.07 um against 1.68 um). With every block extracted the
       nominal code is 0011 and ten samples of two draws trim to 0001 to 1010 (doc/failures.md). With the
       wire loads of the drawn top the ten trim to 0001 to 1011 (signoff run and ``make second-draw``).
       Mismatch still moves the null up by as much as eight codes, so the range above the nominal code is
       kept larger than the range below it.
     - rows feedthrough_mismatch, feedthrough_mismatch_slow; the trim codes over ten samples in the
       datasheet

Plan of the drawn macro and the pair
------------------------------------

The plan's sections on the assembled macro and on the two-way pair were read by arithmetic on the built
netlists, the model cards and Magic's extraction tables (rows 27 to 31).

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 27
     - rppd mismatch alone gives the two channels of the pair about 1.75 % of gain difference at one
       sigma, an image of -41 dBc against the -40 dBc row.
     - blocks the pair's image row
     - A gain trim a channel (``spice/gain_trim.sp``) on the inverter's own tail line, 15 steps of
       about 0.45 % (0.039 dB of gain ratio a step of the two codes' difference), larger than the
       planned 0.3 % because one mismatch sample put the channels 4.9 % apart at the zero codes. The
       five mismatch samples read -23.81 to -37.15 dBc of image before the skew and gain trims and
       -46.77 to -63.33 dBc after, with at most 0.023 dB of gain ratio left (signoff run of
       ``signoff/aegsampler_pair.toml``, reused cells extracted, new cells schematic).
     - rows image, image_mismatch and image_temperature, with image_untrimmed and gain_ratio printed
       (pair_trimmed bench)
   * - 28
     - A skew DAC with lv nMOS drains on the clock buffer's loads sees up to 2.7 V.
     - blocks lv_max
     - ``spice/skew_trim.sp`` reaches each load of the limiting pair through an hv nMOS cascode whose
       gate is on vbn, both always connected, and its lv sinks and switches sit below. The pair's
       stress bench, power-up from 0 V included, with every trim bit on, reads lv_max of 1.399 V at
       worst, at fast, 2.75 V, -40 C, on a Cclk switch (signoff run).
     - row lv_max on the pair's stress bench at 2.75 V, -40 and 105 C, every corner
   * - 29
     - LVS of an assembled top fails on the ten ideal wire-load capacitors in the top netlist.
     - blocks the macro's configuration
     - The estimates moved to ``spice/wire_loads.sp``, which only the benches of
       ``signoff/aegsampler.toml`` include; ``spice/aegsampler.sp`` holds instances only.
     - LVS of ``signoff/macro.toml``, matched against ``spice/aegsampler.sp`` and the leaf netlists
       (signoff run)
   * - 30
     - The sampler's and the driver's lv tails copied a gate voltage from diodes in the mirror bank, so a
       15 mV ground difference would move I_T1 by about 16 %.
     - costs feedthrough margin
     - The mirror bank sends currents from its p-type turn-arounds. The sampler's diode is one finger of
       the tails' own width on the axis between them, and the driver's diode sits at the centre of its
       tails' interdigitated row. The drawn straps give 4.41 mV on vcc and 4.29 mV on gnd from the
       pins to any block at fast, 105 C, with the sheet resistance 30 % above Magic's table (``make
       drops``).
     - rows feedthrough_grid and feedthrough_mismatch_slow; the drops table of the README; the drawn
       macro's feedthrough at slow, also at the lowered supply (signoff run of ``signoff/macro.toml``)
   * - 31
     - A skew sweep over 32 codes makes a pair_trimmed run 23 to 60 minutes.
     - costs CPU
     - The search reads the zero codes, the skew end code alone and the gain end codes alone, solves
       both codes together from the 2 x 2 slopes, then steps to a neighbour while the image falls, six
       records at most. The runs of the signoff run took 4 records, the slow one 5. A typical run took
       9.4 minutes of CPU with its 16-code Cclk session, the other full runs 9.3 to 12.1 minutes (cpu_s
       of each pair_trimmed log, signoff run).
     - the pair_trimmed CPU time of each run, printed in its log; doc/failures.md
