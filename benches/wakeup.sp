duffel-trip wakeup: wake-up time after PD release and PD entry time

.include spice/duffel_trip.spice

.param vdd=1.8 vth=0.9 vref=0.4
.param stage=0
* thresholds at INP from INM, replaced by the measured static ones
.param vh=0.02 vl=-0.02
.param below={vth+vl-0.05} cross={vth+vh+0.02}
* INP rests at sweep_lo, and the swept runs reach INM +- 80 mV for code 3's window
.param sweep_lo={vth-0.045} reach=0.08

* release runs: PD released at 10 us, the crossing crossing_wait later,
* PD asserted again 10 us after the crossing
.param released=10u crossing_wait=50u
.param crossing={released+crossing_wait} entry={released+crossing_wait+10u}

* supplies and references, ramped for the threshold runs and steady from the
* PD operating point for the release runs
.param vdd_start={stage > 1.5 ? vdd : 0}
vdd vdd 0 pwl(0 {vdd_start} 10u {vdd})
vss vss 0 0
vld vld 0 {vdd}
vref vref_src 0 {vref}
rref vref_src vref 10k
vinm inm_src 0 {vth}
rinm inm_src inm 10k

* first run: swept V_H and V_L at 0.1 mV/us, from INM +- 5 mV
vsweep sweep 0 pwl(0 {sweep_lo} 60u {sweep_lo} 65u {vth+0.005} 815u {vth+reach} 820u {vth-0.005} 1570u {vth-reach})

* second run: static V_H and V_L at 0.01 mV/us, from 5 mV short of the swept ones
.param up_from=0 down_from=0 span=0.007
vfine fine 0 pwl(0 {sweep_lo} 60u {sweep_lo} 65u {vth+up_from} 765u {vth+up_from+span}
+ 775u {vth+down_from} 1475u {vth+down_from-span} 1485u {sweep_lo})

* release runs: INP 50 mV below V_L, then a crossing to V_H + 20 mV
vstep step 0 pwl(0 {below} {crossing} {below} {crossing+10n} {cross})
vpdwave pdwave 0 pwl(0 {vdd} {released} {vdd} {released+10n} 0 {entry} 0 {entry+10n} {vdd})

einp inp_src 0 vol='stage > 1.5 ? v(step) : (stage > 0.5 ? v(fine) : v(sweep))'
epd pd 0 vol='stage > 1.5 ? v(pdwave) : 0'
rinp inp_src inp 1meg

* Steps of at most 0.1 us while HOLD falls after the supply ramp, from the
* corners of a pulse train that drives nothing. In a longer step a mode latch
* can land in its other state as HOLD_B switches, and the run reads another
* code's window.
* and after the release
vguard_ramp guard_ramp 0 pulse(0 1 10u 10n 10n 40n 0.1u 500)
vguard_release guard_release 0 pulse(0 1 {released} 10n 10n 40n 0.1u 500)

* mode pins: code hys = 2 HYS1 + HYS0 (0 to 3), each pin tied to VDD or VSS
.param hys=0
ehys0 hys0 0 vdd 0 {hys-2*floor(hys/2)}
ehys1 hys1 0 vdd 0 {floor(hys/2)}
xdut vdd vss inp inm vref pd hys0 hys1 out duffel_trip
xload out vss vss vld vld outb sky130_fd_sc_hd__inv_1

.control
set num_threads=1

* made before the first analysis, so they carry over from run to run
let found = 0
let up_from = 0
let down_from = 0
let vh_mv = 0
let vl_mv = 0
let earliest = 0
let latest = 50e-6
let crossing_wait = 50e-6
let run = 0
let crossing = 0
let tran_end = 0
let entry = 0
let detected = 0
let delay_us = 0

* an OUT that never switches leaves these failing
let wake_us = 1000
let pd_entry_us = 1000

* Thresholds are read 2 us before OUT switches. The flip couples back through
* the pair's C_gd and kicks INP by several mV through its 1 MOhm source.

* swept thresholds
save v(vdd) v(inp) v(inm) v(out)
tran 0.1u 1570u 0 1u
let half = vecmax(v(vdd))/2
let input = v(inp) - v(inm)
let start = vecmax(v(out)*(time ge 55u)*(time le 65u))
let top = vecmin(v(out)+10*((time lt 810u)+(time gt 820u)))
let finish = vecmax(v(out)*(time ge 1565u))
if start lt half and top gt half and finish lt half
  meas tran swept_rise when v(out)=$&half rise=1 from=65u
  meas tran swept_fall when v(out)=$&half fall=1 from=820u
  let swept_rise = swept_rise - 2u
  let swept_fall = swept_fall - 2u
  meas tran upper_swept find input at=$&swept_rise
  meas tran lower_swept find input at=$&swept_fall
  let up_from = upper_swept - 0.005
  let down_from = lower_swept + 0.005
  let found = 1
end

* Static thresholds, as in delay and wake: the crossing then lies 20 mV past
* the fold itself, the case that the delay limit is set for, and not past a
* swept threshold that overstates the window by a few tenths of a mV.
if found
  let found = 0
  alterparam up_from = $&up_from
  alterparam down_from = $&down_from
  alterparam stage = 1
  reset
  save v(vdd) v(inp) v(inm) v(out)
  tran 0.1u 1490u 0 1u
  let half = vecmax(v(vdd))/2
  let input = v(inp) - v(inm)
  let start = vecmax(v(out)*(time ge 55u)*(time le 65u))
  let top = vecmin(v(out)+10*((time lt 760u)+(time gt 775u)))
  let finish = vecmax(v(out)*(time ge 1480u))
  if start lt half and top gt half and finish lt half
    meas tran static_rise when v(out)=$&half rise=1 from=65u
    meas tran static_fall when v(out)=$&half fall=1 from=775u
    let static_rise = static_rise - 2u
    let static_fall = static_fall - 2u
    meas tran upper find input at=$&static_rise
    meas tran lower find input at=$&static_fall
    let vh_mv = 1000*upper
    let vl_mv = 1000*lower
    let found = 1
  end
end
if found eq 0
  echo "wakeup: OUT did not switch in the threshold sweeps"
end

* Bisection over the crossing time. The first run applies the crossing 50 us
* after release and must detect it, and each later run halves the bracket
* between the latest crossing missed and the earliest one detected. wake_us is
* the earliest detected, so it reads at most 0.2 us late.
if found
  let vh_new = vh_mv/1000
  let vl_new = vl_mv/1000
  alterparam vh = $&vh_new
  alterparam vl = $&vl_new
  alterparam stage = 2
  repeat 9
    alterparam crossing_wait = $&crossing_wait
    reset
    save v(vdd) v(pd) v(out)
    let crossing = 10e-6 + crossing_wait
    let tran_end = crossing + 6e-6
    if run eq 0
      let tran_end = crossing + 15e-6
    end
    tran 0.01u $&tran_end 0 0.05u

    * low from the start until the crossing, past VDD/2 within 5 us of it
    let supply = vecmax(v(vdd))
    let half = supply/2
    let early = vecmax(v(out)*(time le crossing))
    let late = vecmax(v(out)*(time ge crossing)*(time le crossing + 6e-6))
    let detected = 0
    let delay_us = 1000
    if early lt 0.1*supply and late gt half
      meas tran out_rise when v(out)=$&half rise=1 from=$&crossing
      let delay_us = (out_rise - crossing)*1e6
      if delay_us le 5
        let detected = 1
      end
    end
    let wait_us = crossing_wait*1e6
    echo "wakeup: crossing $&wait_us us after release, delay $&delay_us us, detected $&detected"

    * PD entry with OUT high and INP above V_H, in the first run only
    if run eq 0
      let entry = crossing + 10e-6
      let high = vecmin(v(out)+10*((time lt entry - 2e-6)+(time gt entry)))
      let low = vecmin(v(out)+10*(time lt entry))
      if high gt 0.9*supply and low lt 0.1*supply
        let tenth = supply/10
        let pd_from = entry - 1e-6
        meas tran pd_rise when v(pd)=$&half rise=1 from=$&pd_from
        meas tran out_low when v(out)=$&tenth fall=1 from=$&entry
        let pd_entry_us = (out_low - pd_rise)*1e6
      else
        echo "wakeup: OUT was not high before PD entry or did not fall after it"
      end
      if detected eq 0
        echo "wakeup: a crossing 50 us after release was not detected"
        break
      end
    else
      if detected
        let latest = crossing_wait
      else
        let earliest = crossing_wait
      end
    end
    let run = run + 1
    let crossing_wait = (earliest + latest)/2
  end
  if run eq 9
    let wake_us = latest*1e6
  end
end

echo "vh_mv = $&vh_mv"
echo "vl_mv = $&vl_mv"
echo "wake_us = $&wake_us"
echo "pd_entry_us = $&pd_entry_us"
.endc

.end
