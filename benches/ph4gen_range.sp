* ph4gen_range: phase edges of jd_ph4gen_1 at the ends of its input range
* ==============================================================================
* ph4gen_range.sp        jd_ph4gen_1 at the ends of its load and edge range
* ==============================================================================

* Each case has its own instance and clock in the one transient. The high
* time of each CLK is duty times T at 50% of VDD, so the pulse width leaves
* out the half ramp on each edge. Rows that set no duty run the low end of the
* CLK duty range, 49%. Every phase edge is taken after the third rise of its
* own CLK, when the phases have settled.
.param period=1.2n first=0.2n duty=0.49
.param ramp={0.1n / 0.6} slow_ramp={0.15n / 0.6}
.param start={first + 2 * period + ramp / 2}
.param slow_start={first + 2 * period + slow_ramp / 2}
.options num_threads=1

vdd vdd 0 {vdd}
vss vss 0 0

* ------------------------------------------------------------------------------
* odd_light: PH1 and PH3 at 20 fF, PH2 and PH4 at 60 fF
* ------------------------------------------------------------------------------

vclk_odd_light clk_odd_light 0 pulse(0 {vdd} {first} {ramp} {ramp} {duty * period - ramp} {period})
xodd_light clk_odd_light odd_light_ph1 odd_light_ph2 odd_light_ph3 odd_light_ph4 vdd vss jd_ph4gen_1
cload_odd_light_ph1 odd_light_ph1 0 20f
cload_odd_light_ph2 odd_light_ph2 0 60f
cload_odd_light_ph3 odd_light_ph3 0 20f
cload_odd_light_ph4 odd_light_ph4 0 60f

* ------------------------------------------------------------------------------
* even_light: PH1 and PH3 at 60 fF, PH2 and PH4 at 20 fF
* ------------------------------------------------------------------------------

vclk_even_light clk_even_light 0 pulse(0 {vdd} {first} {ramp} {ramp} {duty * period - ramp} {period})
xeven_light clk_even_light even_light_ph1 even_light_ph2 even_light_ph3 even_light_ph4 vdd vss jd_ph4gen_1
cload_even_light_ph1 even_light_ph1 0 60f
cload_even_light_ph2 even_light_ph2 0 20f
cload_even_light_ph3 even_light_ph3 0 60f
cload_even_light_ph4 even_light_ph4 0 20f

* ------------------------------------------------------------------------------
* slow_edge: CLK edges of 0.15 ns (20% to 80%), 42 fF on every phase
* ------------------------------------------------------------------------------

vclk_slow_edge clk_slow_edge 0 pulse(0 {vdd} {first} {slow_ramp} {slow_ramp} {duty * period - slow_ramp} {period})
xslow_edge clk_slow_edge slow_edge_ph1 slow_edge_ph2 slow_edge_ph3 slow_edge_ph4 vdd vss jd_ph4gen_1
cload_slow_edge_ph1 slow_edge_ph1 0 42f
cload_slow_edge_ph2 slow_edge_ph2 0 42f
cload_slow_edge_ph3 slow_edge_ph3 0 42f
cload_slow_edge_ph4 slow_edge_ph4 0 42f

.tran 1p {first + 5 * period} 0 2p

* ------------------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------------------

* period of each clock
.meas tran odd_light_clk_rise3 when v(clk_odd_light)={vdd/2} rise=3
.meas tran odd_light_clk_rise4 when v(clk_odd_light)={vdd/2} rise=4
.meas tran even_light_clk_rise3 when v(clk_even_light)={vdd/2} rise=3
.meas tran even_light_clk_rise4 when v(clk_even_light)={vdd/2} rise=4
.meas tran slow_edge_clk_rise3 when v(clk_slow_edge)={vdd/2} rise=3
.meas tran slow_edge_clk_rise4 when v(clk_slow_edge)={vdd/2} rise=4

* odd_light, two rises and two falls of each phase after the third rise of CLK
.meas tran odd_light_ph1_rise1 when v(odd_light_ph1)={vdd/2} rise=1 td={start}
.meas tran odd_light_ph1_rise2 when v(odd_light_ph1)={vdd/2} rise=2 td={start}
.meas tran odd_light_ph1_fall1 when v(odd_light_ph1)={vdd/2} fall=1 td={start}
.meas tran odd_light_ph1_fall2 when v(odd_light_ph1)={vdd/2} fall=2 td={start}
.meas tran odd_light_ph2_rise1 when v(odd_light_ph2)={vdd/2} rise=1 td={start}
.meas tran odd_light_ph2_rise2 when v(odd_light_ph2)={vdd/2} rise=2 td={start}
.meas tran odd_light_ph2_fall1 when v(odd_light_ph2)={vdd/2} fall=1 td={start}
.meas tran odd_light_ph2_fall2 when v(odd_light_ph2)={vdd/2} fall=2 td={start}
.meas tran odd_light_ph3_rise1 when v(odd_light_ph3)={vdd/2} rise=1 td={start}
.meas tran odd_light_ph3_rise2 when v(odd_light_ph3)={vdd/2} rise=2 td={start}
.meas tran odd_light_ph3_fall1 when v(odd_light_ph3)={vdd/2} fall=1 td={start}
.meas tran odd_light_ph3_fall2 when v(odd_light_ph3)={vdd/2} fall=2 td={start}
.meas tran odd_light_ph4_rise1 when v(odd_light_ph4)={vdd/2} rise=1 td={start}
.meas tran odd_light_ph4_rise2 when v(odd_light_ph4)={vdd/2} rise=2 td={start}
.meas tran odd_light_ph4_fall1 when v(odd_light_ph4)={vdd/2} fall=1 td={start}
.meas tran odd_light_ph4_fall2 when v(odd_light_ph4)={vdd/2} fall=2 td={start}

* even_light
.meas tran even_light_ph1_rise1 when v(even_light_ph1)={vdd/2} rise=1 td={start}
.meas tran even_light_ph1_rise2 when v(even_light_ph1)={vdd/2} rise=2 td={start}
.meas tran even_light_ph1_fall1 when v(even_light_ph1)={vdd/2} fall=1 td={start}
.meas tran even_light_ph1_fall2 when v(even_light_ph1)={vdd/2} fall=2 td={start}
.meas tran even_light_ph2_rise1 when v(even_light_ph2)={vdd/2} rise=1 td={start}
.meas tran even_light_ph2_rise2 when v(even_light_ph2)={vdd/2} rise=2 td={start}
.meas tran even_light_ph2_fall1 when v(even_light_ph2)={vdd/2} fall=1 td={start}
.meas tran even_light_ph2_fall2 when v(even_light_ph2)={vdd/2} fall=2 td={start}
.meas tran even_light_ph3_rise1 when v(even_light_ph3)={vdd/2} rise=1 td={start}
.meas tran even_light_ph3_rise2 when v(even_light_ph3)={vdd/2} rise=2 td={start}
.meas tran even_light_ph3_fall1 when v(even_light_ph3)={vdd/2} fall=1 td={start}
.meas tran even_light_ph3_fall2 when v(even_light_ph3)={vdd/2} fall=2 td={start}
.meas tran even_light_ph4_rise1 when v(even_light_ph4)={vdd/2} rise=1 td={start}
.meas tran even_light_ph4_rise2 when v(even_light_ph4)={vdd/2} rise=2 td={start}
.meas tran even_light_ph4_fall1 when v(even_light_ph4)={vdd/2} fall=1 td={start}
.meas tran even_light_ph4_fall2 when v(even_light_ph4)={vdd/2} fall=2 td={start}

* slow_edge, from the third rise of its slower CLK
.meas tran slow_edge_ph1_rise1 when v(slow_edge_ph1)={vdd/2} rise=1 td={slow_start}
.meas tran slow_edge_ph1_rise2 when v(slow_edge_ph1)={vdd/2} rise=2 td={slow_start}
.meas tran slow_edge_ph1_fall1 when v(slow_edge_ph1)={vdd/2} fall=1 td={slow_start}
.meas tran slow_edge_ph1_fall2 when v(slow_edge_ph1)={vdd/2} fall=2 td={slow_start}
.meas tran slow_edge_ph2_rise1 when v(slow_edge_ph2)={vdd/2} rise=1 td={slow_start}
.meas tran slow_edge_ph2_rise2 when v(slow_edge_ph2)={vdd/2} rise=2 td={slow_start}
.meas tran slow_edge_ph2_fall1 when v(slow_edge_ph2)={vdd/2} fall=1 td={slow_start}
.meas tran slow_edge_ph2_fall2 when v(slow_edge_ph2)={vdd/2} fall=2 td={slow_start}
.meas tran slow_edge_ph3_rise1 when v(slow_edge_ph3)={vdd/2} rise=1 td={slow_start}
.meas tran slow_edge_ph3_rise2 when v(slow_edge_ph3)={vdd/2} rise=2 td={slow_start}
.meas tran slow_edge_ph3_fall1 when v(slow_edge_ph3)={vdd/2} fall=1 td={slow_start}
.meas tran slow_edge_ph3_fall2 when v(slow_edge_ph3)={vdd/2} fall=2 td={slow_start}
.meas tran slow_edge_ph4_rise1 when v(slow_edge_ph4)={vdd/2} rise=1 td={slow_start}
.meas tran slow_edge_ph4_rise2 when v(slow_edge_ph4)={vdd/2} rise=2 td={slow_start}
.meas tran slow_edge_ph4_fall1 when v(slow_edge_ph4)={vdd/2} fall=1 td={slow_start}
.meas tran slow_edge_ph4_fall2 when v(slow_edge_ph4)={vdd/2} fall=2 td={slow_start}
.end
