duffel-trip biasstart: bias start-up from a supply ramp and from PD release

.param vdd=1.8 vth=0.9 vref=0.4
.param below={vth-0.1}

* release=0: VDD ramps with PD low; release=1: VDD steady, PD falls at 10 us
.param release=0
.param vdd_start={release*vdd}
.param pd_start={release*vdd}

* supplies and references
vdd vdd 0 pwl(0 {vdd_start} 10u {vdd})
vss vss 0 0
vld vld 0 {vdd}
vref vref_src 0 {vref}
rref vref_src vref 10k
vinm inm_src 0 {vth}
rinm inm_src inm 10k
vinp inp_src 0 {below}
rinp inp_src inp 1meg
vpd pd 0 pwl(0 {pd_start} 10u {pd_start} 10.01u 0)

* The leaves are wired here as in spice/duffel_trip.spice, with IBIAS read
* through a 0 V source, because the extraction renumbers the mirror devices.
xbias vdd vss vref pd ibias_bias ready dt_bias
vibias ibias_bias ibias_core 0
* Steps of at most 0.1 us while HOLD falls after the supply ramp, from the
* corners of a pulse train that drives nothing. In a longer step a mode latch
* can land in its other state as HOLD_B switches, and the run reads another
* code's window.
vguard_ramp guard_ramp 0 pulse(0 1 10u 10n 10n 40n 0.1u 500)

* mode pins HYS0 and HYS1 tied to VSS: code 0
xcore vdd vss inp inm pd vss vss ready ibias_core out dt_core
xload out vss vss vld vld outb sky130_fd_sc_hd__inv_1

* start-up leg current, read through a copy of the stack's last device held
* at the voltages of its two nodes
eleg_source leg_source 0 xbias.leg6 0 1
eleg_drain leg_drain 0 xbias.leg7 0 1
vleg leg_source leg_copy 0
xleg_copy leg_drain vss leg_copy vdd sky130_fd_pr__pfet_01v8 l=20 w=0.55 nf=1
+ ad=0.1595 as=0.1595 pd=1.68 ps=1.68 nrd=0.527 nrs=0.527 mult=1

* Gear integration, because the trapezoidal rule leaves the copy's charge
* ringing by tens of nA once the stack floats.
.option method=gear

.control
set num_threads=1
save v(vdd) v(pd) v(vref) v(out) v(xbias.vr) i(vibias) i(vleg)

* supply ramp
tran 0.1u 150u
let vr = v(xbias.vr)
let ibias = i(vibias)
let ileg = i(vleg)
let vdd = v(vdd)
let pd = v(pd)
let vref = v(vref)
let out = v(out)
* plain names in the raw file
settype notype vdd pd vr vref ibias ileg out
write biasstart_ramp.raw vdd pd vr vref ibias ileg out
meas tran ramp_vr find vr at=150u
meas tran ramp_ibias find ibias at=150u
let ramp_vr_mv = ramp_vr*1e3
let ramp_ibias_na = ramp_ibias*1e9
echo "ramp_vr_mv = $&ramp_vr_mv"
echo "ramp_ibias_na = $&ramp_ibias_na"

* PD release
alterparam release=1
reset
save v(vdd) v(pd) v(vref) v(out) v(xbias.vr) i(vibias) i(vleg)
tran 0.1u 160u
let vr = v(xbias.vr)
let ibias = i(vibias)
let ileg = i(vleg)
let vdd = v(vdd)
let pd = v(pd)
let vref = v(vref)
let out = v(out)
settype notype vdd pd vr vref ibias ileg out
write biasstart_pd.raw vdd pd vr vref ibias ileg out
meas tran release_vr find vr at=160u
meas tran release_ibias find ibias at=160u
let release_vr_mv = release_vr*1e3
let release_ibias_na = release_ibias*1e9
echo "release_vr_mv = $&release_vr_mv"
echo "release_ibias_na = $&release_ibias_na"
.endc

.end
