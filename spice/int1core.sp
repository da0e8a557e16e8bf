* int1core: first integrator with resonator feedback, the drawn core
*
* Cs1 is both the input sampling and the DAC capacitor. The P-side charge
* lands on VGN, whose Ci1 ends at OUTP, so OUTP rises with INP. Cg samples
* x2 in phi1 and is crossed (P side onto VGP) for the inverted sign of g.

.subckt int1core VDD VSS INP INN REFP REFN VCMI VCMO IB IBT P1 P1B P1D P2 P2B P2D CALM RST
+ D0 D0B D1 D1B D2 D2B T0 T1 T2 T3 T4 T5 X2P X2N OUTP OUTN

* amplifier, common mode and trim
xota VDD VSS VGP VGN OUTP OUTN CMC IB FP FN VBC ota1
xcmfb OUTP OUTN CMC VCMO VBC P1 P1B P2 P2B VDD VSS cmfb
xtrim VDD VSS FP FN T0 T1 T2 T3 T4 T5 CALM IBT trimdac

* sampling and DAC units with their shared decoder
xdrive VDD VSS P1D P2D CALM RST SAMPLE SAMPLEB REF PARK PARKB RSTB swdrive
xunit0 VDD VSS D0 D0B SAMPLE SAMPLEB REF PARK PARKB INP INN REFP REFN VCMO BP0 BN0 dacunit
xunit1 VDD VSS D1 D1B SAMPLE SAMPLEB REF PARK PARKB INP INN REFP REFN VCMO BP1 BN1 dacunit
xunit2 VDD VSS D2 D2B SAMPLE SAMPLEB REF PARK PARKB INP INN REFP REFN VCMO BP2 BN2 dacunit
* 21.03 um square gives 0.667 pF with the kit's perimeter term
xcsp0 TP BP0 cap_cmim w=21.03u l=21.03u
xcsp1 TP BP1 cap_cmim w=21.03u l=21.03u
xcsp2 TP BP2 cap_cmim w=21.03u l=21.03u
xcsn0 TN BN0 cap_cmim w=21.03u l=21.03u
xcsn1 TN BN1 cap_cmim w=21.03u l=21.03u
xcsn2 TN BN2 cap_cmim w=21.03u l=21.03u

* top plates
xtop1p TP VCMI P1 P1B VDD VSS tgate
xtop1n TN VCMI P1 P1B VDD VSS tgate
xtop2p TP VGN P2 P2B VDD VSS tgate
xtop2n TN VGP P2 P2B VDD VSS tgate

* integrating capacitors, 12 units a side
xcip0 VGN OUTP cap_cmim w=21.03u l=21.03u
xcip1 VGN OUTP cap_cmim w=21.03u l=21.03u
xcip2 VGN OUTP cap_cmim w=21.03u l=21.03u
xcip3 VGN OUTP cap_cmim w=21.03u l=21.03u
xcip4 VGN OUTP cap_cmim w=21.03u l=21.03u
xcip5 VGN OUTP cap_cmim w=21.03u l=21.03u
xcip6 VGN OUTP cap_cmim w=21.03u l=21.03u
xcip7 VGN OUTP cap_cmim w=21.03u l=21.03u
xcip8 VGN OUTP cap_cmim w=21.03u l=21.03u
xcip9 VGN OUTP cap_cmim w=21.03u l=21.03u
xcip10 VGN OUTP cap_cmim w=21.03u l=21.03u
xcip11 VGN OUTP cap_cmim w=21.03u l=21.03u
xcin0 VGP OUTN cap_cmim w=21.03u l=21.03u
xcin1 VGP OUTN cap_cmim w=21.03u l=21.03u
xcin2 VGP OUTN cap_cmim w=21.03u l=21.03u
xcin3 VGP OUTN cap_cmim w=21.03u l=21.03u
xcin4 VGP OUTN cap_cmim w=21.03u l=21.03u
xcin5 VGP OUTN cap_cmim w=21.03u l=21.03u
xcin6 VGP OUTN cap_cmim w=21.03u l=21.03u
xcin7 VGP OUTN cap_cmim w=21.03u l=21.03u
xcin8 VGP OUTN cap_cmim w=21.03u l=21.03u
xcin9 VGP OUTN cap_cmim w=21.03u l=21.03u
xcin10 VGP OUTN cap_cmim w=21.03u l=21.03u
xcin11 VGP OUTN cap_cmim w=21.03u l=21.03u

* resonator
* The bottom plates of Cg swing between x2 (phi1) and VCMO (phi2) through a
* dacunit whose references are both VCMO. Under CALM the unit parks them on
* VCMO in both phases, so Cg moves no charge.
* 2.02 um square is 6.42 fF, g = 8.03e-4 against Ci1
xgunit VDD VSS VSS VDD SAMPLE SAMPLEB REF PARK PARKB X2P X2N VCMO VCMO VCMO GBP GBN dacunit
xcgp GTP GBP cap_cmim w=2.02u l=2.02u
xcgn GTN GBN cap_cmim w=2.02u l=2.02u
xgtop1p GTP VCMI P1 P1B VDD VSS tgate
xgtop1n GTN VCMI P1 P1B VDD VSS tgate
xgtop2p GTP VGP P2 P2B VDD VSS tgate
xgtop2n GTN VGN P2 P2B VDD VSS tgate

* reset across the pair, never output to virtual ground
xrstout OUTP OUTN RST RSTB VDD VSS tgate
xrstvg VGP VGN RST RSTB VDD VSS tgate
* The virtual grounds have no DC path of their own, so the reset also
* ties them to VCMI. CMC is left to the CMFB, which keeps running: forcing
* it to VBC let the outputs run to the rail within the reset cycle.
xrstcmp VGP VCMI RST RSTB VDD VSS tgate
xrstcmn VGN VCMI RST RSTB VDD VSS tgate

* estimated wire loads, until the core is drawn
* virtual grounds: top-plate bus over the 15-unit array and its switches
cwvgp VGP VSS 40f
cwvgn VGN VSS 40f
* outputs: Ci1 bus plus the route to int2 and the resonator
cwoutp OUTP VSS 60f
cwoutn OUTN VSS 60f
.ends int1core
