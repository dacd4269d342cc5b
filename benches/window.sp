* window: Schmitt trigger hysteresis at the timing capacitor
.param vdd=3.3 vcin=1.0
vdda vdda 0 pwl(0 0 1n {vdd})
vddd vddd 0 pwl(0 0 1n {vdd})
vctl vctrl 0 {vcin}
xdut vctrl out vdda vddd 0 vco
cl out 0 50f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Ends of the control range, each run from power-up because the
* operating point of the oscillator does not converge
let point = 0
foreach vc 1.0 1.8
  alterparam vcin = $vc
  reset
  tran 20p 300n 0 20p
  let ctim = v(xdut.ctim)
  let tap = v(xdut.tap)
  let sa = v(xdut.sa)
  let sb = v(xdut.sb)
  wrdata window_{$&point}.dat ctim tap sa sb
  let point = point + 1
end
.endc
.end
