* drift: frequency and V_CE from -40 C to 125 C at vc_mid
.param vdd=3.3
vdda vdda 0 pwl(0 0 1n {vdd})
vddd vddd 0 pwl(0 0 1n {vdd})
* vc_mid is 1.1 V, the middle of the 0.55 V to 1.65 V range of the tune bench
vctl vctrl 0 1.1
xdut vctrl out vdda vddd 0 vco
cl out 0 50f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Five temperatures, each run from power-up. The temperature is set after
* reset, because reset reloads the deck and drops an option set before it.
* The post script leaves 7 periods after power-up to settle and measures
* the next 5. At slow and 125 C they end at about 322 ns.
let point = 0
foreach celsius -40 0 27 85 125
  reset
  option temp=$celsius
  * Solve with KLU, as the tune bench does
  option klu
  tran 60p 350n
  let idd = -i(vdda) - i(vddd)
  .include $ROOT/benches/vce.inc
  let out = v(out)
  let vddd = v(vddd)
  * QS1 diode voltage, a thermometer at a flat current
  let vbe = v(xdut.xbias.s1)
  wrdata drift_{$&point}.dat out vddd idd vbe $vce_list
  let point = point + 1
end
.endc
.end
