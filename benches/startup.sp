* startup: oscillation after a 1 us supply ramp at vc_low
.param vclow=0.55
vdda vdda 0 pwl(0 0 1u {vdd})
vddd vddd 0 pwl(0 0 1u {vdd})
vctl vctrl 0 {vclow}
xdut vctrl out vdda vddd 0 vco
cl out 0 50f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Ramp the supplies and run 600 ns past the top
* Solve with KLU, as the tune bench does
option klu
tran 60p 1.6u
.include $ROOT/benches/vce.inc
let out = v(out)
let vctrl = v(vctrl)
let vddd = v(vddd)
wrdata startup_0.dat out vctrl vddd $vce_list
.endc
.end
