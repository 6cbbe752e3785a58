aegsampler device stress, power-up from 0 V then clock and input
.include $ROOT/spice/aegsampler.sp

* run 1 ramps the supply from 0 V with every signal still; run 2 starts from the
* operating point at vdd with the clock and the input running
* trim 1111 couples every unit, the worst case for the midpoints
.include $ROOT/benches/stimulus.sp
.include $ROOT/spice/wire_loads.sp
.param powerup=1 tsignal={10u*powerup}
.param b3=1 b2=1 b1=1 b0=1

* a 1 Gohm shunt on every node lets the operating point solve even with a floating node;
* it bleeds a floating 5 fF node over 5 us, slower than the 1 us ramp
.options method=gear reltol=1e-4 rshunt=1e9

.control
set num_threads=1

* save lists from the simulated netlist, whose instance names differ once extracted
shell PYTHONPATH=$ROOT python3 -m aegsampler.stress stress_saves.cmd
source stress_saves.cmd
save $stress_nodes

* gear stalls in the cold, barely biased hbts of the ramp, trapezoidal does not
* no uic: with every source at 0 V the operating point is all zero, and uic would take
* the nodesets as the starting state
option method=trap
tran 1n 1.3u 0 10n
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
