* integ1_rig_start: bench-only CMFB start for a deck with an integ1_rig
* instance xrig and its outputs on x1p and x1n
* Bench-only start: CMC gets the DC path that the switched CMFB stands for,
* out_cm - (VCMO - VBC) through 1 GOhm, so the operating point starts the
* CMFB capacitors with their working charge. 1 GOhm outweighs the leakage
* of the CMFB switches yet moves CMC by microvolts within the run.
ecm1 cm1 0 vol='(v(x1p) + v(x1n))/2 - v(xrig.vcmo) + v(xrig.xint1.xcore.vbc)'
rcm1 cm1 xrig.xint1.xcore.cmc 1e9
ecm2 cm2 0 vol='(v(xrig.x2load_p) + v(xrig.x2load_n))/2 - v(xrig.vcmo) + v(xrig.xint2.vbc)'
rcm2 cm2 xrig.xint2.cmc 1e9
