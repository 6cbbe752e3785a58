# Design failures

Each entry is a failure met while building the macro, with its cause and the fix. Figures are schematic
figures from the bench and corner named unless an entry says they come from the extracted layout. The
entries of the interleaved pair come first, then those of the assembled macro, then those of the bias
repair and of the last four blocks drawn, then those of the hold-path repair, then the layout of the core, then those of the first
transistor-level cut.

# Interleaved pair

The pair's figures come from its benches with the reused cells extracted and the four new cells as
schematics.

## Gain trim step and range

The first gain trim added steps of 5.4 uA (1.07 % of the channel's 0.5 mA tail line) for a planned
0.3 % of gain a step. A search record that moved channel b's code from 1000 to 1111 and the skew code
from 10000 to 11111 at once read 0.0138 dB (0.16 %) a step (pair_trimmed at typical, schematic new
cells), and the first mismatch run at typical put one sample's channels 4.9 % apart at the zero codes
(gain ratio -0.4354 dB, sample 1), beyond the 2.4 % that 15 steps of 0.16 % reach. Fix: steps of 10.8 uA. Measured with
the skew code held, both channels' codes moved by 7 the other way round from 1000 read 0.039 dB (0.45 %)
a step of their difference, so the difference reaches 6.7 % either way.

## Skew and gain codes move each other's figure

The first search read the zero codes and one record with the skew code and both gain codes at their
ends, and solved each code from its own figure. The gain codes move each inverter's current and with
it that channel's delay (0.019 ps a step of the difference at typical), and the skew code moves the
share of the clock period that each channel tracks and with it the amplitude at 19.0625 GHz (-0.0037 dB a
skew step), so the skew slope read 0.095 ps a code against 0.077 ps with the gains held. On mismatch
sample 4 at typical the computed codes left 0.173 ps of skew and -40.28 dBc of image. Fix: one record
for each end code, the zero record with them, and the two codes solved together from the 2 x 2 slopes;
the computed codes of the same five samples then read -53.31 to -61.22 dBc (pair_trimmed, signoff sim at
typical).

## Pair bias and gain trim copies near their limits

The first pair stress run (typical, slow and fast, 2.25 and 2.75 V, -40 and 105 C) found three faults in
the pair's new cells. The hold-cascode line's second 1 mA sink in pair_bias sat under a diode-connected
hv nMOS that dropped so much at slow, 2.25 V that the npn saturated, and the operating point failed with
"timestep too small" on it; a diode-connected npn replaced the hv nMOS. The npn copies that feed the
p-type turn-arounds of pair_bias and gain_trim reached 1.58 V of vce at slow, 2.75 V, -40 C, so each
collector took 600 to 700 ohm. That limit was still read at 1.58 V afterwards, in the power-up ramp when
vcc passes 1.6 V before the near-PTAT line carries current, and the row is met. With every gain bit on,
the inverter's tails of channel a read 0.196 V of intrinsic vce at typical, 2.25 V, 105 C, because the
channel's line carried 0.5 mA at code 1000 against the single macro's loaded line; at 0.47 mA the tails
carry the single macro's 5 mA at 1000 and read 0.237 V (signoff run).

## A channel's delay read early

On mismatch sample 5 at typical, with the skew code at its end (11111), channel b's output moved about
5 ps before its acquisition, as the single macro's S9 sample does. The folded output slope then crossed a
tenth of its range early, the clock-to-output delay read 4.44 ps against 11.2 ps, and the windows were
refused as not holds (slope ratio 0.55 against 0.5), so the run failed. Fix: a channel whose own delay
fails takes the other channel's delay, with a note in the trim's log, because both channels are one
circuit; measure.analyse takes a given delay for it.

## Skew trim range against the mismatch spread

With a 20 uA step (about 0.06 ps at the clock lines, 0.077 ps in the trim's records) the skew code
reached about 1.2 ps either way. The five mismatch samples at typical read 0.38, 0.85, -0.19, -0.37 and
-1.05 ps of skew at the zero codes, and sample 5 took the top code, 11111 (signoff run). Fix: a 30 uA step
(three of the reference's fingers), 72 um cascodes for the 0.93 mA at 11111, and the clock buffer's shared
load resistor cut to about 3.5 ohm, so that the limiting pair's high level stays 0.05 V below vcc with the
trim's 0.96 mA at 10000. The block bench reads 0.094 to 0.105 ps a step and 1.36 to 1.74 ps either way
over the three corners, and sample 5 takes 11010. The coarser step leaves more skew after trim: the image
of the five samples reads -46.75 to -65.21 dBc against -50.06 to -68.51 dBc with the 20 uA step, and the
samples at -40 and 105 C read -42.45 dBc at worst against -44.70 dBc.

## Image at slow, 2.25 V, 105 C

`make pair-grid` read the pair's image at -38.49 dBc at the slow process, 2.25 V, 105 C with the codes
found at 27 C and 2.5 V, against -40 dBc, with no mismatch. The skew read 0.071 ps there, and the
channels' gain ratio -0.194 dB against 0.021 dB at 2.25 V, -40 C. The other seven grid points read -44.08
to -76.43 dBc (doc/pair_grid.md). Not fixed: no row judges the grid, and the miss is listed in
signoff/pending.

## Pair trim over its CPU budget

The first pair_trimmed run at typical took 908 s of CPU against 12 minutes: 330 s for the 16 Cclk codes
of 8 + 16 + 1 periods, 71 s a 19.0625 GHz record, and three corner records that repeated search
records under other waveform names, so the session cache could not match them. Fixes: every record
writes one waveform name, so that at the trim conditions the corner's records are the search's; the Cclk
session takes 12 holds a code after 4 settling periods; and the image records run with a 1 ps largest
step, which read the image, skew and gain ratio at typical within 0.03 dB, 0.001 ps and 0.0002 dB of
0.5 ps in 60 % of the CPU.

## Pair stress bench stalled in the supply ramp

With sef's b strap Metal2 shortened (the M2.e entry under Layout traps), sef's extraction changed and
the pair's stress bench stopped at typical, -40 C, 2.75 V with 'Timestep too small' at 0.729 us of the
trapezoidal ramp, in the pair bias's hold-cascode sink xqh (Nx = 2, cold, near saturation as vcc passes
2 V). The waveforms up to that point are smooth; the same deck ran through with a largest step of 2, 4,
5 or 8 ns, and at 10 ns it ran through with itl4 at 50 but stalled with itl4 at 20 or 100, so the stall
hangs on where the steps fall. The ramp now runs with a 2 ns largest step (`signoff sim
signoff/aegsampler_pair.toml pair_stress --corner typical`: all four points measured, every row met).

## Top layout: risers on the wrong net

The first LVS of the drawn top (`signoff run signoff/macro.toml --only drc,lvs`) found H on the switch
pair's emitter node. The riser to H had been placed on the label's Metal2 shape at the sampler's axis
height, where the kit cell's emitter Metal2 of the track switch lies; H's own strap runs 1.5 um higher
on Metal2 and Metal3. The riser now starts on H's Metal3 strap. The same run found the Cclk bank's b
plates open: the TopVia2 sat on the bbox of the plate's TopMetal1, which is a comb whose solid part is
a 2 um bus along the lower edge, and it now lands on that bus. The clock buffer's vbn was open because
its Metal3 line is 0.6 um wide at one side of its label's bbox. A gnd riser of the mirror bank, placed
from the bbox of its gnd label's shapes, sat on another net 5 um inside the block, and LVS reported a
device reaching gnd only through the substrate; the bank's gnd rail is the 2.7 um of Metal2 along its
edge, where the risers now stand. Each riser is now placed from a query of the drawn shapes at that
point, not from a label's bbox.

## Top layout: DRC and Magic

- The grounded TopMetal1 shields beside the clock pair sat 1.6 um from the clock lines and 0.9 um
  from the sampler's vcc strap (TM1.b, 1.64 um). The shields are 1.64 um wide at 1.8 um from the
  lines, and the vcc strap starts 1 um higher.
- A 0.5 um jog from B's TopMetal2 line to its riser left a notch (TM2.a). The riser now stands on the
  line.
- A loop variable named out in the top script replaced the output folder of the shared drawing file,
  and Magic wrote the GDS to a folder named outn. The loop variable is output.
- A top cell saved as a .mag file by a trial run was loaded again by the next run from the working
  folder, with its instances already placed. The script saves no .mag.
- Labels placed as points gave LEF pins of the single tile under each label: vcc was a 2.6 um via pad
  and half a strap. Every pin is now labelled over its whole rectangle.
- `signoff extract` refuses a configuration whose `extracted` file does not yet exist, and the merged
  file is written from that extraction. `make layout` extracts with `-D merged=""`, which takes the own
  extraction away for that command.

## Wire loads of the drawn top against the estimates

The estimates held 5 fF on each H net, and the drawn top carries 23.8 and 23.9 fF (`make wires`),
because H runs from the sampler both to the driver and back to the Cclk bank past the crossing. B
carries twice its estimate and the clock lines two thirds of theirs. `spice/wire_loads.sp` now holds the
drawn figures. The flat extraction of the whole macro meets every row at every corner
(`signoff run signoff/macro.toml`, extracted macro): bandwidth 26.49 GHz at slow against 26.36 GHz with
the old estimates and extracted blocks, THD -45.19 dBc, feedthrough -44.78 dB at fast. The blocks one by
one with the drawn figures all to ground read less (`signoff run signoff/aegsampler.toml`, extracted
blocks): bandwidth 24.15 GHz at slow, and the slow mismatch samples' feedthrough -30.98 dB at worst
against -34.91 dB before, every row still met. Much of each figure is coupling to the other half and to
other nets, which the file's capacitors to ground do not tell apart.

## Held gain over temperature and process

With every npn tail a fixed ratio of iref, the held gain at the production code spread over 5.43 dB
(core extracted, signoff run): re = VT/I grows 62 % from -40 to 105 C in every degenerated stage. The
attempts below were read with scratch decks that run the trimmed bench's transient at a fixed code
(16 holds after 8 settling periods, the stimulus started in its steady state) at typical and at the
nine points of the grid, every block a schematic. The first line is the design before the repair.

| attempt | change | gain spread over the 9 points | points solved |
|---|---|---|---|
| before | fixed tails | 5.44 dB (-1.74 to 3.71 dB) | 9 |
| 1 | a Widlar pair from iref sets VT ln 32 across 1.8 kohm, and that current (0.41 mA at slow, -40 C to 0.67 mA at fast, 105 C) feeds a second npn reference, vbp, for the TIA and inverter tails | 3.95 dB | 8 |
| 2 | as 1, with the driver's diode current from the same line | 3.63 dB | 8 |
| 3 | as 2, with the TIA pair at six emitters and 39 ohm between them, the inverter pair at three emitters and RE 0.62 um long | 3.34 dB (-0.59 to 2.75 dB) | 9 |
| kept | as 3, with half of the driver's diode current from the fixed line (next entry) | 3.07 dB (-0.45 to 2.63 dB) | 9 |

The temperature part went from about 3.1 dB to 0.3 to 0.6 dB at a given process and supply, and what
was left was process. An ac split at 27 C by the kit's corner libraries one at a time (attempt 2, gain
from the source at 1 GHz) put it in the hbt corner, not in the resistors: hbt wcs against bcs moved the
gain by 2.70 dB, res wcs against bcs by 0.57 dB the other way, and the MOS corners by 0.12 dB. The
hbt corners scale the extrinsic emitter resistance by 1.27 and 0.73, and at four emitters (TIA) and two
(inverter) it was a quarter to a third of each stage's degeneration. Attempt 3 cut the hbt part to
1.97 dB by more emitters and more degeneration at the same gain. The bias keeps each re in step with
its stage's resistors, so the resistor corners cancel to first order.

## Driver on the near-PTAT line moved the feedthrough null

Attempt 2 read feedthrough -32.04 dB at fast, 105 C, 2.75 V in the signoff run with code 0110 from the
27 C trim (core extracted), against -46.6 dB before. A scratch comparison at that point, code 0110,
read -32.8 dB with the driver's diode current wholly on the near-PTAT line, -55.0 dB with it wholly
fixed and -49.1 dB with half from each; at 27 C the three read -40.3, -39.1 and -39.5 dB. The driver's
share of the hold feedthrough (its emitters' charge at H's common-mode step) follows its tail current,
so a tail current that rises with temperature moves the null away from the 27 C code. Fix: the driver's
0.3 mA comes half from the fixed turn-around and half from the near-PTAT one.

## Operating point with the near-PTAT line

With the Widlar pair and its turn-around in the mirror bank, ngspice failed the operating point of
the trimmed transient at fast, 105 C, 2.25 V (attempt 1) and at fast, 105 C, 2.75 V (attempt 2): gmin
and source stepping failed, and the transient operating point stopped with "timestep too small" at the
npn reference xqr. Nodesets on the new nodes made it worse, and the set that solved one point failed
another. The same decks solved with no nodeset at all, or with the old nodesets and a 1 Gohm shunt on
every node. Fix: the shared stimulus keeps the nodesets on vbn, m0d and iref only and sets rshunt=1e9,
which loads a 1.3 V node with 1.3 nA (0.01 mV/ns of droop on C_H). With it every point of the grid
solved at 2.25, 2.5 and 2.75 V by -40, 27 and 105 C at the three processes.

## THD rows read the input coupling's start-up

The trimmed bench's 64 holds start 8 periods in, and the 20 pF coupling capacitors then still carried
the offset that a sine starting at zero phase leaves on them (about 2 % of its amplitude, decaying over
2 ns). Fix: each coupling capacitor now starts with the voltage that the running sine leaves on it at
t = 0, through a source in series that steps from that voltage to zero at the first step, for the input
and the clock alike. Scratch runs of the same circuit and code 1001, 64 holds, read THD -47.18, -44.51
and -52.33 dBc at typical, slow and fast after 8 periods against -47.17, -44.59 and -52.26 dBc after
160 periods. The bench needs no longer record for it, so its CPU time is unchanged.

## Head contacts of the wide-current resistors

The Magic generator puts 11 contacts on an rppd head 4 um wide and 5 on one 2 um wide, and the process
specification's current-density table allows 0.3 mA a contact. The TIA's loads and tail resistors carry
4 mA at 27 C and up to 5.4 mA at fast, 105 C; the inverter's loads carry its 2.5 mA and, in hold, the
4.5 mA of hold current; its tail resistors 2.5 mA on 2 um. Fix: the TIA's loads and tail resistors are
7.5 um wide (22 contacts), the inverter's loads 8 um and its tail resistors 5 um, each with the length
that keeps its resistance, computed with the model's 35 ohm um of head resistance. The clock buffer's
70 ohm loads (4 um, 3.3 mA of contacts) carry 1.63 mA on average and peaks of 3.57 mA, and were left.

## Driver cascode saturated with the driver on the new bias

With half of the driver's diode current on the near-PTAT line its tails carry about 10 mA at fast,
105 C, 2.75 V, and the stress bench read vce_int_min 0.180 V at the driver's cascode (six emitters,
1.67 mA each, 0.335 V at the pins; every block extracted, `signoff sim` of the stress bench at fast).
The driver's supply pin fed only the cascodes' bases, so those bases moved to the sampler's
hold-cascode base line, about 0.36 V below vcc: 0.270 V at the same point, where the least is now the
sampler's track switch.

## Cclk bank centred on the mismatch samples

The trimmed codes with every block extracted, for three sizes of the fixed MIM (signoff runs, typical
unless named):

| fixed MIM | nominal | five samples at typical | five samples at slow |
|---|---|---|---|
| 1.68 um (before the repair, core extracted and the other blocks schematics) | 1001 | 1010 to 1101 | not run |
| 2.2 um | 0010 | 0001, 0100, 0010, 1010, 0001 | 0001, 0100, 0101, 1111, 0000 |
| 2.07 um | 0011 | 0010, 0100, 0011, 1010, 0001 | 0001, 0100, 0101, 1111, 0001 |

The steps from one size to the next are about 0.45 um2 of MIM a code. Five samples of a second draw
(seed 1, `make second-draw`, 2.07 um) trim to 0010, 0010, 0010, 0010 and 0100, so the ten samples at
typical run from 0001 to 1010. Mismatch moves the null up from the nominal one by as much as seven codes
at typical, and the sample at 1111 at slow is not a null (next entry).

## A slow mismatch sample's trim reads the wrong hold window

Slow sample 4 reads -15 to -22 dB of feedthrough at every code at the trim conditions, so its trim takes
1111, while the same sample reads -41.6 dB at its corner with that code. In that sample the output
starts to move about 5 ps before the acquisition at the end of each hold, and the folded output slope
crosses a tenth of its range there: the clock-to-output delay reads 2.5 ps against 8.7 ps for the
nominal slow circuit, so the reads at 50 % to 80 % of each window fall into the next acquisition. Not
fixed: a delay taken from the acquisition's own edge changes every figure of the trim and the rows, and
was left for the assembled macro. The rows feedthrough_mismatch_slow and sample_error_mismatch_slow read
-34.91 dB and 0.322 LSB over the five slow samples (extracted blocks, signoff run).

## Parallel layout builds collided in the temporary folder

The faults checks run their builds side by side, and one failed with a FileNotFoundError for
via_stack_code_pre.py in the temporary folder while drawing the clock buffer: the kit's KLayout PCell
library writes its preprocessed modules under fixed names there, so two npn builds at once removed each
other's files. `layout/kit_cells.py` now gives the library a folder of its own. The failure surfaced only
because `make layout` now reads Magic's log for errors.

## Layout of the last four blocks

- The drawn driver's ep and en buses side by side on Metal3, with en's drains under ep, coupled 19 fF
  across the degeneration and peaked the block's response by 2.7 dB near 66 GHz. ep now runs on Metal4
  and Metal5 and en on Metal3 and Metal4, with the drain and gnd Metal2 of each column on opposite
  halves: 8 fF of coupling, and 0.8 dB of rise left near 66 GHz (block bench, extracted layout).
- The driver's block bench found an operating point with igd near 3.5e10 V and every device off, and
  said nothing. The bench now sets a nodeset on igd.
- Magic exits with status 0 after a Tcl error and leaves the last GDS in place. `make layout` now deletes
  each block's GDS first and fails on an error in its log.
- A kit npn cell 0.24 um from an rppd broke pSD.b and EXTB.c (0.31 um); a lone via1 and via2 on a
  0.36 um Metal2 pad broke M2.d; a via tower that starts at Metal1 on an rppd head overlaps the
  generator's own via1 row (V1.a, V1.b). Each was moved or resized in the clock buffer.
- Magic's extraction of the TIA ran for over 10 minutes and left an empty netlist while a Metal1 base
  connection wider than the npn13G2 base strip lay inside the kit cell's outline. That Metal1 now keeps
  the strip's own 0.24 um until it leaves the cell.
- With guard rings, Magic's MOS generator leaves the ring 0.22 um past the gate ends on the side without
  gate contacts (pSD.i, pSD.j); `set_y_to_guard 0.47` clears it. A Metal2 strap that only meets a kit
  npn cell's emitter Metal2 leaves the emitter open in the extraction; the mirror bank covers the whole
  emitter bar.
- With three emitters in the inverter pair its pSD came within 0.31 um of the degeneration resistor's
  EXTBlock; the pair moved 0.5 um off the axis. The wider TIA tail resistors reached the edge tie and
  shorted ta and tb to gnd until they moved out by 0.2 um and the edge by 2 um.
- Splitting the driver's diode current over both p-type rows of the mirror bank made the xpp row 16 um
  shorter, and the igd trunk at x = 83 um missed its strap (LVS: one pMOS drain net left over). The
  trunk moved to x = 75 um.

# Hold-path repair and the drawn core

## What moved with the supply (first cut)

Before the hold path was changed, the whole circuit ran at 27 C with code 1000 on the slow and fast
processes at 2.25, 2.5 and 2.75 V (a scratch deck that adds B, H and their common modes to the sim
bench's saves, run with `signoff sim ... --corner slow,fast --at vdd=2.25,2.5,2.75 --at temp=27`). Each
node's differential hold change was regressed on the input change between 60 % and 96 % of its hold.

| process | vdd | B hold signal | H hold signal | output (old reads) |
|---|---|---|---|---|
| fast | 2.25 | -22.4 dB | -40.3 dB | -30.3 dB |
| fast | 2.50 | -21.0 dB | -41.0 dB | -32.4 dB |
| fast | 2.75 | -19.8 dB | -41.7 dB | -36.6 dB |
| slow | 2.25 | -11.5 dB | -32.4 dB | -34.2 dB |
| slow | 2.50 | -12.2 dB | -31.3 dB | -36.7 dB |
| slow | 2.75 | -12.6 dB | -30.5 dB | -44.0 dB |

H moved by 1.4 dB (fast) and 1.9 dB (slow) over the supply range while the output figure moved by 6 dB
and 10 dB, and at the fast process the output read 10 dB above H. So the part that followed the supply lay
between H and the output reads: the driver's short-channel lv tails carry more current as their drain
voltage rises with vcc (3.3 mA at 0.15 V, 5.5 mA at 1.1 V), which changes how the output settles from the
hold step, and the 60 % and 96 % reads took that settling, and the start of the next acquisition at 96 %,
for feedthrough. B's hold signal 12 to 22 dB below the input change showed the inverter pair compressed in
hold at both processes. Fixes: the hold current now bypasses the inverter (next entry), and the
feedthrough reads moved to the hold's plateau, 50 % to 80 % of the window (see the measurement entry
below). After the hold-path repair alone, B's hold signal rose to -1.3 to -5.2 dB
(inverter working in hold) while the old output reads still moved from -28 to -36 dB with the supply.

## Inverter pair and its cascode saturated in hold

In the first cut the 4 mA hold current was taken from X through the inverter's one-emitter cascode, so X
fell about 0.3 V in hold and the inverter pair saturated. The stress bench's new rows read on that cut
(schematic, `signoff sim signoff/aegsampler.toml stress --corner C` at vdd 2.25 and 2.75 by -40 and 105 C):

| corner | vce_int_min_v (worst device) | ic_emitter_max_ma (worst device) |
|---|---|---|
| typical | -0.084 V at 105 C, 2.75 V (xfi.xcb) | 3.90 mA at -40 C, 2.75 V (xfi.xcb) |
| slow | -0.073 V at -40 C, 2.75 V (xfi.xca) | 3.76 mA at -40 C, 2.75 V (xfi.xcb) |
| fast | -0.107 V at 105 C, 2.75 V (xfi.xcb) | 4.02 mA at -40 C, 2.75 V (xfi.xcb) |

Every worst device was the inverter cascode, with a 6.35 mA peak per emitter at fast, 105 C, 2.75 V. Fix:
the inverter's collectors go straight to B (no cascode, no bleed), and the hold switch Q3 pulls its
current from B through a cascode of its own (Q5, three emitters) whose base sits at a fixed offset below
vcc on a MIM-bypassed node, with a small standing current from its emitter to gnd.

## Chain bandwidth after the hold-path repair

With RL = 100 ohm, the inverter straight on B and a two-emitter Q5, the track bench read 19.75 GHz at slow,
105 C (code 1000). An ac scratch deck gave the cumulative -3 dB points 133 GHz at the TIA, 27.6 GHz at B,
21.5 GHz at H and 19.75 GHz at the output; taking the Cclk bank out raised B to 41 GHz, and a one-emitter
Q5 to 29.2 GHz. First fix: RL = 80 ohm with the hold current raised to keep the hold drop near 0.36 V
(21.3 GHz there afterwards, code 1000).

The track bench then took the least bandwidth over all 16 codes, because the row holds after trim:
16.4 GHz at slow, 105 C (code 1111), and 18.4 GHz at the trimmed code 1000 with the re-centred bank,
whose coupling at the null counts twice at B. The bench now runs the production trim first and reports
that code's bandwidth, with the least over all codes printed beside it. Second fix: RL = 65 ohm with
2.5 mA inverter tails, which keeps B's DC drop at 0.16 V and lowers the hold drop to 0.29 V (Q1 stays
cut off): 20.6 GHz at slow, 105 C at the trimmed code on the schematic, with the hold-current tails
then still drawn in 5 um fingers. With the core extracted and the tails' own gate line (below) the
signoff run reads 17.35 GHz there (17.86 at -40 C, 17.74 at 27 C), so the row stayed open.

Third attempt, with the core extracted. An ac scratch deck at slow, 105 C, code 1000 split the loss at
20 GHz: 0.25 dB to the TIA, a further 2.15 dB to B, 1.0 dB to H and 0.4 dB to the output (17.35 GHz); the
schematic of the same deck read 1.6, 0.7 and 0.4 dB (20.18 GHz). The extraction puts about 7 fF of the Cclk
bank's wiring and 3.5 fF of the other blocks' on each B. Two ways to lift the response were tried:

- Two 4 um MIMs, one each way, across the driver's degeneration: 25.07 GHz in the ac deck with no peaking
  in magnitude, but the output rang through every hold (2 mV undershoot 12 ps into the hold at
  typical), and the feedthrough at code 1000 read -20 dB at typical and at slow, 105 C. Rejected.
- Two 5 um MIMs, one each way, across the inverter pair's degeneration (about 78 fF, a zero near 30 GHz
  against the pole of RL on B): 23.85 GHz in the ac deck, drawn and extracted, with under 0.015 dB of
  peaking at any corner. B's step in hold comes from the hold current, not through the pair, and the
  feedthrough at code 1000 moved by 0.5 dB (-49.9 against -50.4 dB at typical, -28.4 against -27.8 dB at
  slow, 105 C, 2.25 V; schematic inverter, scratch runs). Kept.

With these and the driver changes below (feedthrough at the slow process, driver cascode), the signoff
run with the core extracted reads 23.52 GHz at slow, 105 C at the trimmed code 1000, 26.96 GHz at worst
at typical and 31.05 GHz at fast, and the row is met; make crossed reads 23.52 to 36.26 GHz at the
crossings (doc/crossed_corners.md).

## Sample error at slow after the repair

The sim bench read 0.67 LSB at slow (0.39 LSB at typical). The switch pair's shared emitter node dips by
half the clock swing at each crossing, and recharging its capacitance drew peaks of 6.8 to 8 mA of the
nominal 5 mA hold current out of B, so B fell 0.6 V in hold and had not recovered at the end of track; H
dipped and the driver's tails dropped to 0.04 V at slow. Three changes were tried in separate copies
(sim bench at slow and typical): a smaller clock swing, 0.32 V (0.42 LSB), a 2 mA inverter tail (0.51 LSB),
shorter hold-current tails (0.49 LSB). Fix: 0.25 V of clock swing at the switch pairs, 4.5 mA of hold
current and 2 mA inverter tails together: 0.26 LSB at slow, 0.22 LSB at typical.

## Hold cascode and hold switch saturating (vce_int_min)

The hold cascode Q5 and the hold switch Q3 share what is left between B in hold and the switch emitters,
about 2 VBE - 0.6 V, and both carry the peaks of the hold current. Attempts, each on the stress bench at
three corners by vdd 2.25 and 2.75 by -40 and 105 C:

1. Q5 with three emitters, base 0.3 V below vcc from a divider: 0.119 V at fast, 105 C, 2.75 V (Q5).
2. Base 0.4 V below vcc: 0.142 V there (Q3, because the divider's drop grows with the supply).
3. Shorter lv tails (l = 0.5 um) for less capacitance on the switch emitters: 0.131 V (Q3).
4. Q3 with six emitters and Q5 with four: 0.093 V (the inverter, because the larger devices deepened B's
   hold dip).
5. 4.5 mA of hold current, a 0.25 V clock swing and 2 mA inverter tails with the divider at 0.4 V:
   0.168 V (Q3 at 2.75 V).
6. The cascode base at a fixed offset below vcc, set by 1 mA of the mirror bank's sink through a
   resistor, 0.36 V: 0.190 V at slow, 105 C, 2.75 V (Q3); 0.33 V: 0.213 V at fast, 105 C, 2.75 V (Q5),
   met at every point. ic_emitter_max reads 1.49 mA at most.

## Feedthrough measured without the settling residual

The first cut read feedthrough from two reads a hold, at 60 % and 96 % of the window, so the driver's
settling from the hold step and, at 96 %, the start of the next acquisition were read as coupling: an
ideal sampler behind two 3 ps poles read -38.3 dB. Three replacements were tried on the synthetic
sampler of the tests and on the circuit's own records, and the last is kept.

1. A fit of 23 reads from 30 % to 96 % with a settling tail (a + b t) exp(-t/T) per hold and an
   in-phase and a quadrature coupling term. It passed every synthetic case but read -16.9 dB on the sim
   bench's typical record, where the two-read figure had been -39.4 dB: the quadrature term took up every
   output change that follows the held value (a slow tail or the next acquisition), which a single tone
   cannot tell from a delayed coupling.
2. The same fit over 30 % to 65 %, in-phase coupling only, delays of 0 to 6 ps, T up to 4 ps. It read the
   synthetic cases within 0.4 dB (ideal sampler behind 3 ps poles at -63 dB) and gave a clean trim curve
   at typical, but at slow, 105 C, 2.75 V it read -24.1 dB at every code (schematic), and on the extracted
   core at the slow process it read -19 to -23 dB at every code, with no null: the circuit's settling is
   not one exponential there, and the fit traded coupling against it.
3. The output's change since 50 % of the window regressed on the input's change over seven reads from
   50 % to 80 %, pooled over every read of every hold, with the waveform common to all holds taken out.
   To check it, a scratch run of the whole circuit at typical (schematic) saved the held node H as well,
   where no driver settles, for codes 0010 to 1100. Against H's own figures (-30.6, -34.4, -37.1, -41.2,
   -49.0, -78.1, +39.9 and +33.9 dB, the sign marking a coupling of the other sign), the output read -30.9,
   -34.7, -37.4, -41.5, -48.8, -60.1, +39.3 and +33.7 dB with this regression, within 1 dB away from the
   null and with the same null (1000). Fit 2 read -31.6 to -60.0 and put the null at 0111, and the same
   shape fit over 50 % to 80 % with T up to 2 ps put it at 0110. At slow, 105 C, 2.75 V the regression
   reads -35.1 dB, and on the extracted core it gives clean trim curves at every process.

The regression does not take the settling out by its shape, so two 3 ps poles, which settle slower than
the circuit, leave settling in the reads: the ideal sampler behind them reads -29.0 dB and a planted
-30 dB reads -23.7 and -45.6 dB. Those cases, and couplings delayed by 15 and 20 ps (read 0.8 and 1.3 dB
low behind two 0.5 ps poles), stay listed misses of tests/test_measure.py.

## Cclk bank steps not binary, and the null off centre

The first bank's bits read 0.36, 0.97, 2.4 and 5.5 fF of coupling at typical (extracted, block bench),
because the hv leakers' gates load every midpoint by a fixed amount while the MIMs grow, and after the
hold-path repair the typical null sat at code 1100. Fix: every part of a unit scales with its bit (MIM
area, switch width and leaker width double, the MIM sides trimmed for the fringe: 0.537, 1.013, 1.944 and
3.805 fF for 1.25 to 3.54 um before the trim), and a fixed MIM from the opposite B to H sets the centre.
A 1.4 um fixed MIM put the typical null at 0110 and a 1.57 um one at about 0101 (slow 0110, fast 0100),
the wrong way, and 1.2 um puts typical and slow at 1000 and fast at 0111 (trimmed bench at 27 C, 2.5 V).

## Layout traps

Each was met while drawing the core with the layout scripts and fixed there; `signoff run` of each block's
configuration now ends SIGNOFF PASS.

- Magic's cap_cmim generator raises a MIM under 2 um to 2 um unless wmin and lmin are given (1.14 um),
  and its 0.2 um cap_surround leaves MIMs under 1.54 um without a Vmim, so the top plate is open. Every
  MIM is drawn with cap_surround 0.
- Magic's rppd generator will not draw a body shorter than 0.5 um. The inverter's degeneration is 3 um
  wide and 0.5 um long for the 0.17 squares it needs.
- Wiring to the centre of a `findlabel` box put shapes 2.5 nm off grid (M1.b notches); the lower-left
  corner is used.
- Magic's via cuts sit 5 nm inside the painted area, which fails V1.c and V1.c1 at strap ends: both
  metals run 0.06 um beyond the cuts, and arrays keep to three rows (V1.b1).
- rppd poly and SalBlock must stay 0.9 um from an npn (npnG2.d1, d2).
- `save` of a .mag renames the cell to its path, which then becomes the GDS cell name; no .mag is saved.
- The kit's npn PCells need both `python/` and `pycell4klayout-api/source/python` on the path when run
  alone, and each is made static and renamed by Nx.
- A Metal1 tap on part of the kit npn's base strip left the base open in Magic's extraction; the whole
  strip is covered. The kit cell already joins its emitters on Metal2, and an extra via1 array there broke
  V1.a and V1.b.
- The rppd generator places a resistor by its top terminal, so positions are computed from l + 0.56 um.
- The folded hold-current tails left their middle rows more than 20 um from a substrate tie (LU.b); tie
  strips run between the rows. Every gate pad of a multi-finger nMOS must reach the gate bus, or one
  finger floats.
- The hv leaker PCell grows by w + 0.4 um below its gate label, so the vbn line sits 1.3 um below the
  tallest leaker.
- Any line added inside the Cclk drawing procedure above the side loop moves the planted layout fault's
  hunk; the patch is regenerated with `diff -u` after such an edit.
- Magic's hierarchical extraction leaves the capacitance inside kit cells out of the top-level figures;
  wire capacitance is compared on the flat extraction that signoff writes.
- In sef, the b strap's Metal2 (3 um wide) reached the follower's base, 0.235 um from the kit cell's
  emitter Metal2 (1.56 um wide) over a 3 um run: under the 0.24 um of M2.e, in sef at (-7, -0.903) and
  (7, -0.903) and in the macro at (221.497, 89) and (221.497, 103). The kit's KLayout deck checks M2.e as
  a separation of Metal2 from its own wide part with shielding on, and a wide line's own edge shields the
  pair, so signoff's drc passed it. The strap's Metal2 stops 0.1 um short of the base, 0.335 um from the
  emitter Metal2; the Metal1 still reaches the base.

The drawn hold node H carries about 21 fF of wire per side (sef's flat extraction), 12 fF of it inside
the 40 x 0.5 um damping resistor's own terminals. The drawn hold capacitor went from 78 to 63 fF so that
H's total stays near 130 fF.

## Extracted core slowed every transient

With sef's hold-current tails drawn as 9 generator calls of 20 fingers of 5 um, the extraction gave 180
lv nMOS instances per tail, and a trimmed run took about 9 minutes for the 16 codes against 2.5 minutes
on the schematic. Fix: each tail is one device of 18 fingers of 50 um (18 instances), drawn and
simulated with ng = 18; the 16 codes then took about 2.8 minutes.

## Stress bench's running operating point at slow, 105 C, 2.75 V

The second run of the stress bench (clock and input running from the operating point at vdd) failed
there: gmin and source stepping failed, and the transient fallback stopped on "timestep too small", on
the schematic and on the extracted core alike, after the change to RL = 65 ohm. More iterations and
steps (itl1, gminsteps, srcsteps, gmin) did not help. The nodesets of the other benches did, but they
spoiled the ramp's uic start. Fix: the stress bench includes the nodesets and the ramp starts from a
plain operating point with every source at 0 V instead of uic.

## Planted leaker fault not caught once the Cclk bank was drawn

The planted fault that put the Cclk leakers' gates on gnd patched spice/cclk_bank.sp, but with the bank's
layout key the benches simulate its extraction, so the first full run with the core extracted read the
same lv_max with and without the fault and the faults check failed. Fix: the fault is now a patch to
layout/cclk_bank.tcl that draws the leakers' gate straps down to the gnd line, rebuilt with make layout; a
patched copy reads lv_max 1.75 V at typical, -40 C, 2.75 V.

## Hold-current tails at 8.3 mA after they were drawn with wide fingers

Once the hold-current tails were drawn as 18 fingers of 50 um, the stress bench read vce_int_min of 0.078 V
at typical, -40 C, 2.75 V and below 0.2 V at all twelve points, the hold cascode Q5 carried 13 mA peaks,
and the power at typical rose from 107 to 124 mW, on the extracted core and on the schematic alike. An
operating-point deck showed why: fed from the iref diode (5 um fingers), 900 um of tail in 5 um fingers
carries 4.82 mA, but in 50 um fingers 8.26 mA, so the lv mirror only holds its ratio between fingers of
one width. Fix: the tails take their gate from a line of their own, one 50 um finger fed 0.25 mA by the
mirror bank's p-type turn-around (ratio 18). The stress bench then reads vce_int_min of 0.224 V at worst
(slow, 105 C, 2.75 V) with the core extracted, and 107.5 mW at typical.

## Feedthrough drifts at the slow process with the core extracted

The signoff run with the core extracted trimmed the slow process to code 1000 at 27 C and 2.5 V and read
-33.4 dB at the slow corner (-40 C, 2.25 V), -43.6 dB at -40 C, 2.75 V, -33.3 dB at 105 C, 2.75 V, but
-28.1 dB at 105 C, 2.25 V with that code. The typical corner read -52.6 dB and the fast points -38.2 to
-48.9 dB. Before the tails' gate line was fixed (previous entry), with 8.3 mA of hold current, the same
points read -27.9, -38.9, -22.1 and -24.1 dB.

Cause. A scan of codes 0100 to 1100 at slow, 105 C, 2.25 V read -25.7 to -30.8 dB, so no code nulled it.
Regressing H's differential hold signal and B's on the input in the same way as the output (scratch
deck, code 1000, core extracted) put H at -39.7 dB there and the output at -27.8 dB: the driver added
it. With ideal 4 mA sources for the driver's tails the output read -41.0 dB there and -60.2 dB at -40 C.
H's common mode steps about 0.15 V at every clock edge (the track switch turns off before B has fallen,
and Q1 charges H), and the driver's emitters follow it; the charge of the emitters' capacitance (the
short tails' drains and the input pair) comes from the tails, by estimate about 0.9 mA (0.15 V in about
10 ps on about 60 fF) against 4 mA, and the short tails' current also moves with their drain voltage.
The driver's gain settles with H's common mode, 15 ps into the hold at slow, 105 C, and the regression
reads that settling as coupling. H's common-mode step itself is left as it is: the driver now carries
enough current to follow it.

Attempts, output feedthrough at code 1000 at slow 105 C 2.25 V / slow -40 C 2.25 V / typical (scratch
runs, core extracted, driver schematic; the first before the inverter's peaking MIMs, the others with
them):

- tails 200 um at 0.26 um, twice the drain capacitance: -21.9 / -14.7 / -20.8 dB;
- tails 150 um at 0.13 um: -39.0 / -23.2 / -29.1 dB;
- 5 mA tails: -33.4 / -37.2 / -66.8 dB;
- 6 mA tails, with the degeneration lengthened to keep 0 dB: -42.9 / -32.1 / -57.0 dB.

Fix: 6 mA driver tails (the mirror bank's driver diode fed 0.3 mA). With the six-emitter cascodes of the
next entry, the signoff run with the core extracted trims the slow process to 1000 and reads -38.2 to
-44.2 dB over the slow grid and -42.9 to -53.2 dB over the fast grid (code 1001), and the row is met.

## Driver cascode near saturation at 6 mA

The first signoff run with the 6 mA driver tails read vce_int_min 0.196 V at fast, 105 C, 2.75 V, at the
driver's cascode (four emitters, 2.29 mA per emitter, 0.41 V at the pins): the short tails carry about
9 mA there. Fix: six-emitter cascodes; the stress bench then reads 0.236 V at that point (schematic
driver, core extracted), with 23.5 GHz left at slow, 105 C in the ac scratch deck.

## Model THD against a start-up skirt

The first model-bench runs compared the model with the trimmed bench's record at typical (code 1001, core
extracted), whose 64 holds start 8 periods in. That record read THD -44.19 dBc, of which harmonic 3 was
-46.45 dBc and harmonic 5 -48.69 dBc. The other bins showed the cause: a smooth skirt from DC (bin 1
-48.7, bin 2 -54.4, bin 3 -57.9 dBc) and -61 dBc either side of the fundamental. The input's mean at the
pins fell from -1.88 to -0.38 mV over the record, a 2.0 ns decay from the 20 pF coupling capacitors,
because a sine that starts at zero phase still leaves them A/(wRC), about 2 % of the amplitude, away from
their steady charge. A model with a third order only could not follow that, and read about 2 dB low.

Starting the source and the clock at 90 degrees made it far worse (THD -13.2 dBc), because the operating
point charges the capacitors to the source's value at time zero (entry "Decaying offset from the input
source phase" below). Waiting 160 periods (8 ns) before the 64 holds leaves no skirt: bin 1 at -78 dBc,
THD -46.11 dBc, all of it harmonic 3. Fix: the model bench settles for 160 periods, at 40 s of ngspice CPU
for its transient. The trimmed bench keeps its 8-period start, so its THD rows read about 2 dB
pessimistic at typical.

## Track pole of the model

The model's track pole was fitted three ways from the same typical transient (code 1001, core extracted).

1. One exponential for each track window's acquisition, on a tone common to every window. The pole
   followed the part of the window fitted: 10.5 GHz from 10 % to 80 %, 23.4 GHz from 20 % to 80 % and
   35.3 GHz from 30 % to 80 %. Two runs of the same circuit that differed only in their stop time read
   25.9 and 23.0 GHz from 20 % to 90 %. The output stays flat for about 4 ps after the acquisition's
   foot, while the sine clock turns the switch pair on, and then moves over about 15 ps, which is not one
   exponential.
2. The model closest to the whole output waveform, track and hold, with the model's hold windows pinned
   to the clock-to-output delay. It ran to 4.7 GHz with a gain of 2.13, which keeps the model's output
   still through the 4 ps that the transistors' output waits.
3. As 2, with the output allowed a lag of its own against the model. It reads 31.74 and 31.69 GHz on the
   two runs with a lag of 4.8 ps, and gives the model's THD within 0.2 dB of the transistors'. This is
   the fit in `aegsampler/model.py`.

# First transistor-level cut


## Mirror bank held a state with every current at zero

The hv cascode over the five-unit npn reference copy had its gate on vbn. With vbn at 0 V the cascode is
off, the p-type turn-around carries nothing, and vbn stays at 0 V. A scratch bench of the clock buffer
found vbn at 0 V in a plain operating point and stuck near 0.5 V after a 2 ns supply ramp.
Fix: the cascode gate now comes from an hv level shift in series with the iref diode, which has no state
without current because iref itself feeds it.

## The npn reference cannot be fed from nMOS mirrors alone

The plan's mirror bank has degenerated npn mirrors and an lv nMOS mirror from iref. Both only sink
current, so neither can feed the diode-connected npn reference that sets vbn, and a resistor from vcc
would make every npn tail follow the supply. Fix: one hv pMOS turn-around copies five iref units into the
npn reference (and, later, 0.2 mA into the driver's gate line). The hv devices take the full supply at
2.75 V without stress.

## Mirror bank copy 15 % low at slow

With the cascode gate on a vcc divider, the lv copy's drain sat at 0.19 V at slow against 0.46 V on the
iref diode, and the npn tails ran 15 % below typical. Fix: the hv level shift under the iref diode sets the
copy's cascode gate, so both lv drains sit at one VGS (0.455 V against 0.464 V at slow).

## Beta helper put the full supply across an lv nMOS

An lv nMOS follower from vcc supplied the tails' base current. The stress bench read lv_max_v = 2.75 V
(drain to bulk) at typical, 2.75 V, -40 C. An hv follower needs about 1.0 V of VGS with its body effect,
which does not fit under 2.25 V above a 1.35 V vbn. Fix: the npn reference is diode connected, and the
tails' base current (about 5 % at slow) comes out of it.

## Decaying offset from the input source phase

The input sine started at 20 degrees of phase. The operating point charged the 20 pF coupling capacitors
to the source's value at time zero, which then decayed through 100 ohm over 2 ns during the record. The
sim bench read a -14 mV differential offset, THD of -23 dBc and sample_error_lsb of 2.18 at typical.
Fix: the sources start at zero phase, after which the sim bench read -40.1 dBc and 0.377 LSB.

## Gear integration stalls after the long supply ramp

In a single transient from 0 V through a 1 us ramp to the clocked run, gear integration stopped with
"timestep too small" in the driver cascode near the start of the clock, at 105 C. Fix: the stress bench
runs twice, the ramp with trapezoidal integration and the clocked run from the operating point at vdd with
gear. A 1 Gohm shunt on every node keeps the operating point solvable when a planted fault floats a node.

## The TIA loop never reaches unity gain with its source

With the 2 x 50 ohm source the differential loop gain peaks at -3.3 dB to -5.6 dB (tia_loop bench, every
corner and temperature), so a phase margin at unity gain does not exist there. Fix: the bench also breaks
the loop with the input pins open, where the loop gain is largest (+8.7 to +9.8 dB), and takes the smaller
margin of both. It reads 93.9 to 98.8 deg.

## Chain bandwidth 18.9 GHz at slow, 105 C

The track bench read 18.85 GHz at slow, 105 C with RL = 115 ohm, I_T1 = 3.5 mA and a 101 fF hold capacitor.
The B stage lost 1.6 dB and the hold node 1.3 dB at 20 GHz. Fix: RL = 100 ohm with I_T1 = 4 mA (the 0.4 V
hold drop is kept), a 78 fF drawn hold capacitor and 4.5 ohm of damping. With the later driver change the signoff
run reads 21.11 GHz there and 26.18 GHz at typical, 27 C.

## Driver tail capacitance

Each 40-unit lv nMOS tail (800 um at 1 um) put about 400 fF on its emitter, which shunts the degeneration
and peaked the driver by 9 dB at 38 GHz. The first cut cancelled it with 10 ohm and 270 fF from each output
to vcc. That pole and zero are 16 ps slow and never match exactly, so the output kept settling through
every hold (about 30 mV over the hold at fast, -40 C). Fix: the driver tails are short-channel lv devices
(100 um at 0.13 um, about 60 fF) on their own gate line, a 1/20 diode in the mirror bank fed with 0.2 mA,
and the output network is gone. The sim bench's sample error fell from 0.377 to 0.300 LSB at typical.
The short tails carry 3.3 mA at 0.15 V and 5.5 mA at 1.1 V of drain voltage, so the driver current and
the output common mode move more over corners.

## Feedthrough row missed at fast, and the trim code drifts with temperature

Attempt 1 (driver with the output network). The signoff run read feedthrough of -60.3 dB at typical,
-32.3 dB at slow and -28.4 dB at fast against at most -30 dB. At the trim conditions (27 C, 2.5 V) the
trim picked code 0111 at typical, 1111 on the slow process and 0000 on the fast process. Reading the same
runs with other read pairs (50 % and 80 %, 40 % and 70 % of the window) moved the figure by up to 30 dB,
so the 60 % and 96 % reads saw mostly the output still settling, not coupling through the cut-off Q1.
Removing the output network in a scratch copy (fast process, -40 C, 2.5 V) made every code read about
-8 dB, which placed that settling in the driver.

Attempt 2 (short driver tails, no output network, see above). The trim curve at 27 C and 2.5 V is now a
clean V on every process, and the signoff run read -38.05 dB at typical, -47.64 dB at slow and -28.55 dB
at fast, with every mismatch sample at -31.5 dB or better. The fast process now wants code 1111 at 27 C
(-71.1 dB there) but reads -28.6 dB with that code at 105 C, 2.75 V and -22.3 dB at -40 C.

Attempt 3 (measurement). With the short tails the figure still moved by 10 dB or more between read pairs
(fast, code 1111: -28.5 dB with the 60 % and 96 % reads, -39.5 dB with 60 % and 85 %). The window's end
was then the phase where the folded output slope first rose by a tenth of its range, and without the output
network the acquisition spike is tall, so that phase came late and the 96 % read sat on the start of the
next acquisition. The window's end is now the foot of the acquisition, extended back from the points at a
tenth and three tenths of the range. The read pairs then agree within 3 dB (-36.6, -36.5 and -33.7 dB on
the same run). The signoff run reads -52.70 dB at typical, -44.92 dB at slow and -29.04 dB at fast, and
every mismatch sample -48.3 dB or better. On the fast process the trim at 27 C picks code 0001
(-53.7 dB there), which reads -29.0 dB at 105 C and 2.75 V, where code 1000 reads -48.6 dB. The slow
process keeps its code from -40 to 105 C (-44.9 and -52.4 dB). A scratch run of the fast corner at 2.75 V
with code 1000 shows the hold-mode signal at B falling from 0.8 dB above the input change at 27 C to
14.9 dB below it at 105 C while the net coupling to H changes sign, so a path that does not scale with
B's hold signal takes part.

Attempt 4 (cascode). The hold-mode signal at B moves because the inverter pair saturates softly in hold.
Its collector (X) falls by about 0.18 V when the hold current passes through the one-emitter cascode, and
its base-collector junction is then forward biased by 0.55 to 0.65 V (scratch run at slow, 2.25 V, code
1000: 0.646 V at -40 C, 0.548 V at 105 C), so the pair compresses in hold by an amount that changes with
corner and temperature. With two-emitter cascodes the fast corner's drift went away in a scratch run (code
1000: -36.0 dB at 27 C and -38.4 dB at 105 C) and the signoff run read -53.97 dB at typical and -47.72 dB
at fast, but slow at -40 C fell to -29.19 dB, the chain bandwidth at slow, 105 C dropped to 20.83 GHz and
the sample error at typical rose from 0.29 to 0.39 LSB. The one-emitter cascode was kept. The next attempt
must keep the inverter out of saturation in hold, for example by taking the hold current from B instead of
X, at the cost of the hold switch's collector capacitance on B. The row stays pending after these
attempts.

The measurement has its own limit on an ideal sampler: two 3 ps poles behind it leave -38.3 dB of
settling residual between the 60 % and 96 % reads, against the plan's expected -50 dB. Those test cases
stay in tests/test_measure.py as listed misses.

## Gear integration stalls on breakpoints

The sim bench stopped with "timestep too small" exactly at its stop time for some stop times (3.7, 3.705,
3.71 and 3.8 ns failed, 3.72 ns passed), and once at 1.25 ns in a trim run. The stall is in the HBT
models on the breakpoint step with gear integration; trapezoidal integration finishes at every one of
those stop times. Fix: the sim bench and the trim runs use trapezoidal integration.

## Planted leaker fault voided its own runs

With the Cclk leakers' gates on gnd, the stress bench's second run could not find an operating point with
the midpoints floating, so at half the corners the fault gave an error rather than a failing lv_max, and
the faults check did not count it as caught. Fix: the 1 Gohm node shunt above. The fault now fails lv_max
at 2.10 to 2.15 V in stress runs of a patched copy at typical and slow. A second planted fault, the mirror bank's copy cascode
drawn as lv, fails lv_max at 1.77 to 1.86 V.

## Clock duty cycle

The clock lines are high for 52.6 % of the period at typical and 53.8 % at slow, against 50 +- 2 %. The
limiting pair's common emitter moves at twice the clock frequency and lowers the low level near each input
peak. Not fixed in the first cut; no row reads it directly. After the clock swing changed to 0.25 V,
ckt - ckh at the switch pairs was positive for 49.7 to 49.9 % of the period at typical, slow, fast and
slow 2.75 V -40 C, read over six periods from the levels.dat of `make levels` (core extracted). That bench
runs without an input, so the effect of the input peaks named above was not measured again.

## CPU time

With the interleaved pair added, `.ci/run` on a clean clone with an empty HOME took 36 min 20 s of wall
time and 243 min 29 s of user CPU (3 min 13 s system) on 8 cores, from the shell's `time`, and ended with
every configuration at SIGNOFF PASS, 360 tests passed with the 16 listed misses, and the datasheet
byte-identical. The three long configurations ran side by side: `signoff/aegsampler.toml` in 31 min 35 s
of wall time (5572 s user CPU), `signoff/aegsampler_pair.toml` in 31 min 12 s (7276 s user, 121 min), and
`signoff/macro.toml` in 14 min 44 s (1107 s user), then the seven blocks' own in 52 to 104 s each, from
the Makefile's `/usr/bin/time`. That is over the 30-minute aim and under 45 minutes. The run before the
skew trim's 30 uA step took 35 min 16 s and 240 min 6 s, and the run after the model benches' shared
include, with no change of behaviour, 39 min 46 s and 259 min 37 s (the pair's configuration 34 min 15 s and
7757 s user). Alone on the 8 cores, `signoff run
signoff/aegsampler_pair.toml` took 16 min 1 s of wall time and 112 min of user CPU, most of it in the
twelve pair_trimmed runs: 9.4 minutes for the typical run, 9.3 to 12.1 minutes for the other full runs,
and 3.0 to 3.4 minutes for the four temperature runs, whose trims come from their samples' sessions
(cpu_s of each log).

With the drawn macro's own configuration added, `.ci/run` on a clean clone with an empty HOME took 35 min
36 s of wall time and 189 min 39 s of user CPU on 8 cores, from the shell's `time`, and ended with exit 0,
every configuration at SIGNOFF PASS and the datasheet byte-identical. The Makefile's `/usr/bin/time` gave
each configuration's share: `signoff/aegsampler.toml` 24 min 12 s of wall time and 149 min 9 s of CPU
(8872 s user, 76 s system), `signoff/macro.toml` 5 min 36 s and 33 min 32 s (1994 s user, 18 s system),
and the seven blocks' own 15 to 69 s each. That was over the 30-minute aim. Two changes followed. The
trimmed, track and model benches of one process repeat the same 16-code trim session at 27 C and 2.5 V
(the grid points, the three temperatures of the track bench, the slow runs at the lowered supply), so the
first run of a session records its 16 figures under build/trim_sessions, keyed by the deck and every file
that it includes, and the others wait for it and read them. The two long configurations run side by side,
and then the blocks' seven. A first try keyed the session by the path of each run's own copy of the cells
as well, so no session matched; a second printed the reuse as a plain line, which the datasheet's log
reader refused, and it is now a note. With both changes `.ci/run` on a clean clone took 20 min 34 s of
wall time and 103 min 42 s of user CPU (1 min 50 s system) on 8 cores and ended with exit 0, every
configuration at SIGNOFF PASS, every planted fault caught and the datasheet byte-identical to the one made
before the change. `signoff/aegsampler.toml` took 16 min 10 s and 75 min 56 s of CPU (4503 s user, 53 s
system), and `signoff/macro.toml` 8 min 9 s beside it and 17 min 43 s of CPU (1049 s user, 14 s system),
from the Makefile's `/usr/bin/time` in that run's log. Sixteen distinct trim sessions were simulated.

`.ci/run` on a clean clone with an empty HOME (the Python package install, 211 tests, the layout build,
`signoff run` of the eight configurations and the datasheet check) took 26 min 21 s of wall time and
147 min 52 s of CPU (146 min 21 s user, 1 min 31 s system) on 8 cores, from the shell's `time`. Every
configuration ended SIGNOFF PASS and the datasheet came out byte-identical.

With all seven blocks extracted, `make signoff` (the layout build and `signoff run` of the eight
configurations, every row, the mismatch samples and the four planted faults) took 25 min 49 s of wall time
and 144 min 49 s of CPU (143 min 19 s user, 1 min 30 s system) on 8 cores, from the shell's `time`, and
ended SIGNOFF PASS on every configuration. The trimmed bench takes about 4 min of CPU a run. Before the
fingers were merged, a trimmed run took about 20 min and the run was stopped. The steady start of the
stimulus added no CPU time, because the trimmed bench keeps its 8 settling periods. The paragraphs below
are from before the bias repair and the last four blocks.

`.ci/run` on a clean clone with the model bench, its planted fault and the datasheet check took 13 min 29
s of wall time and 71 min 17 s of CPU (70 min 33 s user, 45 s system) on 8 cores, from the shell's `time`
of that run. Every configuration ended SIGNOFF PASS. The model bench at typical printed cpu_s = 174 in
its command log (production trim, the 225-period transient, the fit and three Icarus runs), and its run
under the planted driver fault 141. A `signoff sim` of the model bench at typical alone took 2 min 24 s.
The paragraphs below are from before the model.

`.ci/run` on a clean clone, with the inverter's peaking MIMs, the 6 mA driver tails and the six-emitter
driver cascodes (the Python package install, the tests, the layout build and `signoff run` of the four
configurations: every row, the mismatch samples and the three planted faults, the core extracted), took
9 min 34 s of wall time and 61 min 9 s of CPU (60 min 30 s user, 39 s system) on 8 cores, from the
shell's `time` of that run. It ended SIGNOFF OPEN for aegsampler and SIGNOFF PASS for follower_inverter,
sef and cclk_bank. The run before these changes took 14 min 24 s of wall time and 94 min 3 s of CPU.
The trimmed bench with its 16-code trim takes about 3 min of CPU a run on the extracted core, and the
track bench, which trims first, about as much.
