duffel-trip ramp_delay: delay and overshoot for INP ramped across each static threshold
.include spice/duffel_trip.spice

* ramp rate at the INP node in mV/us
.param vdd=1.8 vth=0.9 vref=0.4 rate=1
* static thresholds at INP from INM, replaced by the measured ones before the ramps
.param vh=0.02 vl=-0.02
.param sweep_lo={vth-0.045} sweep_hi={vth+0.045}

* supplies and references
vdd vdd 0 pwl(0 0 10u {vdd})
vss vss 0 0
vld vld 0 {vdd}
vpd pd 0 0
vref vref_src 0 {vref}
rref vref_src vref 10k
vinm inm_src 0 {vth}
rinm inm_src inm 10k

* first run: V_H and V_L at 0.1 mV/us, reached quickly from INM +- 5 mV
vsweep sweep 0 pwl(0 {sweep_lo} 60u {sweep_lo} 65u {vth+0.005} 465u {sweep_hi} 470u {vth-0.005} 870u {sweep_lo})

* second run: static V_H and V_L at 0.01 mV/us, from 5 mV short of the swept ones
.param up_from=0 down_from=0 span=0.007
vfine fine 0 pwl(0 {sweep_lo} 60u {sweep_lo} 65u {vth+up_from} 765u {vth+up_from+span}
+ 775u {vth+down_from} 1475u {vth+down_from-span} 1485u {sweep_lo})

* third run: INP ramps at rate from 5 mV below V_L to 30 us of ramp past V_H,
* holds, and comes back down the same way. The source leads the node by
* rate x 1 MOhm x 10 pF, so that the node ramps at rate from the first instant.
.param slope={rate*1e3} lead={slope*10u}
.param past={0.005+slope*30u} lo={vth+vl-past} hi={vth+vh+past}
.param ramp_time={(hi-lo)/slope} up_at=60u down_at={up_at+ramp_time+20u}
.csparam ramp_rate={rate}
vramp ramp 0 pwl(0 {lo} {up_at} {lo} {up_at+10n} {lo+lead} {up_at+ramp_time} {hi+lead}
+ {up_at+ramp_time+10n} {hi} {down_at} {hi} {down_at+10n} {hi-lead} {down_at+ramp_time} {lo-lead}
+ {down_at+ramp_time+10n} {lo})

* bench switch between the three runs
.param stage=0
einp inp_src 0 vol='stage > 1.5 ? v(ramp) : (stage > 0.5 ? v(fine) : v(sweep))'
rinp inp_src inp 1meg
cinp inp vss 10p

* Steps of at most 0.1 us while HOLD falls after the supply ramp, from the
* corners of a pulse train that drives nothing. In a longer step a mode latch
* can land in its other state as HOLD_B switches, and the run reads another
* code's window.
vguard_ramp guard_ramp 0 pulse(0 1 10u 10n 10n 40n 0.1u 500)

* mode pins: code hys = 2 HYS1 + HYS0 (0 to 3), each pin tied to VDD or VSS
.param hys=0
ehys0 hys0 0 vdd 0 {hys-2*floor(hys/2)}
ehys1 hys1 0 vdd 0 {floor(hys/2)}
xdut vdd vss inp inm vref pd hys0 hys1 out duffel_trip
xload out vss vss vld vld outb sky130_fd_sc_hd__inv_1

.control
set num_threads=1

* made before the first analysis, in the const plot, so that every transient sees them
let vh = 0
let vl = 0
let ramp_time = 0
let up_at = 60e-6
let down_at = 0
let stop = 0

save v(inp) v(inm) v(out) v(vdd)

* Thresholds are read 2 us before OUT switches, ahead of the kick that the
* flip couples back into INP through the pair's C_gd.

* swept thresholds
tran 0.1u 870u 0 1u
meas tran vdd_end find v(vdd) at=870u
let half = vdd_end/2
let t_h = -1
let t_l = -1
meas tran t_h when v(out)=$&half rise=1 from=60u
meas tran t_l when v(out)=$&half fall=1 from=465u
if t_h < 0 or t_l < 0
  echo "ramp_delay: OUT did not switch during the threshold sweep"
  quit 1
end
let t_h = t_h - 2u
let t_l = t_l - 2u
meas tran inp_h find v(inp) at=$&t_h
meas tran inm_h find v(inm) at=$&t_h
meas tran inp_l find v(inp) at=$&t_l
meas tran inm_l find v(inm) at=$&t_l
let up_from = inp_h - inm_h - 0.005
let down_from = inp_l - inm_l + 0.005

* static thresholds
alterparam up_from = $&up_from
alterparam down_from = $&down_from
alterparam stage = 1
reset
save v(inp) v(inm) v(out) v(vdd)
tran 0.1u 1490u 0 1u
meas tran vdd_end find v(vdd) at=1490u
let half = vdd_end/2
let t_h = -1
let t_l = -1
meas tran t_h when v(out)=$&half rise=1 from=60u
meas tran t_l when v(out)=$&half fall=1 from=765u
if t_h lt 66e-6 or t_h gt 765e-6 or t_l lt 776e-6 or t_l gt 1475e-6
  echo "ramp_delay: OUT did not switch inside the slow sweeps"
  quit 1
end
let t_h = t_h - 2u
let t_l = t_l - 2u
meas tran inp_h find v(inp) at=$&t_h
meas tran inm_h find v(inm) at=$&t_h
meas tran inp_l find v(inp) at=$&t_l
meas tran inm_l find v(inm) at=$&t_l
let vh = inp_h - inm_h
let vl = inp_l - inm_l
let vh_mv = vh*1e3
let vl_mv = vl*1e3
echo "vh_mv = $&vh_mv"
echo "vl_mv = $&vl_mv"

* ramps
alterparam vh = $&vh
alterparam vl = $&vl
alterparam stage = 2
reset
save v(inp) v(inm) v(out) v(vdd)
* times of the ramps as the netlist's parameters set them
let slope = ramp_rate*1e3
let past = 0.005 + slope*30e-6
let ramp_time = (vh - vl + 2*past)/slope
let down_at = up_at + ramp_time + 20e-6
let stop = down_at + ramp_time + 20e-6
tran 0.01u $&stop 0 0.05u
meas tran vdd_end find v(vdd) at=$&stop
let half = vdd_end/2
let input = v(inp) - v(inm)

* OUT low before the up ramp and high before the down ramp, each edge inside its own ramp
meas tran out_up find v(out) at=$&up_at
meas tran out_down find v(out) at=$&down_at
if out_up gt 0.1*vdd_end or out_down lt 0.9*vdd_end
  echo "ramp_delay: OUT was not settled before a ramp"
  quit 1
end
let up_end = up_at + ramp_time
let down_end = down_at + ramp_time
let t_cross_rise = -1
let t_out_rise = -1
let t_cross_fall = -1
let t_out_fall = -1
meas tran t_cross_rise when input=$&vh rise=1 from=$&up_at to=$&up_end
meas tran t_out_rise when v(out)=$&half rise=1 from=$&up_at to=$&up_end
meas tran t_cross_fall when input=$&vl fall=1 from=$&down_at to=$&down_end
meas tran t_out_fall when v(out)=$&half fall=1 from=$&down_at to=$&down_end
if t_cross_rise < 0 or t_out_rise < 0 or t_cross_fall < 0 or t_out_fall < 0
  echo "ramp_delay: a threshold or an OUT edge is missing from its ramp"
  quit 1
end

* slope at the node over the 4 us before each crossing
let t_before = t_cross_rise - 4u
meas tran inp_before find v(inp) at=$&t_before
meas tran inp_cross find v(inp) at=$&t_cross_rise
let rise_slope_mv_us = (inp_cross - inp_before)*1e3/4
let t_before = t_cross_fall - 4u
meas tran inp_before find v(inp) at=$&t_before
meas tran inp_cross find v(inp) at=$&t_cross_fall
let fall_slope_mv_us = (inp_before - inp_cross)*1e3/4

let rise_us = (t_out_rise - t_cross_rise)*1e6
let fall_us = (t_out_fall - t_cross_fall)*1e6
let rise_overshoot_mv = rise_slope_mv_us*rise_us
let fall_overshoot_mv = fall_slope_mv_us*fall_us
echo "rise_us = $&rise_us"
echo "fall_us = $&fall_us"
echo "rise_overshoot_mv = $&rise_overshoot_mv"
echo "fall_overshoot_mv = $&fall_overshoot_mv"
echo "rise_slope_mv_us = $&rise_slope_mv_us"
echo "fall_slope_mv_us = $&fall_slope_mv_us"
.endc

.end
