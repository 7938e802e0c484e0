duffel-trip cfpd: oscillator powered down for 1 ms at 22 pF, supply current and CS drift

.include benches/cf_fixture.sp
.param pd_again=200u

csense cs vss 22p
.ic v(cs)=0

.control
set num_threads=1
save v(cs) v(fout) v(vdd) v(pd) i(vdd)
tran 0.1u 1250u
write cfpd.raw v(cs) v(fout) v(vdd) v(pd) i(vdd)
.endc

.end
