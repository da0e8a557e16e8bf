* quantizer: three comparators on an rppd ladder across the reference

.subckt quantizer VDD VSS INP INN REFP REFN LAT IB D0 D0B D1 D1B D2 D2B

* ladder, 12 segments of 19.9 kOhm
* Its 2.1 uA flows through the reference's source resistance and scales the
* DAC, so the ladder is kept well above 200 kOhm.
xr1 REFN TAP1 VSS rppd w=0.5u l=38u m=1 b=0
xr2 TAP1 TAP2 VSS rppd w=0.5u l=38u m=1 b=0
xr3 TAP2 TAP3 VSS rppd w=0.5u l=38u m=1 b=0
xr4 TAP3 TAP4 VSS rppd w=0.5u l=38u m=1 b=0
xr5 TAP4 TAP5 VSS rppd w=0.5u l=38u m=1 b=0
xr6 TAP5 TAP6 VSS rppd w=0.5u l=38u m=1 b=0
xr7 TAP6 TAP7 VSS rppd w=0.5u l=38u m=1 b=0
xr8 TAP7 TAP8 VSS rppd w=0.5u l=38u m=1 b=0
xr9 TAP8 TAP9 VSS rppd w=0.5u l=38u m=1 b=0
xr10 TAP9 TAP10 VSS rppd w=0.5u l=38u m=1 b=0
xr11 TAP10 TAP11 VSS rppd w=0.5u l=38u m=1 b=0
xr12 TAP11 REFP VSS rppd w=0.5u l=38u m=1 b=0

* comparators, thresholds of x2 at -1/6, 0 and +1/6 of the reference
xlow VDD VSS INP INN TAP5 TAP7 LAT D0 D0B IB comparator
xmid VDD VSS INP INN TAP6 TAP6 LAT D1 D1B IB comparator
xhigh VDD VSS INP INN TAP7 TAP5 LAT D2 D2B IB comparator

* estimated wire loads
* x2 route along the three preamp inputs
cwinp INP VSS 15f
cwinn INN VSS 15f
.ends quantizer
