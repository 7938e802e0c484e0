duffel-trip wake: PD release below the window and inside it

.include spice/duffel_trip.spice

.param vdd=1.8 vth=0.9 vref=0.4
* thresholds at INP from INM, replaced by the measured ones before the second run
.param vh=0.02 vl=-0.02
.param below={vth+vl-0.05} cross={vth+vh+0.02} inside={vth+vh-0.01}
* INP rests at sweep_lo, and the swept runs reach INM +- 80 mV for code 3's window
.param sweep_lo={vth-0.045} reach=0.08

* supplies and references
vdd vdd 0 pwl(0 0 10u {vdd})
vss vss 0 0
vld vld 0 {vdd}
vref vref_src 0 {vref}
rref vref_src vref 10k
vinm inm_src 0 {vth}
rinm inm_src inm 10k

* first run, PD low: V_H and V_L at 0.1 mV/us, reached quickly from INM +- 5 mV
* because a faster sweep reads the window several mV wide
vsweep sweep 0 pwl(0 {sweep_lo} 60u {sweep_lo} 65u {vth+0.005} 815u {vth+reach} 820u {vth-0.005} 1570u {vth-reach})

* second run, PD low: static V_H and V_L at 0.01 mV/us, from 5 mV short of the swept ones
.param up_from=0 down_from=0 span=0.007
vfine fine 0 pwl(0 {sweep_lo} 60u {sweep_lo} 65u {vth+up_from} 765u {vth+up_from+span}
+ 775u {vth+down_from} 1475u {vth+down_from-span} 1485u {sweep_lo})

* third run
*   60 to 160 us   PD pulse with INP 50 mV below V_L
*   210 us         crossing to V_H + 20 mV
*   260 us         INP back inside the window at V_H - 10 mV, OUT stays high
*   300 to 400 us  PD pulse, then OUT must stay low
*   520 us         crossing again, back inside at 560 us, OUT high
*   600 to 2600 us PD held for 2 ms, as between frames, then OUT must stay low
vstep step 0 pwl(0 {below} 210u {below} 210.01u {cross} 260u {cross} 260.01u {inside}
+ 520u {inside} 520.01u {cross} 560u {cross} 560.01u {inside})
vpdwave pdwave 0 pwl(0 0 60u 0 60.01u {vdd} 160u {vdd} 160.01u 0 300u 0 300.01u {vdd} 400u {vdd} 400.01u 0
+ 600u 0 600.01u {vdd} 2600u {vdd} 2600.01u 0)

* bench switch between the three runs
.param stage=0
einp inp_src 0 vol='stage > 1.5 ? v(step) : (stage > 0.5 ? v(fine) : v(sweep))'
epd pd 0 vol='stage > 1.5 ? v(pdwave) : 0'
rinp inp_src inp 1meg

* Steps of at most 0.1 us while HOLD falls after the supply ramp, from the
* corners of a pulse train that drives nothing. In a longer step a mode latch
* can land in its other state as HOLD_B switches, and the run reads another
* code's window.
* and after each release of the third run
vguard_ramp guard_ramp 0 pulse(0 1 10u 10n 10n 40n 0.1u 500)
vguard_160 guard_160 0 pulse(0 1 160u 10n 10n 40n 0.1u 500)
vguard_400 guard_400 0 pulse(0 1 400u 10n 10n 40n 0.1u 500)
vguard_2600 guard_2600 0 pulse(0 1 2600u 10n 10n 40n 0.1u 500)

* mode pins: code hys = 2 HYS1 + HYS0 (0 to 3), each pin tied to VDD or VSS
.param hys=0
ehys0 hys0 0 vdd 0 {hys-2*floor(hys/2)}
ehys1 hys1 0 vdd 0 {floor(hys/2)}
xdut vdd vss inp inm vref pd hys0 hys1 out duffel_trip
xload out vss vss vld vld outb sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(inp) v(inm) v(out) v(vdd)

* Thresholds are read 2 us before OUT switches. The flip couples back through
* the pair's C_gd and kicks INP by several mV through its 1 MOhm source.

* swept thresholds
tran 0.1u 1570u 0 1u
meas tran vdd_end find v(vdd) at=1560u
let half = vdd_end/2
let t_h = -1
let t_l = -1
meas tran t_h when v(out)=$&half rise=1 from=60u
meas tran t_l when v(out)=$&half fall=1 from=815u
if t_h < 0 or t_l < 0
  echo "wake: OUT did not switch during the threshold sweep"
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
  echo "wake: OUT did not switch inside the slow sweeps"
  quit 1
end
let t_h = t_h - 2u
let t_l = t_l - 2u
meas tran inp_h find v(inp) at=$&t_h
meas tran inm_h find v(inm) at=$&t_h
meas tran inp_l find v(inp) at=$&t_l
meas tran inm_l find v(inm) at=$&t_l
let vh_mv = (inp_h - inm_h)*1e3
let vl_mv = (inp_l - inm_l)*1e3
echo "vh_mv = $&vh_mv"
echo "vl_mv = $&vl_mv"

* release and crossing
let vh_new = vh_mv/1e3
let vl_new = vl_mv/1e3
alterparam vh = $&vh_new
alterparam vl = $&vl_new
alterparam stage = 2
reset
save v(inp) v(inm) v(out) v(vdd)
tran 0.1u 2720u
meas tran vdd_end find v(vdd) at=2720u
let half = vdd_end/2

meas tran below_peak max v(out) from=160u to=210u
let out_peak_pct = below_peak/vdd_end*100
echo "out_peak_pct = $&out_peak_pct"

let t_detect = -1
meas tran t_detect when v(out)=$&half rise=1 from=210u to=260u
let detect = 0
if t_detect > 0
  if t_detect - 210e-6 <= 5e-6
    let detect = 1
  end
end
echo "detect = $&detect"

* inside the window, OUT high before each pulse
let out_before = -1
let out_before_long = -1
meas tran out_before min v(out) from=280u to=300u
meas tran out_before_long min v(out) from=580u to=600u
if out_before < 0.9*vdd_end or out_before_long < 0.9*vdd_end
  echo "wake: OUT was not high before an in-window pulse"
  quit 1
end
meas tran short_peak max v(out) from=400u to=520u
meas tran long_peak max v(out) from=2600u to=2720u
let window_short_pct = short_peak/vdd_end*100
let window_long_pct = long_peak/vdd_end*100
let window_peak_pct = window_short_pct
if window_long_pct > window_short_pct
  let window_peak_pct = window_long_pct
end
echo "window_short_pct = $&window_short_pct"
echo "window_long_pct = $&window_long_pct"
echo "window_peak_pct = $&window_peak_pct"
.endc

.end
