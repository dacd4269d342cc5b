* push: frequency against supply at the middle of the control range
.param vdd=3.3

* Both supplies power up to 3.0 V, then step to 3.3 V and 3.6 V in the
* same transient. The node point counts the steps, and the supplies follow
* it. Each step takes 20 ns, because the capacitor XCH of the start-up
* clamp couples the supply edge into hold: at slow a 2 ns step from 3.3 V
* to 3.6 V lifts hold from 0.11 V to 0.27 V, a 20 ns step to 0.16 V. The
* post script leaves
* 7 periods after power-up and 10 after each step to settle and measures
* the next 8. Each supply lasts 20 periods at slow at 0.9 times its
* frequency, after about 200 ns of power-up for the first. The three
* supplies are the same at every corner, so the corner's vdd is not used.
vpoint point 0 pwl(0 0 440n 0 460n 1 685n 1 705n 2)
bdda vdda 0 v = min(time / 1n, 1) * (3.0 + 0.3 * v(point))
bddd vddd 0 v = min(time / 1n, 1) * (3.0 + 0.3 * v(point))

* vc_mid is 1.1 V, the middle of the 0.55 V to 1.65 V of the tune bench
vctl vctrl 0 1.1
xdut vctrl out vdda vddd 0 vco
cl out 0 50f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Run the three supplies
* Solve with KLU, as the tune bench does
option klu
tran 60p 940n

* Write the waveforms
let idd = -i(bdda) - i(bddd)
.include $ROOT/benches/vce.inc
let out = v(out)
let vctrl = v(vctrl)
let vddd = v(vddd)
let point = v(point)
wrdata push_0.dat out vctrl vddd idd point $vce_list
.endc
.end
