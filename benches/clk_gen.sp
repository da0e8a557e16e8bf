* clkgen phases, non-overlap and supply current

* Power-up as on the chip: the supply rises from zero with CLK low, so the
* operating point is the one with every node at zero and the generator's
* NOR pair takes its state from CLK as the supply comes up.
vdd vdd 0 pwl(0 0 50n {vdd})
vclk clks 0 pulse(0 {vdd} 100n 1n 1n 389.625n 781.25n)
rclk clks clk 50

xdut vdd 0 clk p1 p1d p2 p2d lat p1b p1db p2b clkgen
c1 p1 0 0.5p
c1d p1d 0 0.5p
c2 p2 0 0.5p
c2d p2d 0 0.5p
clat lat 0 0.1p

.control
tran 0.05n 2500n
let supply = v(vdd)[length(v(vdd)) - 1]
let vh = 0.5 * supply
let vl = 0.1 * supply

* Edges count from 80 ns on, because the phases come up with the supply.
* third period: CLK rises at 1662.5 ns
meas tran t_p2_fall when v(p2)=vh fall=3 td=80n
meas tran t_p2d_rise when v(p2d)=vh rise=2 td=80n
let window_ns = (t_p2_fall - t_p2d_rise) * 1e9
echo "window_ns = $&window_ns"

* non-overlaps between the 10 % points: falling phase off, rising phase on
meas tran a1 when v(p1d)=vl fall=2 td=80n
meas tran b1 when v(p2)=vl rise=2 td=80n
meas tran a2 when v(p2d)=vl fall=3 td=80n
meas tran b2 when v(p1)=vl rise=3 td=80n
meas tran a3 when v(p1)=vl fall=2 td=80n
meas tran a4 when v(p2)=vl fall=3 td=80n
meas tran b4 when v(p1d)=vl rise=3 td=80n
let gaps = vector(4)
let gaps[0] = b1 - a1
let gaps[1] = b2 - a2
let gaps[2] = b1 - a3
let gaps[3] = b4 - a4
let nonoverlap_ns = vecmin(gaps) * 1e9
echo "nonoverlap_ns = $&nonoverlap_ns"

* delayed phases and latch clock
meas tran r1 when v(p1)=vh rise=3 td=80n
meas tran r1d when v(p1d)=vh rise=3 td=80n
meas tran f1 when v(p1)=vh fall=2 td=80n
meas tran f1d when v(p1d)=vh fall=2 td=80n
meas tran r2 when v(p2)=vh rise=2 td=80n
meas tran lr when v(lat)=vh rise=2 td=80n
meas tran lf when v(lat)=vh fall=3 td=80n
let p1d_rise_ns = (r1d - r1) * 1e9
let p1d_fall_ns = (f1d - f1) * 1e9
let p2_gap_ns = (r2 - f1d) * 1e9
let lat_delay_ns = (lr - f1) * 1e9
let lat_lead_ns = (r1 - lf) * 1e9
let p2d_delay_ns = (t_p2d_rise - f1) * 1e9
echo "p1d_rise_ns = $&p1d_rise_ns"
echo "p1d_fall_ns = $&p1d_fall_ns"
echo "p2_gap_ns = $&p2_gap_ns"
echo "lat_delay_ns = $&lat_delay_ns"
echo "lat_lead_ns = $&lat_lead_ns"
echo "p2d_delay_ns = $&p2d_delay_ns"

* supply current over the third period, 0.5 pF on every phase
meas tran iavg avg i(vdd) from=1662.5n to=2443.75n
let idd_ua = -iavg * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
