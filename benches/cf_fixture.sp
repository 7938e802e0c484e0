* duffel_trip_cf with its supplies, references and FOUT load, for the oscillator's decks

.include spice/duffel_trip_cf.spice

.param vdd=1.8 vth=0.9 vref=0.4
* PD released at 40 us, and asserted again at pd_again
.param pd_again=1

* supplies and references
vdd vdd 0 {vdd}
vss vss 0 0
vld vld 0 {vdd}
vref vref_src 0 {vref}
rref vref_src vref 10k
vinm inm_src 0 {vth}
rinm inm_src inm 10k
vpd pd 0 pwl(0 {vdd} 40u {vdd} 40.01u 0 {pd_again} 0 {pd_again+10n} {vdd})

* The trapezoidal rule (ngspice's default). Under Gear, with steps at OUT's
* edges far longer than a latch's own time constant, the extracted core's mode
* latches or FIRST left their state at an OUT edge in 17 of 35 scratch runs of
* 5 to 20 ms at 10 pF (default settings, reltol 1e-4, chgtol 1e-16 or Gear of
* first order); the trapezoidal rule held them in all 7 runs of 10 ms. Gear was taken
* when FIRST was a ratioed latch that the trapezoidal rule's ringing flipped.
.option method=trap

* Steps of at most 0.1 us while HOLD falls after the release, from the
* corners of a pulse train that drives nothing, so that dt_core's mode latches
* keep code 0 as HOLD_B switches.
vguard_release guard_release 0 pulse(0 1 40u 10n 10n 40n 0.1u 500)

xdut vdd vss cs inm vref pd fout duffel_trip_cf
xload fout vss vss vld vld foutb sky130_fd_sc_hd__inv_1
