* ==============================================================================
* jd_holdfix_1.cdl       two-stage hold-fix buffer, X = A
* ==============================================================================
.SUBCKT jd_holdfix_1 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B

* first stage: narrow and long, for the delay of the fix at a low input capacitance
MN1 n1 A VSS VSS sg13_lv_nmos w=0.15u l=0.19u ng=1 m=1
MP1 n1 A VDD VDD sg13_lv_pmos w=0.45u l=0.19u ng=1 m=1

* output stage: the devices of sg13g2_inv_1
MN2 X n1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP2 X n1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS jd_holdfix_1
