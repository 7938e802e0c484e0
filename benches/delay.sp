duffel-trip delay for steps 20 mV beyond each threshold
.include spice/duffel_trip.spice

.param vdd=1.8 vth=0.9 vref=0.4
.param low=0 high=0 overdrive=0.02

vvss vss 0 0
vvdd vdd 0 pwl(0 0 10u {vdd})
vld vld 0 {vdd}
vpd pd 0 0
vvref vref_source 0 {vref}
rref vref_source vref 10k
vinm inm_source 0 {vth}
rinm inm_source inm 10k

* The first run sweeps INP at 0.1 mV/us for the swept thresholds, and the
* second at 0.01 mV/us past each, from 5 mV short of it, for the static ones.
* The third turns both sweeps off and steps INP between levels taken from them.
.param coarse=1 fine=0 up_from=0 down_from=0 span=0.007
* overdrive in the third run alone, where both sweeps are off
.param beyond={overdrive*(1-coarse-fine)}
vcoarse inp_source slow pwl(0 {-0.1*coarse} 50u {-0.1*coarse} 2050u {0.1*coarse} 4050u {-0.1*coarse})
vfine slow step pwl(0 {-0.1*fine} 50u {-0.1*fine}
+ 60u {fine*up_from} 760u {fine*(up_from+span)}
+ 770u {fine*down_from} 1470u {fine*(down_from-span)}
+ 1480u {-0.1*fine})
vstep step 0 pwl(0 {vth+low-beyond} 60u {vth+low-beyond} 60.01u {vth+high+beyond}
+ 90u {vth+high+beyond} 90.01u {vth+low-beyond})
rinp inp_source inp 1meg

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
save v(vdd) v(inp) v(inm) v(out)

* set before the first analysis, so they live in the const plot and
* carry over from one transient to the next
let swept = 0
let found = 0
let up_from = 0
let down_from = 0
let low = 0
let high = 0
let rise_us = 1000
let fall_us = 1000

* Thresholds are read 2 us before OUT switches. The flip couples back through
* the pair's C_gd and kicks INP by several mV through its 1 MOhm source.

* swept thresholds
tran 0.1u 4055u 0 1u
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
  let up_from = upper_swept - 0.005
  let down_from = lower_swept + 0.005
  let swept = 1
end

* static thresholds
if swept
  alterparam coarse = 0
  alterparam fine = 1
  alterparam up_from = $&up_from
  alterparam down_from = $&down_from
  reset
  save v(vdd) v(inp) v(inm) v(out)
  tran 0.1u 1490u 0 1u
  let half = vecmax(v(vdd))/2
  let input = v(inp) - v(inm)
  let start = vecmax(v(out)*(time ge 45u)*(time le 61u))
  let top = vecmin(v(out)+10*((time lt 755u)+(time gt 771u)))
  let finish = vecmax(v(out)*(time ge 1465u))
  if start lt half and top gt half and finish lt half
    meas tran static_rise when v(out)=$&half rise=1 from=61u
    meas tran static_fall when v(out)=$&half fall=1 from=771u
    let static_rise = static_rise - 2u
    let static_fall = static_fall - 2u
    meas tran upper find input at=$&static_rise
    meas tran lower find input at=$&static_fall
    let low = lower
    let high = upper
    let found = 1
  end
end

* steps, overdrive beyond each static threshold
if found
  alterparam fine = 0
  alterparam low = $&low
  alterparam high = $&high
  reset
  save v(vdd) v(inp) v(inm) v(out)
  tran 0.01u 120u 0 0.05u
  let half = vecmax(v(vdd))/2
  let before = vecmax(v(out)*(time ge 55u)*(time le 60u))
  let after = vecmin(v(out)+10*((time lt 85u)+(time gt 90u)))
  let finish = vecmax(v(out)*(time ge 115u))
  if before lt half and after gt half and finish lt half
    meas tran out_rise when v(out)=$&half rise=1 from=60u
    meas tran out_fall when v(out)=$&half fall=1 from=90u
    let rise_us = 1e6*(out_rise - 60u)
    let fall_us = 1e6*(out_fall - 90u)
  end
end
print rise_us fall_us
.endc

.end
