duffel-trip osc: C-to-F oscillator from PD release, period and duty cycle

.include benches/cf_fixture.sp

* sensor capacitor in pF, and CS at release as a share of VDD
.param cs=22 preset=0
* the wake, the first ramp and three whole periods at 2 x 50 mV a period
.csparam stop={240u + cs*1e-12*0.1/20e-9*3.5}

* CS floats during PD, so it keeps the preset until release
csense cs vss {cs*1e-12}
.ic v(cs)={preset*vdd}

.control
set num_threads=1
save v(cs) v(fout) v(vdd) v(pd) i(vdd)
tran 0.1u $&stop
write osc.raw v(cs) v(fout) v(vdd) v(pd) i(vdd)
.endc

.end
