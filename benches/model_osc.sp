duffel-trip model_osc: C-to-F oscillator on the model with an ideal pump, period and duty cycle

* The comparator is the Verilog-A model at the wrapper's defaults (the fit at
* tt), and the pump is two ideal current sources steered by OUT.
.include spice/duffel_trip_model.spice

.param vdd=1.8 vth=0.9 vref=0.4
* sensor capacitor in pF; I_up and I_dn are dt_osc's at tt, from the CS slopes of make characterise
* (doc/characterisation/cf_period.csv, with 0.12 pF of the macro's own on CS)
.param cs=22 i_up=9.07n i_down=9.08n
* PD release and the first ramp in 300 us, then the first period and two
* whole ones after it, at 2 x 50 mV a period at 7 nA
.csparam stop={300u + cs*1e-12*0.1/7e-9*3.3}

* supplies and references
vdd vdd 0 {vdd}
vss vss 0 0
vld vld 0 {vdd}
vref vref_src 0 {vref}
rref vref_src vref 10k
vinm inm_src 0 {vth}
rinm inm_src inm 10k
vpd pd 0 pwl(0 {vdd} 40u {vdd} 40.01u 0)

* The first ramp starts at INM, where dt_osc's hold leaves CS at release.
csense cs vss {cs*1e-12}
.ic v(cs)={vth}

* pump, off during PD: up while OUT is low, down while it is high
.param edge=10m
bup 0 cs i='i_up*0.5*(1 - tanh((v(fout) - vdd/2)/edge))*0.5*(1 - tanh((v(pd) - vdd/2)/edge))'
bdown cs 0 i='i_down*0.5*(1 + tanh((v(fout) - vdd/2)/edge))*0.5*(1 - tanh((v(pd) - vdd/2)/edge))'

* mode pins HYS0 and HYS1 tied to VSS: code 0, as duffel_trip_cf ties them
xdut vdd vss cs inm vref pd vss vss fout duffel_trip
xload fout vss vss vld vld foutb sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(cs) v(fout) v(vdd) v(pd) i(vdd)
tran 0.02u $&stop 0 0.02u
write osc.raw v(cs) v(fout) v(vdd) v(pd) i(vdd)
.endc

.end
