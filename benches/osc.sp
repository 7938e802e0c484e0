duffel-trip osc: C-to-F oscillator from PD release, period and duty cycle

.include benches/cf_fixture.sp

* sensor capacitor in pF, CS at release as a share of VDD, and whole periods
* counted after the first one (0: the first edge alone)
.param cs=22 preset=0 whole=2
* the wake and the first ramp in 300 us, then 2 x 50 mV a period at 7 nA
.csparam stop={whole > 0 ? 300u + cs*1e-12*0.1/7e-9*(whole + 1.3) : 300u}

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
