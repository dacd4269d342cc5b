* Ideal clock stepped from 100 MHz at 40 % to 200 MHz at 60 % for the measurement tests

* The point count steps at 200.5 ns, where both clocks are low
vddd vddd 0 3.3
vpoint point 0 pwl(0 0 200n 0 201n 1)

* 100 MHz, high 4 ns between the half-supply crossings
vslow slow 0 pulse(0 3.3 1n 0.1n 0.1n 3.9n 10n)

* 200 MHz, high 3 ns
vfast fast 0 pulse(0 3.3 1n 0.1n 0.1n 2.9n 5n)
bout out 0 v = v(point) < 0.5 ? v(slow) : v(fast)
cload out 0 50f

.control
set num_threads=1
tran 1p 400n 0 20p

* Supply current of 1 mA while out is high
let idd = v(out) / 3.3k
let vctrl = 1 + v(point)
let point = v(point)
let vce_q1 = 0.2 * v(out)
let vce_q2 = 0.9 - 0.1 * v(out)

set wr_singlescale
set wr_vecnames
wrdata steps.dat out vctrl vddd idd point vce_q1 vce_q2
quit
.endc
.end
