duffel-trip hys_after_pd: mode code written during power-down, its window read after the release
.include spice/duffel_trip.spice

.param vdd=1.8 vth=0.9 vref=0.4
* code written during PD, 2 HYS1 + HYS0; the macro powers up in code 0
.param hys=0

vvss vss 0 0
vvdd vdd 0 pwl(0 0 10u {vdd})
vld vld 0 {vdd}
vvref vref_source 0 {vref}
rref vref_source vref 10k
vinm inm_source 0 {vth}
rinm inm_source inm 10k

* INP from INM, in V
*   0 to 100 us     INM + 80 mV, OUT high in code 0
*   100 to 300 us   PD asserted, HYS0 written at 150 us and HYS1 at 160 us, INP to INM + 5 mV
*   300 to 400 us   released inside every window, OUT must stay low
*   400 to 1155 us  window read, up to +80 mV at 0.2 mV/us, then down to -80 mV
vdrive drive 0 pwl(0 0.08 200u 0.08 210u 0.005 400u 0.005 775u 0.08 780u -0.005 1155u -0.08)
einp inp_source 0 vol='vth + v(drive)'
rinp inp_source inp 1meg
vpd pd_level 0 pwl(0 0 100u 0 100.01u 1 300u 1 300.01u 0)
epd pd 0 vol='v(vdd)*v(pd_level)'

vwrite0 write0 0 pwl(0 0 150u 0 150.01u {hys-2*floor(hys/2)})
vwrite1 write1 0 pwl(0 0 160u 0 160.01u {floor(hys/2)})
ehys0 hys0 0 vol='v(vdd)*v(write0)'
ehys1 hys1 0 vol='v(vdd)*v(write1)'

* phase marker for the post script, not connected to the macro
vphase phase 0 pwl(0 0 60u 0 60.01u 1 100u 1 100.01u 2 300u 2 300.01u 3 400u 3 400.01u 4)

xdut vdd vss inp inm vref pd hys0 hys1 out duffel_trip
xload out vss vss vld vld outb sky130_fd_sc_hd__inv_1

* Steps of about 0.1 us while HOLD falls, after the supply ramp and after the
* release, set by the corners of a pulse train that drives nothing. With 1 us
* steps under Gear integration, latch 0 settled in its other state in the one
* step in which HOLD_B and HOLD_D switched, and code 1 read as code 0.
vguard_ramp guard_ramp 0 pulse(0 1 10u 10n 10n 230n 500n 70)
vguard_release guard_release 0 pulse(0 1 300u 10n 10n 230n 500n 70)

* Gear integration, because the trapezoidal rule rang a mode latch over in the
* step in which OUT flipped (hyst, one run over mismatch). Steps of at most
* 0.2 us throughout, because with 1 us steps latch 0 also fell over at the
* cell's flip once (hys_after_pd, code 1, ss_cold: V_L read in code 0).
.option method=gear

.control
set num_threads=1
save v(vdd) v(inp) v(inm) v(out) v(pd) v(hys0) v(hys1) v(phase)
tran 0.1u 1160u 0 0.2u
write hys_after_pd.raw v(vdd) v(inp) v(inm) v(out) v(pd) v(hys0) v(hys1) v(phase)
.endc

.end
