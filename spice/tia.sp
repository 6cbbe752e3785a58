.subckt tia inp inn outp outn fa fb vbn vcc gnd

* input pair, 0.67 mA per emitter
* six emitters rather than four: the extrinsic emitter resistance moves 27 % between the hbt
* corners, and at four emitters it was a quarter of each side's degeneration
* outn is the collector under inp, so the outputs are in phase with the inputs
xqa outn inp ea gnd npn13G2 Nx=6
xqb outp inn eb gnd npn13G2 Nx=6

* collector loads, 0.40 V at 4 mA
* 7.5 um wide for 20 head contacts: at 0.3 mA a contact, 4 um carried 3.3 mA against up to 5.4 mA
xrca vcc outn gnd rppd w=7.5u l=2.667u b=0
xrcb vcc outp gnd rppd w=7.5u l=2.667u b=0

* shunt feedback, 100 ohm, also sets the input dc level
xrfa fa inp gnd rppd w=4u l=1.3u b=0
xrfb fb inn gnd rppd w=4u l=1.3u b=0

* the feedback resistors' far ends are ports, joined to the collectors in the top netlist,
* so that the stability bench can break the loop outside the cell

* degeneration, about 39 ohm between the emitters for 0 dB from the pins
* it sits between the two tails so it drops no dc
xre ea eb gnd rppd w=8u l=1.04u b=0

* tails, 4 mA per side at 27 C, on the near-ptat line
xta ea vbn ta gnd npn13G2 Nx=8
xrta ta gnd gnd rppd w=7.5u l=3.096u b=0
xtb eb vbn tb gnd npn13G2 Nx=8
xrtb tb gnd gnd rppd w=7.5u l=3.096u b=0

.ends tia
