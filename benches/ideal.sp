Ideal charge-time bench

* Timing capacitor, currents and thresholds
.param c = 1.8p
.param icharge = 40u
.param idischarge = 40u
.param vlow = 0.95
.param vhigh = 1.05
.param td = 0

* Run length in periods and the step ceiling
.param settle = 2
.param periods = 8
.param tmax = 0.5p

* Longest period the values allow, with the slower current on both phases
.param tbound = {2 * (c * (vhigh - vlow) + (icharge + idischarge) * td) / min(icharge, idischarge)}
.csparam settle = {settle}
.csparam periods = {periods}
.csparam td = {td}
.csparam tmax = {tmax}

* Capacitor with charge and discharge current, sw = 1 charges
C1 cap 0 {c}
Bcurrent 0 cap I = v(sw) * icharge - (1 - v(sw)) * idischarge

* Comparator with hysteresis, holding its last decision inside the window
Bdecide decision 0 V = v(cap) < vlow ? 1 : (v(cap) > vhigh ? 0 : (v(decision) > 0.5 ? 1 : 0))

* Delay the decision by td in a matched lossless line. A line needs TD > 0,
* so at td = 0 the decision drives the switch directly.
.if (td > 0)
Rsource decision line_in 50
Tdelay line_in 0 line_out 0 Z0=50 TD={td}
Rload line_out 0 50
Eswitch sw 0 line_out 0 2
.else
Eswitch sw 0 decision 0 1
.endif

.ic v(cap) = {(vlow + vhigh) / 2} v(decision) = 1
.tran {tmax} {(settle + periods + 2) * tbound} 0 {tmax} uic

.control
set num_threads = 1

* Refuse a delay under the step ceiling, which the line cannot resolve
if td > 0 & td < tmax
  echo Error: td of $&td s is under the step ceiling of $&tmax s
  quit 1
end

save sw cap
run

* Take the rising edges of sw after the settling periods and the falling
* edge after each. A failed measurement leaves its preset of -1.
let count = periods
let rises = vector(count + 1)
let falls = vector(count)
let k = 0
while k <= count
  let edge_number = settle + 1 + k
  let edge = -1
  meas tran edge when v(sw) = 0.5 rise = $&edge_number
  if edge < 0
    echo Error: rising edge $&edge_number of sw not found
    quit 1
  end
  let rises[k] = edge
  if k < count
    let edge_after = -1
    meas tran edge_after when v(sw) = 0.5 fall = 1 td = $&edge
    if edge_after < 0
      echo Error: no falling edge of sw after rising edge $&edge_number
      quit 1
    end
    let falls[k] = edge_after
  end
  let k = k + 1
end

* Average over the measured periods
let lasts = rises[1, count]
let firsts = rises[0, count - 1]
let period = (rises[count] - rises[0]) / count
let charge = mean(falls - firsts)
let discharge = mean(lasts - falls)
let period_spread = maximum(lasts - firsts) - minimum(lasts - firsts)
set numdgt = 9
print count period charge discharge period_spread
.endc

.end
