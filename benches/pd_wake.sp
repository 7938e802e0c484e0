duffel-trip pd_wake: PD release, crossing and PD entry with OUT high, one waveform

.include spice/duffel_trip.spice

.param vdd=1.8 vth=0.9 vref=0.4
* about 50 mV below V_L and 20 mV above V_H at tt, where the window is 45 mV wide
.param below={vth-0.072} cross={vth+0.0425}

* supplies and references, PD asserted from the start of the supply ramp
vdd vdd 0 pwl(0 0 10u {vdd})
vss vss 0 0
vld vld 0 {vdd}
vref vref_src 0 {vref}
rref vref_src vref 10k
vinm inm_src 0 {vth}
rinm inm_src inm 10k

*   100 us  PD released with INP below the window
*   150 us  crossing, 50 us after the release
*   200 us  PD asserted with OUT high
vpd pd 0 pwl(0 0 10u {vdd} 100u {vdd} 100.01u 0 200u 0 200.01u {vdd})
vinp inp_src 0 pwl(0 {below} 150u {below} 150.01u {cross})
rinp inp_src inp 1meg

* mode pins: code hys = 2 HYS1 + HYS0 (0 to 3), each pin tied to VDD or VSS
.param hys=0
ehys0 hys0 0 vdd 0 {hys-2*floor(hys/2)}
ehys1 hys1 0 vdd 0 {floor(hys/2)}
xdut vdd vss inp inm vref pd hys0 hys1 out duffel_trip
xload out vss vss vld vld outb sky130_fd_sc_hd__inv_1

.control
set num_threads=1

* Gear integration, because the trapezoidal rule rings in i(vdd) by about
* 1 uA peak after PD entry, around a mean of a few nA.
option method=gear

save v(pd) v(inp) v(inm) v(out) v(vdd) v(xdut.ready) i(vdd)
tran 0.1u 300u 0 0.1u
meas tran i_pd avg i(vdd) from=50u to=100u
meas tran i_on avg i(vdd) from=140u to=150u
let ipd_na = -i_pd*1e9
let idd_na = -i_on*1e9
echo "ipd_na = $&ipd_na"
echo "idd_na = $&idd_na"
write pd_wake.raw v(pd) v(inp) v(inm) v(out) v(vdd) v(xdut.ready) i(vdd)
.endc

.end
