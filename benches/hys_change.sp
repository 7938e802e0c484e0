duffel-trip hys_change: mode pins written while the macro runs, code 0 kept until the next power-down
.include spice/duffel_trip.spice

.param vdd=1.8 vth=0.9 vref=0.4

vvss vss 0 0
vvdd vdd 0 pwl(0 0 10u {vdd})
vld vld 0 {vdd}
vpd pd 0 0
vvref vref_source 0 {vref}
rref vref_source vref 10k
vinm inm_source 0 {vth}
rinm inm_source inm 10k

* INP from INM, in V
*   60 to 815 us     code 0 window read, up to +80 mV at 0.2 mV/us, then down to -80 mV
*   830 to 1060 us   INM + 18 mV with OUT low, four writes
*   1060 to 1140 us  OUT set high at +80 mV, then INM - 18 mV
*   1140 to 1400 us  four writes again, and a last one that leaves the pins at code 3
*   1400 to 2160 us  window read again, down to -80 mV first, then up to +80 mV
vdrive drive 0 pwl(0 0.005 60u 0.005 435u 0.08 440u -0.005 815u -0.08 825u 0.018
+ 1060u 0.018 1070u 0.08 1110u 0.08 1120u -0.018
+ 1400u -0.018 1405u -0.005 1780u -0.08 1785u 0.005 2160u 0.08)
einp inp_source 0 vol='vth + v(drive)'
rinp inp_source inp 1meg

* Each group of two writes changes HYS0 and HYS1 10 us apart, in the order
* 0 to 3 HYS0 first, 3 to 0 HYS0 first, 0 to 3 HYS1 first, 3 to 0 HYS1 first,
* so the pins pass through code 1 and code 2 in turn.
vwrite0 write0 0 pwl(0 0 850u 0 850.01u 1 900u 1 900.01u 0 960u 0 960.01u 1 1010u 1 1010.01u 0
+ 1150u 0 1150.01u 1 1200u 1 1200.01u 0 1260u 0 1260.01u 1 1310u 1 1310.01u 0 1350u 0 1350.01u 1)
vwrite1 write1 0 pwl(0 0 860u 0 860.01u 1 910u 1 910.01u 0 950u 0 950.01u 1 1000u 1 1000.01u 0
+ 1160u 0 1160.01u 1 1210u 1 1210.01u 0 1250u 0 1250.01u 1 1300u 1 1300.01u 0 1360u 0 1360.01u 1)
ehys0 hys0 0 vol='v(vdd)*v(write0)'
ehys1 hys1 0 vol='v(vdd)*v(write1)'

* phase marker for the post script, not connected to the macro
vphase phase 0 pwl(0 0 60u 0 60.01u 1 830u 1 830.01u 2 1060u 2 1060.01u 3
+ 1140u 3 1140.01u 4 1400u 4 1400.01u 5)

xdut vdd vss inp inm vref pd hys0 hys1 out duffel_trip
xload out vss vss vld vld outb sky130_fd_sc_hd__inv_1

* Steps of about 0.1 us while HOLD falls after the supply ramp, set by the
* corners of a pulse train that drives nothing. With 1 us steps under Gear
* integration, a mode latch can settle in its other state in the one step in
* which HOLD_B and HOLD_D switch.
vguard_ramp guard_ramp 0 pulse(0 1 10u 10n 10n 230n 500n 70)

* Gear integration, because the trapezoidal rule rang a mode latch over in the
* step in which OUT flipped (hyst, one run over mismatch). Steps of at most
* 0.2 us throughout, because with 1 us steps latch 0 also fell over at the
* cell's flip once (hys_after_pd, code 1, ss_cold: V_L read in code 0).
.option method=gear

.control
set num_threads=1
save v(vdd) v(inp) v(inm) v(out) v(hys0) v(hys1) v(phase)
tran 0.1u 2165u 0 0.2u
write hys_change.raw v(vdd) v(inp) v(inm) v(out) v(hys0) v(hys1) v(phase)
.endc

.end
