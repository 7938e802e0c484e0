duffel-trip func: slow INP triangle across the window, twice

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

* INP sweeps at 2 mV/us once the bias has settled
vinp inp_src 0 pwl(0 {lo} 60u {lo} 160u {hi} 260u {lo} 360u {hi} 460u {lo} 480u {lo})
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
save v(inp) v(inm) v(out) v(vdd)
tran 0.1u 480u
write func.raw v(inp) v(inm) v(out) v(vdd)
.endc

.end
