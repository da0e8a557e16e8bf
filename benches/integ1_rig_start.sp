* integ1_rig_start: bench-only CMFB start for a deck with an integ1_rig
* instance xrig and its outputs on x1p and x1n
* Bench-only start: CMC gets the DC path that the switched CMFB stands for,
* out_cm - (VCMO - VBC), so the operating point starts the CMFB capacitors
* with their working charge. The path is 1 kOhm in the operating point and
* 1 GOhm in the transient, where it moves CMC by microvolts within the run.
* At 105 C the off CMFB switches leak more than 1 GOhm lets through, and a
* weak start left the outputs 220 mV below VCMO at ss and 1.08 V.
ecm1 cm1 0 vol='(v(x1p) + v(x1n))/2 - v(xrig.vcmo) + v(xrig.xint1.xcore.vbc)'
bcm1 xrig.xint1.xcore.cmc cm1 i='(v(xrig.xint1.xcore.cmc) - v(cm1)) * (time > 0 ? 1e-9 : 1e-3)'
ecm2 cm2 0 vol='(v(xrig.x2load_p) + v(xrig.x2load_n))/2 - v(xrig.vcmo) + v(xrig.xint2.vbc)'
bcm2 xrig.xint2.cmc cm2 i='(v(xrig.xint2.cmc) - v(cm2)) * (time > 0 ? 1e-9 : 1e-3)'
