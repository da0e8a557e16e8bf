* dwasel: unit rotation cells and the complementary selects of the DAC units
.include kawmod_dwa.sp

.subckt dwasel VDD VSS CLK RST_N DWA_EN D0 D1 D2 S0 S0B S1 S1B S2 S2B
xlogic CLK DWA_EN RST_N D2 D1 D0 S2 S1 S0 VDD VSS kawmod_dwa

* The units take both polarities, and the logic gives one.
xinv0 S0B S0 VDD VSS sg13g2_inv_1
xinv1 S1B S1 VDD VSS sg13g2_inv_1
xinv2 S2B S2 VDD VSS sg13g2_inv_1
.ends dwasel
