* mc: frequency, duty and V_CE at both ends of the control range
.param vdd=3.3 stretch=1
vdda vdda 0 pwl(0 0 1n {vdd})
vddd vddd 0 pwl(0 0 1n {vdd})

* vc_low (0.55 V) from power-up, then vc_high (1.65 V) in the same
* transient. The node point counts the steps, and vctrl follows it. The
* post script leaves 7 periods after power-up and 10 after the step to
* settle, because the step spans the whole range, and measures the next 5.
* Each point lasts 14 periods at typ at 0.85 times its frequency, to leave
* room for the mismatch: 470 ns, of which about 170 ns pass before the
* first full period, and 125 ns. Runs at fast or slow set stretch to 1.25.
vpoint point 0 pwl(0 0 {470n * stretch} 0 {471n * stretch} 1)
bctl vctrl 0 v = 0.55 + 1.1 * v(point)
xdut vctrl out vdda vddd 0 vco
cl out 0 50f
.tran 60p {595n * stretch}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Run both points. The mismatch of the sample holds for the whole run.
* Solve with KLU, as the tune bench does
option klu
run

* Write the waveforms
let idd = -i(vdda) - i(vddd)
.include $ROOT/benches/vce.inc
let out = v(out)
let vctrl = v(vctrl)
let vddd = v(vddd)
let point = v(point)
let ba_bb = v(xdut.ba) - v(xdut.bb)
wrdata mc_0.dat out vctrl vddd idd point ba_bb $vce_list
.endc
.end
