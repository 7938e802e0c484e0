duffel-trip iq: enabled supply current with OUT low and with OUT high

.include spice/duffel_trip.spice

.param vdd=1.8 vth=0.9 vref=0.4
.param lo={vth-0.1} hi={vth+0.1}

* supplies and references
vdd vdd 0 pwl(0 0 10u {vdd})
vss vss 0 0
vld vld 0 {vdd}
vref vref_src 0 {vref}
rref vref_src vref 10k
vinm inm_src 0 {vth}
rinm inm_src inm 10k

* OUT low until 150 us, then high
vinp inp_src 0 pwl(0 {lo} 150u {lo} 150.01u {hi})
rinp inp_src inp 1meg
vpd pd 0 0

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
save v(out) v(vdd) i(vdd)
tran 0.1u 300u

* OUT state in each window
let out_low = -1
let out_high = -1
meas tran out_low max v(out) from=100u to=150u
meas tran out_high min v(out) from=250u to=300u
meas tran vdd_end find v(vdd) at=300u
if out_low < 0 or out_high < 0
  echo "iq: OUT state could not be measured"
  quit 1
end
if out_low > 0.1*vdd_end or out_high < 0.9*vdd_end
  echo "iq: OUT is not low before 150 us and high after 250 us"
  quit 1
end

* averages over 50 us
meas tran i_low avg i(vdd) from=100u to=150u
meas tran i_high avg i(vdd) from=250u to=300u
let idd_low_na = -i_low*1e9
let idd_high_na = -i_high*1e9
let idd_na = idd_low_na
if idd_high_na > idd_low_na
  let idd_na = idd_high_na
end
echo "idd_low_na = $&idd_low_na"
echo "idd_high_na = $&idd_high_na"
echo "idd_na = $&idd_na"
.endc

.end
