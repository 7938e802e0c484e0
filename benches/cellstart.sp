duffel-trip cell start-up from its symmetric state
.include spice/duffel_trip.spice

.param vdd=1.8 vth=0.9 vref=0.4
.param offset=0 level=1.0

vvss vss 0 0
vvdd vdd 0 {vdd}
vld vld 0 {vdd}
vpd pd 0 0
vvref vref_source 0 {vref}
rref vref_source vref 10k
vinm inm_source 0 {vth}
rinm inm_source inm 10k
vinp inp_source 0 {vth+offset}
rinp inp_source inp 1meg

* mode pins: code hys = 2 HYS1 + HYS0 (0 to 3), each pin tied to VDD or VSS
.param hys=0
ehys0 hys0 0 vdd 0 {hys-2*floor(hys/2)}
ehys1 hys1 0 vdd 0 {floor(hys/2)}
xdut vdd vss inp inm vref pd hys0 hys1 out duffel_trip
xload out vss vss vld vld outb sky130_fd_sc_hd__inv_1

* The operating point holds both cell nodes at one level with the bias
* running, and each transient releases them at t = 0.
.ic v(xdut.xcore.a)={level} v(xdut.xcore.b)={level}

* The operating point never passes HOLD high, so it may leave the mode
* latches in either state; they start in the code of the mode pins.
.ic v(xdut.xcore.q0)={vdd*(hys-2*floor(hys/2))} v(xdut.xcore.q1)={vdd*floor(hys/2)}

.control
set num_threads=1
save v(vdd) v(out) v(xdut.xcore.a) v(xdut.xcore.b)

* set before the first analysis, so they live in the const plot and
* carry over from one transient to the next
let level = 0
let offset = 0
let sign = 1
let resolve_us = 0
let pass = 0

* symmetric level, from short runs with no input, each started from the
* mean of A and B late in the one before. The cell drifts off its symmetric
* state within a microsecond, so a longer run would read a resolved cell.
while pass lt 4
  tran 0.01u 0.2u 0 0.01u
  let level = mean((v(xdut.xcore.a)+v(xdut.xcore.b))*(time ge 0.1u))/(2*mean(time ge 0.1u))
  alterparam level = $&level
  reset
  let pass = pass + 1
end

* release with +0.5 mV and then -0.5 mV
while sign gt -2
  let offset = sign*0.5m
  alterparam offset = $&offset
  reset
  tran 0.01u 40u 0 0.05u
  let supply = vecmax(v(vdd))
  let gap = v(xdut.xcore.a) - v(xdut.xcore.b)
  let start_gap = abs(gap[0])
  let final_gap = mean(gap*(time ge 35u))/mean(time ge 35u)
  let final_out = mean(v(out)*(time ge 35u))/mean(time ge 35u)
  let time_us = 1e6*time
  * settled: OUT within 10 % of its rail and the cell nodes within 10 % of their final gap
  if sign gt 0
    let right = (final_out gt 0.9*supply) and (final_gap lt 0)
    let outside = v(out) lt 0.9*supply
  else
    let right = (final_out lt 0.1*supply) and (final_gap gt 0)
    let outside = v(out) gt 0.1*supply
  end
  let unsettled = outside or (abs(gap) lt 0.9*abs(final_gap))
  let settle_us = vecmax(time_us*unsettled)
  if start_gap gt 1m or right eq 0
    let settle_us = 1000
  end
  if settle_us gt resolve_us
    let resolve_us = settle_us
  end
  let sign = sign - 2
end
print resolve_us
.endc

.end
