* duffel_trip on the Verilog-A model duffel_trip_va, in place of spice/duffel_trip.spice

* ngspice must have build/model/duffel_trip_va.osdi loaded (osdi in .spiceinit,
* or pre_osdi in the deck's own control block). A relative pre_osdi in this
* file would be resolved against the top deck's folder, not against this one.

* The defaults are the fit at tt by the model bench (signoff sim
* signoff/duffel_trip.toml model --corner tt), on the extracted dt_bias and
* dt_core. A later .param line of the deck overrides them.
.param duffel_trip_v_s=43.04m duffel_trip_v_os=-0.041m duffel_trip_tau=0.820u
.param duffel_trip_idd_low=298.2n duffel_trip_idd_high=230.3n duffel_trip_idd_pd=0.152n

.model duffel_trip_fit duffel_trip_va
+ v_s={duffel_trip_v_s} v_os={duffel_trip_v_os} tau={duffel_trip_tau}
+ idd_low={duffel_trip_idd_low} idd_high={duffel_trip_idd_high} idd_pd={duffel_trip_idd_pd}

* The mode pins HYS0 and HYS1 are the macro's, so that a deck runs on either
* view, but the model holds code 0's window only: they are not read.
.subckt duffel_trip VDD VSS INP INM VREF PD HYS0 HYS1 OUT
ncomparator VDD VSS INP INM VREF PD OUT duffel_trip_fit
.ends duffel_trip
