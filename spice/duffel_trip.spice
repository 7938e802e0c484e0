* duffel_trip: nanopower comparator macro, top level

.subckt duffel_trip VDD VSS INP INM VREF PD HYS0 HYS1 OUT
xbias VDD VSS VREF PD IBIAS READY dt_bias
xcore VDD VSS INP INM PD HYS0 HYS1 READY IBIAS OUT dt_core
.ends duffel_trip
