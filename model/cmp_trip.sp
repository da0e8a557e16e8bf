* cmp_trip: the three comparators' trip points in x2, for the model's thresholds

.include ../spice/quantizer.sp

vsupply vdd 0 {vdd}

* bias current and the common mode of x2 from the real bias cell
xbias vdd 0 ib1 ib2 ibc ibt vcmo vcmi bias

* reference as in the modulator decks
vrefp refps 0 0.85
vrefn refns 0 0.35
rrefp refps refp 100
rrefn refns refn 100

* Latch held in reset, so that only the preamps and the ladder act and the
* trip point is where each preamp's outputs cross.
vlat lat 0 0

* x2 about VCMO, where OTA2 holds it in the modulator
vsweep dp 0 0
ex2p x2p vcmo dp 0 0.5
ex2n x2n vcmo dp 0 -0.5

xq vdd 0 x2p x2n refp refn lat ibc d0 d0b d1 d1b d2 d2b quantizer

.control
dc vsweep -0.12 0.12 2e-4
meas dc trip_low when v(xq.xlow.ap)=v(xq.xlow.an)
meas dc trip_mid when v(xq.xmid.ap)=v(xq.xmid.an)
meas dc trip_high when v(xq.xhigh.ap)=v(xq.xhigh.an)
echo "trip_low_v = $&trip_low"
echo "trip_mid_v = $&trip_mid"
echo "trip_high_v = $&trip_high"
.endc
.end
