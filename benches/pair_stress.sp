aegsampler_pair device stress, power-up from 0 V then clock and input
.include $ROOT/spice/aegsampler_pair.sp

* run 1 ramps the supply from 0 V with every signal still; run 2 starts from the
* operating point at vdd with the clock and the input running
* both cclk banks at 1111 couple every unit, the worst case for the midpoints; every skew and
* gain bit is on, so every lv switch of the trims conducts
.include $ROOT/benches/pair_stimulus.sp
.include $ROOT/spice/pair_wire_loads.sp
.param powerup=1 tsignal={10u*powerup}
.param ta3=1 ta2=1 ta1=1 ta0=1 tb3=1 tb2=1 tb1=1 tb0=1
.param k4=1 k3=1 k2=1 k1=1 k0=1
.param ga3=1 ga2=1 ga1=1 ga0=1 gb3=1 gb2=1 gb1=1 gb0=1

.options method=gear reltol=1e-4 rshunt=1e9

.control
set num_threads=1

* save lists from the simulated netlist, whose instance names differ once extracted
shell PYTHONPATH=$ROOT python3 -m aegsampler.stress stress_saves.cmd
source stress_saves.cmd
save $stress_nodes

* trapezoidal through the ramp, as in the single macro's stress bench, with a 2 ns largest
* step, at least 500 points over the 1 us ramp; with 10 ns, ngspice stalls at typical,
* -40 C, 2.75 V in the pair bias's cold hold-cascode sink (xqh) as vcc passes 2 V
option method=trap
tran 1n 1.3u 0 2n
write powerup.raw

* reset drops the save list, so it is given again
alterparam powerup=0
reset
save $stress_nodes $stress_currents
option method=gear
tran 0.25p 1.51n 0 0.5p
write running.raw
.endc
.end
