duffel-trip biasstart: bias start-up from a supply ramp and from PD release

.include spice/duffel_trip.spice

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

xdut vdd vss inp inm vref pd out duffel_trip
xload out vss vss vld vld outb sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(vdd) v(pd) v(vref) v(out) v(xdut.xbias.vr)
+ @m.xdut.xbias.xmleg_switch.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xbias.xmibias1.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xbias.xmibias2.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xbias.xmibias3.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xbias.xmibias4.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xbias.xmibias5.msky130_fd_pr__pfet_01v8[id]

* supply ramp
tran 0.1u 150u
let vr = v(xdut.xbias.vr)
let ibias = @m.xdut.xbias.xmibias1.msky130_fd_pr__pfet_01v8[id]
let ibias = ibias + @m.xdut.xbias.xmibias2.msky130_fd_pr__pfet_01v8[id]
let ibias = ibias + @m.xdut.xbias.xmibias3.msky130_fd_pr__pfet_01v8[id]
let ibias = ibias + @m.xdut.xbias.xmibias4.msky130_fd_pr__pfet_01v8[id]
let ibias = ibias + @m.xdut.xbias.xmibias5.msky130_fd_pr__pfet_01v8[id]
let ileg = @m.xdut.xbias.xmleg_switch.msky130_fd_pr__pfet_01v8[id]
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
save v(vdd) v(pd) v(vref) v(out) v(xdut.xbias.vr)
+ @m.xdut.xbias.xmleg_switch.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xbias.xmibias1.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xbias.xmibias2.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xbias.xmibias3.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xbias.xmibias4.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xbias.xmibias5.msky130_fd_pr__pfet_01v8[id]
tran 0.1u 160u
let vr = v(xdut.xbias.vr)
let ibias = @m.xdut.xbias.xmibias1.msky130_fd_pr__pfet_01v8[id]
let ibias = ibias + @m.xdut.xbias.xmibias2.msky130_fd_pr__pfet_01v8[id]
let ibias = ibias + @m.xdut.xbias.xmibias3.msky130_fd_pr__pfet_01v8[id]
let ibias = ibias + @m.xdut.xbias.xmibias4.msky130_fd_pr__pfet_01v8[id]
let ibias = ibias + @m.xdut.xbias.xmibias5.msky130_fd_pr__pfet_01v8[id]
let ileg = @m.xdut.xbias.xmleg_switch.msky130_fd_pr__pfet_01v8[id]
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
