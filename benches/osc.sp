duffel-trip osc: C-to-F oscillator from PD release, period and duty cycle

.include spice/duffel_trip_cf.spice

.param vdd=1.8 vth=0.9 vref=0.4
* sensor capacitor in pF, and CS at release as a share of VDD
.param cs=22 preset=0
* PD release, the first ramp and three whole periods, at 2 x 50 mV a period
.csparam stop={40u + 200u + cs*1e-12*0.1/20e-9*3.5}

* supplies and references
vdd vdd 0 {vdd}
vss vss 0 0
vld vld 0 {vdd}
vref vref_src 0 {vref}
rref vref_src vref 10k
vinm inm_src 0 {vth}
rinm inm_src inm 10k
vpd pd 0 pwl(0 {vdd} 40u {vdd} 40.01u 0)

* CS floats during PD, so it keeps the preset until release
csense cs vss {cs*1e-12}
.ic v(cs)={preset*vdd}

xdut vdd vss cs inm vref pd fout duffel_trip_cf
xload fout vss vss vld vld foutb sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(cs) v(fout) v(vdd) v(pd) i(vdd)
tran 0.1u $&stop
write osc.raw v(cs) v(fout) v(vdd) v(pd) i(vdd)
.endc

.end
