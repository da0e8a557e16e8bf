* tgate on-resistance and off-leakage

vdd vdd 0 {vdd}
ven en 0 {vdd}

* closed, 10 mV across, swept over the signal range
va a 0 0.15
eb bx 0 a 0 1
vb b bx -0.01
xon a b en 0 vdd 0 tgate

* open, signal range ends across it both ways
vhi1 hi1 0 0.95
vlo1 lo1 0 0.15
vhi2 hi2 0 0.95
vlo2 lo2 0 0.15
xoff1 hi1 lo1 0 vdd vdd 0 tgate
xoff2 lo2 hi2 0 vdd vdd 0 tgate

.control
dc va 0.15 0.95 0.005
let r = 0.01 / abs(i(vb))
let ron_max = vecmax(r) / 1e3
echo "ron_max_kohm = $&ron_max"

op
let leak = abs(i(vlo1))
if abs(i(vhi2)) > leak
  let leak = abs(i(vhi2))
end
let leak_na = leak * 1e9
echo "leak_na = $&leak_na"
.endc
.end
