* ==============================================================================
* jd_ph4gen_1.cdl        four overlapping phases from one clock
* ==============================================================================
.SUBCKT jd_ph4gen_1 CLK PH1 PH2 PH3 PH4 VDD VSS
*.PININFO CLK:I PH1:O PH2:O PH3:O PH4:O VDD:B VSS:B

* input stage
MN0 clk_n CLK VSS VSS sg13_lv_nmos w=0.93u l=0.13u ng=1 m=1
MP0 clk_n CLK VDD VDD sg13_lv_pmos w=1.24u l=0.13u ng=1 m=1

* driver of the first splitter, three fingers
MN1 early clk_n VSS VSS sg13_lv_nmos w=2.22u l=0.13u ng=3 m=1
MP1 early clk_n VDD VDD sg13_lv_pmos w=2.61u l=0.13u ng=3 m=1

* chain of d: a stack of three, two inverters, then a stage as the input stage
MN2A d1 clk_n n2a VSS sg13_lv_nmos w=0.45u l=0.195u ng=1 m=1
MN2B n2a clk_n n2b VSS sg13_lv_nmos w=0.45u l=0.195u ng=1 m=1
MN2C n2b clk_n VSS VSS sg13_lv_nmos w=0.45u l=0.195u ng=1 m=1
MP2A d1 clk_n p2a VDD sg13_lv_pmos w=0.89u l=0.195u ng=1 m=1
MP2B p2a clk_n p2b VDD sg13_lv_pmos w=0.89u l=0.195u ng=1 m=1
MP2C p2b clk_n VDD VDD sg13_lv_pmos w=0.89u l=0.195u ng=1 m=1
MN3 d2 d1 VSS VSS sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
MP3 d2 d1 VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
MN4 d3 d2 VSS VSS sg13_lv_nmos w=0.53u l=0.13u ng=1 m=1
MP4 d3 d2 VDD VDD sg13_lv_pmos w=1.07u l=0.13u ng=1 m=1
MN5 d4 d3 VSS VSS sg13_lv_nmos w=0.93u l=0.13u ng=1 m=1
MP5 d4 d3 VDD VDD sg13_lv_pmos w=1.24u l=0.13u ng=1 m=1

* driver of the second splitter, as the first
MN6 late d4 VSS VSS sg13_lv_nmos w=2.22u l=0.13u ng=3 m=1
MP6 late d4 VDD VDD sg13_lv_pmos w=2.61u l=0.13u ng=3 m=1

* first splitter: PH1 through two inverters, PH3 through an always-on
* transmission gate and one inverter
MN7 early_n early VSS VSS sg13_lv_nmos w=0.76u l=0.13u ng=2 m=1
MP7 early_n early VDD VDD sg13_lv_pmos w=1.50u l=0.13u ng=2 m=1
MN8 PH1 early_n VSS VSS sg13_lv_nmos w=2.96u l=0.13u ng=4 m=1
MP8 PH1 early_n VDD VDD sg13_lv_pmos w=4.48u l=0.13u ng=4 m=1
MN9 early_p VDD early VSS sg13_lv_nmos w=0.84u l=0.13u ng=1 m=1
MP9 early_p VSS early VDD sg13_lv_pmos w=1.24u l=0.13u ng=1 m=1
MN10 PH3 early_p VSS VSS sg13_lv_nmos w=3.72u l=0.13u ng=4 m=1
MP10 PH3 early_p VDD VDD sg13_lv_pmos w=4.96u l=0.13u ng=4 m=1

* second splitter: PH2 and PH4, as the first
MN11 late_n late VSS VSS sg13_lv_nmos w=0.76u l=0.13u ng=2 m=1
MP11 late_n late VDD VDD sg13_lv_pmos w=1.50u l=0.13u ng=2 m=1
MN12 PH2 late_n VSS VSS sg13_lv_nmos w=2.96u l=0.13u ng=4 m=1
MP12 PH2 late_n VDD VDD sg13_lv_pmos w=4.48u l=0.13u ng=4 m=1
MN13 late_p VDD late VSS sg13_lv_nmos w=0.84u l=0.13u ng=1 m=1
MP13 late_p VSS late VDD sg13_lv_pmos w=1.24u l=0.13u ng=1 m=1
MN14 PH4 late_p VSS VSS sg13_lv_nmos w=3.72u l=0.13u ng=4 m=1
MP14 PH4 late_p VDD VDD sg13_lv_pmos w=4.96u l=0.13u ng=4 m=1
.ENDS jd_ph4gen_1
