* tune: frequency, duty, supply current and V_CE over the control range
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

* Nine points from vc_low to vc_high; each run starts from power-up and
* lasts the bias settling plus at least 12 periods at the lowest frequency
let point = 0
foreach vc 1.0 1.1 1.2 1.3 1.4 1.5 1.6 1.7 1.8
  alterparam vcin = $vc
  reset
  tran 20p 300n
  let idd = -i(vdda) - i(vddd)
  let vce_qa = v(xdut.ctim) - v(xdut.tail)
  let vce_qb = v(xdut.dump) - v(xdut.tail)
  let vce_p1 = v(xdut.xcmp.pa) - v(xdut.xcmp.pe)
  let vce_p2 = v(xdut.xcmp.pb) - v(xdut.xcmp.pe)
  let vce_s1 = v(xdut.sa) - v(xdut.xcmp.se)
  let vce_s2 = v(xdut.sb) - v(xdut.xcmp.se)
  let vce_s3 = v(xdut.sa) - v(xdut.xcmp.sx)
  let vce_s4 = v(xdut.sb) - v(xdut.xcmp.sx)
  let vce_b1 = v(xdut.xbias.d1)
  let vce_b2 = v(xdut.xbias.d2) - v(xdut.xbias.d1)
  let vce_b3 = v(xdut.xbias.d3) - v(xdut.xbias.d2)
  let vce_bf = v(xdut.xbias.cf) - v(xdut.xbias.e0)
  let out = v(out)
  let vctrl = v(vctrl)
  let vddd = v(vddd)
  wrdata tune_{$&point}.dat out vctrl vddd idd vce_qa vce_qb vce_p1 vce_p2 vce_s1 vce_s2 vce_s3 vce_s4 vce_b1 vce_b2 vce_b3 vce_bf
  let point = point + 1
end
.endc
.end
