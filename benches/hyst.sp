duffel-trip hysteresis window at the INP pin
.include spice/duffel_trip.spice

.param vdd=1.8 vth=0.9 vref=0.4
.param coarse=1 fine=0 up_from=0 down_from=0 span=0.007

vvss vss 0 0
vvdd vdd 0 pwl(0 0 10u {vdd})
vld vld 0 {vdd}
vpd pd 0 0
vvref vref_source 0 {vref}
rref vref_source vref 10k
vinm inm_source 0 {vth}
rinm inm_source inm 10k

* first run: 0.1 mV/us triangle across INM +- 100 mV, after the bias has settled
vcoarse inp_source step pwl(0 {-0.1*coarse} 50u {-0.1*coarse} 2050u {0.1*coarse} 4050u {-0.1*coarse})

* second run: 0.01 mV/us past each threshold, reached quickly from 5 mV short of the swept one
vfine step 0 pwl(0 {vth-0.1*fine} 50u {vth-0.1*fine}
+ 60u {vth+fine*up_from} 760u {vth+fine*(up_from+span)}
+ 770u {vth+fine*down_from} 1470u {vth+fine*(down_from-span)}
+ 1480u {vth-0.1*fine})
rinp inp_source inp 1meg

* mode pins: code hys = 2 HYS1 + HYS0 (0 to 3), each pin tied to VDD or VSS
.param hys=0
ehys0 hys0 0 vdd 0 {hys-2*floor(hys/2)}
ehys1 hys1 0 vdd 0 {floor(hys/2)}
xdut vdd vss inp inm vref pd hys0 hys1 out duffel_trip
xload out vss vss vld vld outb sky130_fd_sc_hd__inv_1

* Steps of at most 0.1 us while HOLD falls after the supply ramp, from the
* corners of a pulse train that drives nothing. In a longer step a mode latch
* can land in its other state as HOLD_B switches, and the run reads another
* code's window (code 2 for code 3 once at tt, 27 C, with 0.33 us steps).
vguard_ramp guard_ramp 0 pulse(0 1 10u 10n 10n 40n 0.1u 500)

.control
set num_threads=1

* carried from one run to the next, so made before the first
let swept = 0
let found = 0
let attempts = 0
let step = 1e-6
let up_from = 0
let down_from = 0
let width_swept_mv = 0

* an OUT that never switches gives a failing width and centre
let vh_mv = 0
let vl_mv = 0
let width_mv = 0
let centre_mv = 1000

* Thresholds are read 2 us before OUT switches. The flip couples back through
* the pair's C_gd and kicks INP by several mV through its 1 MOhm source.

* A Newton step at the cell's flip can land a mode latch in its other state,
* about one run in a hundred over mismatch, and the sweep then reads another
* code's window. Runs that do not read a consistent window are made once more
* with 0.5 us steps, and attempts says how many pairs of runs it took.
while found eq 0 and attempts lt 2
  if attempts gt 0
    alterparam coarse = 1
    alterparam fine = 0
    reset
  end
  let attempts = attempts + 1
  let swept = 0

  * swept thresholds
  save v(vdd) v(inp) v(inm) v(out)
  tran 0.1u 4055u 0 $&step
  let half = vecmax(v(vdd))/2
  let input = v(inp) - v(inm)
  let start = vecmax(v(out)*(time ge 45u)*(time le 50u))
  let top = vecmin(v(out)+10*((time lt 2045u)+(time gt 2050u)))
  let finish = vecmax(v(out)*(time ge 4050u))
  if start lt half and top gt half and finish lt half
    meas tran swept_rise when v(out)=$&half rise=1 from=50u
    meas tran swept_fall when v(out)=$&half fall=1 from=2050u
    let swept_rise = swept_rise - 2u
    let swept_fall = swept_fall - 2u
    meas tran upper_swept find input at=$&swept_rise
    meas tran lower_swept find input at=$&swept_fall
    let width_swept_mv = 1000*(upper_swept - lower_swept)
    let up_from = upper_swept - 0.005
    let down_from = lower_swept + 0.005
    let swept = 1
  end

  * Static thresholds. Each fine ramp starts 5 mV short of the swept
  * threshold, so a flip in its first 100 us (1 mV) is not a static one.
  if swept
    alterparam coarse = 0
    alterparam fine = 1
    alterparam up_from = $&up_from
    alterparam down_from = $&down_from
    reset
    save v(vdd) v(inp) v(inm) v(out)
    tran 0.1u 1490u 0 $&step
    let half = vecmax(v(vdd))/2
    let input = v(inp) - v(inm)
    let start = vecmax(v(out)*(time ge 45u)*(time le 161u))
    let top = vecmin(v(out)+10*((time lt 755u)+(time gt 871u)))
    let finish = vecmax(v(out)*(time ge 1465u))
    if start lt half and top gt half and finish lt half
      meas tran static_rise when v(out)=$&half rise=1 from=161u
      meas tran static_fall when v(out)=$&half fall=1 from=871u
      let static_rise = static_rise - 2u
      let static_fall = static_fall - 2u
      meas tran upper find input at=$&static_rise
      meas tran lower find input at=$&static_fall
      let vh_mv = 1000*upper
      let vl_mv = 1000*lower
      let width_mv = vh_mv - vl_mv
      let centre_mv = (vh_mv + vl_mv)/2
      let found = 1
    end
  end
  let step = 0.5e-6
end
print vh_mv vl_mv width_mv centre_mv width_swept_mv attempts
.endc

.end
