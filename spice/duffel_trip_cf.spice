* duffel_trip_cf: capacitance-to-frequency oscillator, top level

.subckt duffel_trip_cf VDD VSS CS INM VREF PD FOUT
xbias VDD VSS VREF PD IBIAS READY dt_bias
xcore VDD VSS CS INM PD READY IBIAS FOUT dt_core
xosc VDD VSS CS INM PD READY IBIAS FOUT dt_osc
.ends duffel_trip_cf
