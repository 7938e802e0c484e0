duffel-trip pd: supply current with PD asserted, VREF and inputs applied

.include spice/duffel_trip.spice

.param vdd=1.8 vth=0.9 vref=0.4
.param hi={vth+0.1}

* supplies and references
vdd vdd 0 pwl(0 0 10u {vdd})
vss vss 0 0
vld vld 0 {vdd}
vref vref_src 0 {vref}
rref vref_src vref 10k
vinm inm_src 0 {vth}
rinm inm_src inm 10k

* OUT high when PD is asserted at 100 us
vinp inp_src 0 {hi}
rinp inp_src inp 1meg
vpd pd 0 pwl(0 0 100u 0 100.01u {vdd})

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

* OUT high before PD, low in PD
let out_before = -1
let out_pd = -1
meas tran out_before find v(out) at=100u
meas tran out_pd max v(out) from=150u to=300u
meas tran vdd_end find v(vdd) at=300u
if out_before < 0 or out_pd < 0
  echo "pd: OUT state could not be measured"
  quit 1
end
if out_before < 0.9*vdd_end
  echo "pd: OUT was not high before power-down"
  quit 1
end
let out_pd_pct = out_pd/vdd_end*100
echo "out_pd_pct = $&out_pd_pct"

* leakage after 100 us in power-down
meas tran i_pd avg i(vdd) from=200u to=300u
let ipd_na = -i_pd*1e9
echo "ipd_na = $&ipd_na"
.endc

.end
