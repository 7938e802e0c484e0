duffel-trip records_chatter: slow INP ramp across the window with seeded noise, on the model

* The record is too long for the transistors, so it runs on the Verilog-A
* model at the wrapper's defaults, which are the fit at tt.
.include spice/duffel_trip_model.spice

* Unit Gaussian noise (1 V rms over its samples, one every 10 us, source
* vnoise on node unit), written by python -m duffel_trip.records before the
* run because trnoise cannot be seeded.
.include build/records/chatter_noise.spice

.param vdd=1.8 vth=0.9 vref=0.4 noise_mv=0

* supplies and references
vdd vdd 0 pwl(0 0 10u {vdd})
vss vss 0 0
vld vld 0 {vdd}
vref vref_src 0 {vref}
rref vref_src vref 10k
vinm inm_src 0 {vth}
rinm inm_src inm 10k

* PD released with INP below the window
vpd pd 0 pwl(0 {vdd} 20u {vdd} 20.01u 0)

* INM +- 50 mV, up in 10 ms and down in 10 ms, with noise_mv rms on top
vramp ramp 0 pwl(0 {vth-0.05} 50u {vth-0.05} 10.05m {vth+0.05} 20.05m {vth-0.05} 20.1m {vth-0.05})
enoise inp_src ramp unit 0 {noise_mv*1e-3}
rinp inp_src inp 1meg

* mode pins: code hys = 2 HYS1 + HYS0 (0 to 3), each pin tied to VDD or VSS
.param hys=0
ehys0 hys0 0 vdd 0 {hys-2*floor(hys/2)}
ehys1 hys1 0 vdd 0 {floor(hys/2)}
xdut vdd vss inp inm vref pd hys0 hys1 out duffel_trip
xload out vss vss vld vld outb sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(ramp) v(inp_src) v(inp) v(inm) v(out) v(pd) v(vdd)
tran 0.1u 20.1m 0 0.5u

* rms of the noise as applied, about 0.82 of noise_mv because the PWL joins its samples by straight lines
let noise = v(inp_src) - v(ramp)
meas tran noise_rms rms noise from=0 to=20.1m
let noise_rms_mv = noise_rms*1e3
echo "noise_rms_mv = $&noise_rms_mv"
write records_chatter.raw v(ramp) v(inp) v(inm) v(out) v(pd) v(vdd)
.endc

.end
