* duffel_trip_cf: capacitance-to-frequency oscillator, top level
* dt_core's mode pins are tied to VSS: code 0, the specification's window.

.subckt duffel_trip_cf VDD VSS CS INM VREF PD FOUT
xbias VDD VSS VREF PD IBIAS READY dt_bias
xcore VDD VSS CS INM PD VSS VSS READY IBIAS FOUT dt_core
xosc VDD VSS CS INM PD READY IBIAS FOUT dt_osc
.ends duffel_trip_cf
