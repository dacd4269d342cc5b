* point: one control voltage from power-up, the long form of the benches
.param vdd=3.3 vcin=1.1
vdda vdda 0 pwl(0 0 1n {vdd})
vddd vddd 0 pwl(0 0 1n {vdd})
vctl vctrl 0 {vcin}
xdut vctrl out vdda vddd 0 vco
cl out 0 50f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Run long enough for 24 full periods at slow and 0.55 V at a 25 ps step
* ceiling, two and a half times finer than the short forms
tran 25p 800n

* Write the waveforms
let idd = -i(vdda) - i(vddd)
.include $ROOT/benches/vce.inc
let out = v(out)
let vctrl = v(vctrl)
let vddd = v(vddd)
let ba_bb = v(xdut.ba) - v(xdut.bb)
wrdata point_0.dat out vctrl vddd idd ba_bb $vce_list
.endc
.end
