duffel-trip cscap: capacitance that the macro puts on CS, from a triangle on CS

.include benches/cf_fixture.sp

* CS held below the window until the tie has let go, then ramped up and down at
* 11 mV/us, staying under V_H so that FOUT stays low
.param lo={vth-0.1} hi={vth+0.01}
vcs cs 0 pwl(0 {lo} 150u {lo} 160u {hi} 170u {hi} 180u {lo} 190u {lo})

.control
set num_threads=1
save v(cs) v(fout) v(vdd) i(vcs)
tran 0.02u 190u
write cscap.raw v(cs) v(fout) v(vdd) i(vcs)
.endc

.end
