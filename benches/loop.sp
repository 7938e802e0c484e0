duffel-trip loop: phase margin of the bias loop

.include spice/duffel_trip.spice

.param vdd=1.8 vth=0.9 vref=0.4
.param below={vth-0.1}

* supplies and references; the DC values set the AC operating point
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vss vss 0 0
vld vld 0 {vdd}
vref vref_src 0 dc {vref} ac 1
rref vref_src vref 10k
vinm inm_src 0 {vth}
rinm inm_src inm 10k
vinp inp_src 0 {below}
rinp inp_src inp 1meg
vpd pd 0 0

* mode pins: code hys = 2 HYS1 + HYS0 (0 to 3), each pin tied to VDD or VSS
.param hys=0
ehys0 hys0 0 vdd 0 {hys-2*floor(hys/2)}
ehys1 hys1 0 vdd 0 {floor(hys/2)}
xdut vdd vss inp inm vref pd hys0 hys1 out duffel_trip
xload out vss vss vld vld outb sky130_fd_sc_hd__inv_1

* start-up leg current, read through a copy of the stack's last device held
* at the voltages of its two nodes, because the extraction renumbers devices
eleg_source leg_source 0 xdut.xbias.leg6 0 1
eleg_drain leg_drain 0 xdut.xbias.leg7 0 1
vleg leg_source leg_copy 0
xleg_copy leg_drain vss leg_copy vdd sky130_fd_pr__pfet_01v8 l=20 w=0.55 nf=1
+ ad=0.1595 as=0.1595 pd=1.68 ps=1.68 nrd=0.527 nrs=0.527 mult=1

* Gear integration, because the trapezoidal rule leaves the copy's charge
* ringing by tens of nA once the stack floats.
.option method=gear

* The operating point never passes HOLD high, so it may leave the mode
* latches in either state; they start in the code of the mode pins.
.ic v(xdut.xcore.q0)={vdd*(hys-2*floor(hys/2))} v(xdut.xcore.q1)={vdd*floor(hys/2)}

.control
set num_threads=1
save v(vref) v(xdut.xbias.vr) v(xdut.xbias.g) i(vleg)

* operating point reached from a supply ramp
tran 0.1u 60u
meas tran vr_ramp avg v(xdut.xbias.vr) from=55u to=60u
meas tran vref_ramp avg v(vref) from=55u to=60u
meas tran leg_ramp avg i(vleg) from=55u to=60u
let vr_error_pct = (vr_ramp - vref_ramp)/vref_ramp*100
let leg_na = abs(leg_ramp)*1e9
echo "vr_error_pct = $&vr_error_pct"
echo "leg_na = $&leg_na"
let ramp_ok = 1
if abs(vr_error_pct) > 2
  let ramp_ok = 0
end
if leg_na > 1
  let ramp_ok = 0
end

* values are carried as variables, because every analysis opens a new plot
set vr_ramp = $&vr_ramp
set ramp_ok = $&ramp_ok

* the AC analysis linearises around the DC solution, which must be the same state
op
let vr_op = v(xdut.xbias.vr)
let vref_op = v(vref)
let leg_op = abs(i(vleg))
let op_shift_mv = abs(vr_op - $vr_ramp)*1e3
echo "op_shift_mv = $&op_shift_mv"
let op_ok = $ramp_ok
if abs(vr_op - vref_op) > 0.02*vref_op
  let op_ok = 0
end
if leg_op > 1e-9
  let op_ok = 0
end
if op_shift_mv > 2
  let op_ok = 0
end
echo "op_ok = $&op_ok"
set op_ok = $&op_ok

* closed loop T = VR/VREF gives the loop gain T/(1 - T)
ac dec 50 10 100meg
let closed = v(xdut.xbias.vr)/v(vref)
let gain = closed/(1 - closed)
let gain_mag = mag(gain)
let gain_deg = 180/pi*cph(gain)
let follower = mag(v(xdut.xbias.vr)/v(xdut.xbias.g))
let ota_gain = gain_mag[0]/follower[0]
echo "ota_gain = $&ota_gain"

let unity = -1
meas ac unity when gain_mag=1 fall=1
let pm = 0
if unity > 0
  meas ac unity_deg find gain_deg at=$&unity
  let pm = 180 + unity_deg
  let unity_khz = unity/1e3
  echo "unity_khz = $&unity_khz"
else
  echo "loop: the loop gain has no unity crossing"
end
if $op_ok < 1
  echo "loop: operating point wrong, margin not credited"
  let pm = 0
end
echo "pm_deg = $&pm"
.endc

.end
