* ==============================================================================
* jd_ph4gen_1.cdl        four overlapping phases from one clock
* ==============================================================================
.SUBCKT jd_ph4gen_1 CLK PH1 PH2 PH3 PH4 VDD VSS
*.PININFO CLK:I PH1:O PH2:O PH3:O PH4:O VDD:B VSS:B

* input stage, the devices of sg13g2_inv_1
MN0 clk_n CLK VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP0 clk_n CLK VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1

* driver of the first splitter, the devices of sg13g2_inv_4
MN1 early clk_n VSS VSS sg13_lv_nmos w=2.96u l=0.13u ng=4 m=1
MP1 early clk_n VDD VDD sg13_lv_pmos w=4.48u l=0.13u ng=4 m=1

* chain of d: three long-channel stages and the devices of sg13g2_inv_1
MN2 d1 clk_n VSS VSS sg13_lv_nmos w=0.35u l=0.265u ng=1 m=1
MP2 d1 clk_n VDD VDD sg13_lv_pmos w=0.80u l=0.265u ng=1 m=1
MN3 d2 d1 VSS VSS sg13_lv_nmos w=0.35u l=0.265u ng=1 m=1
MP3 d2 d1 VDD VDD sg13_lv_pmos w=0.80u l=0.265u ng=1 m=1
MN4 d3 d2 VSS VSS sg13_lv_nmos w=0.35u l=0.265u ng=1 m=1
MP4 d3 d2 VDD VDD sg13_lv_pmos w=0.80u l=0.265u ng=1 m=1
MN5 d4 d3 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP5 d4 d3 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1

* driver of the second splitter, as the first
MN6 late d4 VSS VSS sg13_lv_nmos w=2.96u l=0.13u ng=4 m=1
MP6 late d4 VDD VDD sg13_lv_pmos w=4.48u l=0.13u ng=4 m=1

* first splitter: PH1 through two inverters, PH3 through an always-on
* transmission gate and one inverter
MN7 early_n early VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=2 m=1
MP7 early_n early VDD VDD sg13_lv_pmos w=1.68u l=0.13u ng=2 m=1
MN8 PH1 early_n VSS VSS sg13_lv_nmos w=2.96u l=0.13u ng=4 m=1
MP8 PH1 early_n VDD VDD sg13_lv_pmos w=4.48u l=0.13u ng=4 m=1
MN9 early_p VDD early VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP9 early_p VSS early VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN10 PH3 early_p VSS VSS sg13_lv_nmos w=3.32u l=0.13u ng=4 m=1
MP10 PH3 early_p VDD VDD sg13_lv_pmos w=4.96u l=0.13u ng=4 m=1

* second splitter: PH2 and PH4, as the first
MN11 late_n late VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=2 m=1
MP11 late_n late VDD VDD sg13_lv_pmos w=1.68u l=0.13u ng=2 m=1
MN12 PH2 late_n VSS VSS sg13_lv_nmos w=2.96u l=0.13u ng=4 m=1
MP12 PH2 late_n VDD VDD sg13_lv_pmos w=4.48u l=0.13u ng=4 m=1
MN13 late_p VDD late VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP13 late_p VSS late VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN14 PH4 late_p VSS VSS sg13_lv_nmos w=3.32u l=0.13u ng=4 m=1
MP14 PH4 late_p VDD VDD sg13_lv_pmos w=4.96u l=0.13u ng=4 m=1
.ENDS jd_ph4gen_1
