aegsampler supply current of every block on vcc and gnd, clock and input running

* the top netlist with a 0 V source in every port of every block
* it keeps the top's name, ports, nets and instance names, so that the stimulus and the
* nodesets reach it as they reach spice/aegsampler.sp; the wire loads are left out, since the
* currents are averages
* ngspice joins every node named gnd to ground, inside subcircuits too, so a source in a
* block's gnd port would carry nothing; each block's gnd current is the sum of the currents
* into its other ports instead
.subckt aegsampler inp inn clkp clkn outp outn iref trim3 trim2 trim1 trim0 vcc gnd
xbias mirror_bank_iref mirror_bank_vbn mirror_bank_vbp mirror_bank_igd mirror_bank_igt mirror_bank_vhc mirror_bank_vcc gnd mirror_bank
xtia tia_inp tia_inn tia_tp tia_tn tia_tn tia_tp tia_vbp tia_vcc gnd tia
xfi follower_inverter_tp follower_inverter_tn follower_inverter_bp follower_inverter_bn follower_inverter_vbp follower_inverter_vcc gnd follower_inverter
xsef sef_bp sef_bn sef_hp sef_hn sef_ckt sef_ckh sef_igt sef_vhc sef_vcc gnd sef
xcclk cclk_bank_bp cclk_bank_bn cclk_bank_hp cclk_bank_hn cclk_bank_trim0 cclk_bank_trim1 cclk_bank_trim2 cclk_bank_trim3 cclk_bank_vbn gnd cclk_bank
xclk clock_buffer_clkp clock_buffer_clkn clock_buffer_ckt clock_buffer_ckh clock_buffer_vbn clock_buffer_vcc gnd clock_buffer
xdrv driver_hp driver_hn driver_outp driver_outn driver_igd driver_vhc gnd driver

* every source reads positive into the block
vvcc_mirror_bank vcc mirror_bank_vcc 0
vport_mirror_bank_iref iref mirror_bank_iref 0
vport_mirror_bank_vbn vbn mirror_bank_vbn 0
vport_mirror_bank_vbp vbp mirror_bank_vbp 0
vport_mirror_bank_igd igd mirror_bank_igd 0
vport_mirror_bank_igt igt mirror_bank_igt 0
vport_mirror_bank_vhc vhc mirror_bank_vhc 0

vvcc_tia vcc tia_vcc 0
vport_tia_inp inp tia_inp 0
vport_tia_inn inn tia_inn 0
vport_tia_tp tp tia_tp 0
vport_tia_tn tn tia_tn 0
vport_tia_vbp vbp tia_vbp 0

vvcc_follower_inverter vcc follower_inverter_vcc 0
vport_follower_inverter_tp tp follower_inverter_tp 0
vport_follower_inverter_tn tn follower_inverter_tn 0
vport_follower_inverter_bp bp follower_inverter_bp 0
vport_follower_inverter_bn bn follower_inverter_bn 0
vport_follower_inverter_vbp vbp follower_inverter_vbp 0

vvcc_sef vcc sef_vcc 0
vport_sef_bp bp sef_bp 0
vport_sef_bn bn sef_bn 0
vport_sef_hp hp sef_hp 0
vport_sef_hn hn sef_hn 0
vport_sef_ckt ckt sef_ckt 0
vport_sef_ckh ckh sef_ckh 0
vport_sef_igt igt sef_igt 0
vport_sef_vhc vhc sef_vhc 0

vport_cclk_bank_bp bp cclk_bank_bp 0
vport_cclk_bank_bn bn cclk_bank_bn 0
vport_cclk_bank_hp hp cclk_bank_hp 0
vport_cclk_bank_hn hn cclk_bank_hn 0
vport_cclk_bank_trim0 trim0 cclk_bank_trim0 0
vport_cclk_bank_trim1 trim1 cclk_bank_trim1 0
vport_cclk_bank_trim2 trim2 cclk_bank_trim2 0
vport_cclk_bank_trim3 trim3 cclk_bank_trim3 0
vport_cclk_bank_vbn vbn cclk_bank_vbn 0

vvcc_clock_buffer vcc clock_buffer_vcc 0
vport_clock_buffer_clkp clkp clock_buffer_clkp 0
vport_clock_buffer_clkn clkn clock_buffer_clkn 0
vport_clock_buffer_ckt ckt clock_buffer_ckt 0
vport_clock_buffer_ckh ckh clock_buffer_ckh 0
vport_clock_buffer_vbn vbn clock_buffer_vbn 0

vport_driver_hp hp driver_hp 0
vport_driver_hn hn driver_hn 0
vport_driver_outp outp driver_outp 0
vport_driver_outn outn driver_outn 0
vport_driver_igd igd driver_igd 0
vport_driver_vhc vhc driver_vhc 0
.ends aegsampler

* clock and input running from the project's stimulus, mid-scale trim, 50 ohm loads to vcc
.include $ROOT/benches/stimulus.sp

.options method=trap reltol=1e-4

.control
set num_threads=1

* averages over 16 whole clock periods, after 0.5 ns for the clock buffer and the
* hold nodes to settle from the operating point
tran 0.25p 1.3n 0 0.5p
meas tran i_vcc_mirror_bank avg v.xdut.vvcc_mirror_bank#branch from=0.5n to=1.3n
meas tran i_vcc_tia avg v.xdut.vvcc_tia#branch from=0.5n to=1.3n
meas tran i_vcc_follower_inverter avg v.xdut.vvcc_follower_inverter#branch from=0.5n to=1.3n
meas tran i_vcc_sef avg v.xdut.vvcc_sef#branch from=0.5n to=1.3n
meas tran i_vcc_clock_buffer avg v.xdut.vvcc_clock_buffer#branch from=0.5n to=1.3n

* the driver's gnd also returns the load current that enters at outp and outn
let into_mirror_bank = v.xdut.vvcc_mirror_bank#branch + v.xdut.vport_mirror_bank_iref#branch + v.xdut.vport_mirror_bank_vbn#branch + v.xdut.vport_mirror_bank_vbp#branch + v.xdut.vport_mirror_bank_igd#branch + v.xdut.vport_mirror_bank_igt#branch + v.xdut.vport_mirror_bank_vhc#branch
meas tran i_gnd_mirror_bank avg into_mirror_bank from=0.5n to=1.3n
let into_tia = v.xdut.vvcc_tia#branch + v.xdut.vport_tia_inp#branch + v.xdut.vport_tia_inn#branch + v.xdut.vport_tia_tp#branch + v.xdut.vport_tia_tn#branch + v.xdut.vport_tia_vbp#branch
meas tran i_gnd_tia avg into_tia from=0.5n to=1.3n
let into_follower_inverter = v.xdut.vvcc_follower_inverter#branch + v.xdut.vport_follower_inverter_tp#branch + v.xdut.vport_follower_inverter_tn#branch + v.xdut.vport_follower_inverter_bp#branch + v.xdut.vport_follower_inverter_bn#branch + v.xdut.vport_follower_inverter_vbp#branch
meas tran i_gnd_follower_inverter avg into_follower_inverter from=0.5n to=1.3n
let into_sef = v.xdut.vvcc_sef#branch + v.xdut.vport_sef_bp#branch + v.xdut.vport_sef_bn#branch + v.xdut.vport_sef_hp#branch + v.xdut.vport_sef_hn#branch + v.xdut.vport_sef_ckt#branch + v.xdut.vport_sef_ckh#branch + v.xdut.vport_sef_igt#branch + v.xdut.vport_sef_vhc#branch
meas tran i_gnd_sef avg into_sef from=0.5n to=1.3n
let into_cclk_bank = v.xdut.vport_cclk_bank_bp#branch + v.xdut.vport_cclk_bank_bn#branch + v.xdut.vport_cclk_bank_hp#branch + v.xdut.vport_cclk_bank_hn#branch + v.xdut.vport_cclk_bank_trim0#branch + v.xdut.vport_cclk_bank_trim1#branch + v.xdut.vport_cclk_bank_trim2#branch + v.xdut.vport_cclk_bank_trim3#branch + v.xdut.vport_cclk_bank_vbn#branch
meas tran i_gnd_cclk_bank avg into_cclk_bank from=0.5n to=1.3n
let into_clock_buffer = v.xdut.vvcc_clock_buffer#branch + v.xdut.vport_clock_buffer_clkp#branch + v.xdut.vport_clock_buffer_clkn#branch + v.xdut.vport_clock_buffer_ckt#branch + v.xdut.vport_clock_buffer_ckh#branch + v.xdut.vport_clock_buffer_vbn#branch
meas tran i_gnd_clock_buffer avg into_clock_buffer from=0.5n to=1.3n
let into_driver = v.xdut.vport_driver_hp#branch + v.xdut.vport_driver_hn#branch + v.xdut.vport_driver_outp#branch + v.xdut.vport_driver_outn#branch + v.xdut.vport_driver_igd#branch + v.xdut.vport_driver_vhc#branch
meas tran i_gnd_driver avg into_driver from=0.5n to=1.3n

* the whole draw from the supply pin, loads and reference included
let supply = -vvcc#branch
meas tran i_supply avg supply from=0.5n to=1.3n
.endc
.end
