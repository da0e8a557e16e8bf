* integ2: second integrator, x1 branch and half-weight DAC

.subckt integ2 VDD VSS X1P X1N REFP REFN VCMI VCMO IB P1 P1B P1D P1DB P2 P2B P2D CALM RST
+ D0 D0B D1 D1B D2 D2B OUTP OUTN

* amplifier and common mode
xota VDD VSS VGP VGN OUTP OUTN CMC IB VBC ota2
xcmfb OUTP OUTN CMC VCMO VBC P1 P1B P2 P2B VDD VSS cmfb

* x1 branch, C2x samples x1 in phi1 and returns to VCMO in phi2
* C2x keeps running under CALM because int2 integrates x1 during calibration,
* so its unit takes the phases straight from the clock generator.
xxunit VDD VSS VSS VDD P1D P1DB P2D VSS VDD X1P X1N VCMO VCMO VCMO XBP XBN dacunit
* 19.95 um square gives 0.600 pF
xc2xp XTP XBP cap_cmim w=19.95u l=19.95u
xc2xn XTN XBN cap_cmim w=19.95u l=19.95u

* DAC units, 0.1 pF each, VCMO in phi1 and the reference in phi2
xdrive VDD VSS P1D P2D CALM RST SAMPLE SAMPLEB REF PARK PARKB RSTB swdrive
xunit0 VDD VSS D0 D0B SAMPLE SAMPLEB REF PARK PARKB VCMO VCMO REFP REFN VCMO BP0 BN0 dacunit
xunit1 VDD VSS D1 D1B SAMPLE SAMPLEB REF PARK PARKB VCMO VCMO REFP REFN VCMO BP1 BN1 dacunit
xunit2 VDD VSS D2 D2B SAMPLE SAMPLEB REF PARK PARKB VCMO VCMO REFP REFN VCMO BP2 BN2 dacunit
* 8.11 um square gives 0.100 pF
xcdp0 TP BP0 cap_cmim w=8.11u l=8.11u
xcdp1 TP BP1 cap_cmim w=8.11u l=8.11u
xcdp2 TP BP2 cap_cmim w=8.11u l=8.11u
xcdn0 TN BN0 cap_cmim w=8.11u l=8.11u
xcdn1 TN BN1 cap_cmim w=8.11u l=8.11u
xcdn2 TN BN2 cap_cmim w=8.11u l=8.11u

* top plates
xxtop1p XTP VCMI P1 P1B VDD VSS tgate
xxtop1n XTN VCMI P1 P1B VDD VSS tgate
xxtop2p XTP VGN P2 P2B VDD VSS tgate
xxtop2n XTN VGP P2 P2B VDD VSS tgate
xtop1p TP VCMI P1 P1B VDD VSS tgate
xtop1n TN VCMI P1 P1B VDD VSS tgate
xtop2p TP VGN P2 P2B VDD VSS tgate
xtop2n TN VGP P2 P2B VDD VSS tgate

* integrating capacitors
xcip VGN OUTP cap_cmim w=19.95u l=19.95u
xcin VGP OUTN cap_cmim w=19.95u l=19.95u

* reset across the pair
xrstout OUTP OUTN RST RSTB VDD VSS tgate
xrstvg VGP VGN RST RSTB VDD VSS tgate
* The virtual grounds have no DC path of their own, so the reset also
* ties them to VCMI. CMC is left to the CMFB, which keeps running: forcing
* it to VBC let the outputs run to the rail within the reset cycle.
xrstcmp VGP VCMI RST RSTB VDD VSS tgate
xrstcmn VGN VCMI RST RSTB VDD VSS tgate

* estimated wire loads
cwvgp VGP VSS 20f
cwvgn VGN VSS 20f
* outputs: route to the three comparators and back to Cg
cwoutp OUTP VSS 40f
cwoutn OUTN VSS 40f
.ends integ2
