duffel-trip ratio: periods at 10 and 100 pF in one sample

.include benches/cf_fixture.sp

csense cs vss 10p
.ic v(cs)=0

.control
set num_threads=1
foreach cs 10 100
  alter csense = {$cs}e-12
  * the wake and the first ramp in 300 us, then the first period and one
  * whole one after it at 7 nA
  let stop = 300e-6 + {$cs}e-12*0.1/7e-9*2.3
  save v(fout) v(vdd) v(pd)
  tran 0.1u $&stop
  write ratio_{$cs}.raw v(fout) v(vdd) v(pd)
  reset
end
.endc

.end
