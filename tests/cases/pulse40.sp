* Ideal 40 % clock for the measurement tests

* 100 MHz at 3.3 V, high 4 ns between the half-supply crossings
vddd vddd 0 3.3
vout out 0 pulse(0 3.3 1n 0.1n 0.1n 3.9n 10n)
cload out 0 50f
vctrl vctrl 0 1.0

.control
set num_threads=1
tran 1p 120n 0 20p

* Supply current of 1 mA while out is high, so 0.4 mA on average
let idd = v(out) / 3.3k
let vce_q1 = 0.2 * v(out)
let vce_q2 = 0.9 - 0.1 * v(out)

set wr_singlescale
set wr_vecnames
wrdata pulse.dat out vctrl vddd idd vce_q1 vce_q2
quit
.endc
.end
