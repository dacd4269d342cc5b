* tune: frequency, duty, supply current and V_CE over the control range
.param vdd=3.3
vdda vdda 0 pwl(0 0 1n {vdd})
vddd vddd 0 pwl(0 0 1n {vdd})

* Nine points from vc_low (0.55 V) to vc_high (1.65 V) in one transient.
* The node point counts the steps, and vctrl follows it. The post script
* measures each point by count: 7 periods after power-up or 6 after a step
* are left to settle, and the next 5 are measured. At slow the frequency
* is within 0.1 % of its final value 6 to 7 periods after a step and 5
* periods after the first full one from power-up, at about 212 ns. Each
* point lasts 13 periods at 0.72 times the frequency at slow, because the
* output_ratio fault runs this bench at three quarters of the frequency.
*
*   point         0     1      2     3      4    5      6     7      8
*   vctrl (V)     0.55  0.6875 0.825 0.9625 1.1  1.2375 1.375 1.5125 1.65
*   length (ns)   615   300    255   225    200  180    165   155    140
vpoint point 0 pwl(0 0 615n 0 616n 1 915n 1 916n 2 1170n 2 1171n 3 1395n 3 1396n 4
+ 1595n 4 1596n 5 1775n 5 1776n 6 1940n 6 1941n 7 2095n 7 2096n 8)
bctl vctrl 0 v = 0.55 + 0.1375 * v(point)
xdut vctrl out vdda vddd 0 vco
cl out 0 50f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Run every point. The 60 ps step ceiling, shared by the benches that
* signoff runs, keeps CI inside its hour; against 25 ps it reads f up to
* 0.10 % high at typ and slow and 0.4 % to 0.6 % low at fast. At 100 ps
* and 120 ps the npn13G2 models stop the run with a timestep too small.
* The KLU solver gives the figures of the default one to 0.03 % in f and
* 0.03 points in duty, 5 % to 15 % faster.
option klu
tran 60p 2235n

* Write the waveforms
let idd = -i(vdda) - i(vddd)
.include $ROOT/benches/vce.inc
let out = v(out)
let vctrl = v(vctrl)
let vddd = v(vddd)
let point = v(point)
let ba_bb = v(xdut.ba) - v(xdut.bb)
wrdata tune_0.dat out vctrl vddd idd point ba_bb $vce_list
.endc
.end
