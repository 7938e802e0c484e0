* duffel_trip: nanopower comparator macro, top level

.subckt duffel_trip VDD VSS INP INM VREF PD OUT
xbias VDD VSS VREF PD IBIAS READY dt_bias
xcore VDD VSS INP INM PD READY IBIAS OUT dt_core
.ends duffel_trip
