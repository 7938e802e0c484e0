duffel-trip records_cycling: 10 ms of PD cycling between sensor frames, on the model

* The record is too long for the transistors, so it runs on the Verilog-A
* model at the wrapper's defaults, which are the fit at tt.
.include spice/duffel_trip_model.spice

.param vdd=1.8 vth=0.9 vref=0.4
.param lo={vth-0.05} hi={vth+0.05} inside={vth+0.01}

* supplies and references
vdd vdd 0 pwl(0 0 10u {vdd})
vss vss 0 0
vld vld 0 {vdd}
vref vref_src 0 {vref}
rref vref_src vref 10k
vinm inm_src 0 {vth}
rinm inm_src inm 10k

* frames of 1 ms, enabled from 100 to 300 us of each
vpd pd 0 pulse({vdd} 0 100u 10n 10n 200u 1m)

* INP in each frame (0.15 ms is 50 us after the release)
*   0, 2, 6, 9  below the window
*   1           crosses up at 1.15 ms and back down at 1.25 ms
*   3           above the window before the release
*   4           inside the window at the release
*   5           crosses up at 5.15 ms and stays above into PD
*   7           inside at the release, up at 7.15 ms, back inside at 7.2 ms
*   8           up, down and up again, at 8.15, 8.2 and 8.25 ms
vinp inp_src 0 pwl(0 {lo}
+ 1.150m {lo} 1.151m {hi} 1.250m {hi} 1.251m {lo}
+ 3.050m {lo} 3.051m {hi} 3.500m {hi} 3.501m {lo}
+ 4.050m {lo} 4.051m {inside} 4.500m {inside} 4.501m {lo}
+ 5.150m {lo} 5.151m {hi} 5.500m {hi} 5.501m {lo}
+ 7.050m {lo} 7.051m {inside} 7.150m {inside} 7.151m {hi} 7.200m {hi} 7.201m {inside} 7.500m {inside} 7.501m {lo}
+ 8.150m {lo} 8.151m {hi} 8.200m {hi} 8.201m {lo} 8.250m {lo} 8.251m {hi} 8.500m {hi} 8.501m {lo}
+ 10m {lo})
rinp inp_src inp 1meg

* mode pins: code hys = 2 HYS1 + HYS0 (0 to 3), each pin tied to VDD or VSS
.param hys=0
ehys0 hys0 0 vdd 0 {hys-2*floor(hys/2)}
ehys1 hys1 0 vdd 0 {floor(hys/2)}
xdut vdd vss inp inm vref pd hys0 hys1 out duffel_trip
xload out vss vss vld vld outb sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(pd) v(inp) v(inm) v(out) v(vdd) i(vdd)
tran 0.1u 10m 0 1u
meas tran i_mean avg i(vdd) from=0 to=10m
let idd_mean_na = -i_mean*1e9
echo "idd_mean_na = $&idd_mean_na"
write records_cycling.raw v(pd) v(inp) v(inm) v(out) v(vdd) i(vdd)
.endc

.end
