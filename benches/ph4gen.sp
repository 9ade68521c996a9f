* ph4gen: phase edges of jd_ph4gen_1 at T = 1.2 ns
* ==============================================================================
* ph4gen.sp              phase edges of jd_ph4gen_1
* ==============================================================================

* The high time of CLK is duty times T at 50% of VDD, so the pulse width
* leaves out the half ramp on each edge. Rows that set no duty run the low end
* of the CLK duty range, 49%. Every phase edge is taken after the third rise
* of CLK, when the phases have settled.
.param period=1.2n ramp={0.1n / 0.6} first=0.2n duty=0.49
.param start={first + 2 * period + ramp / 2}
.options num_threads=1

vdd vdd 0 {vdd}
vss vss 0 0
vclk clk 0 pulse(0 {vdd} {first} {ramp} {ramp} {duty * period - ramp} {period})
xdut clk ph1 ph2 ph3 ph4 vdd vss jd_ph4gen_1

* loads
cload_ph1 ph1 0 42f
cload_ph2 ph2 0 42f
cload_ph3 ph3 0 42f
cload_ph4 ph4 0 42f

.tran 1p {first + 5 * period} 0 2p

* period
.meas tran clk_rise3 when v(clk)={vdd/2} rise=3
.meas tran clk_rise4 when v(clk)={vdd/2} rise=4

* two rises and two falls of each phase after the third rise of CLK
.meas tran ph1_rise1 when v(ph1)={vdd/2} rise=1 td={start}
.meas tran ph1_rise2 when v(ph1)={vdd/2} rise=2 td={start}
.meas tran ph1_fall1 when v(ph1)={vdd/2} fall=1 td={start}
.meas tran ph1_fall2 when v(ph1)={vdd/2} fall=2 td={start}
.meas tran ph2_rise1 when v(ph2)={vdd/2} rise=1 td={start}
.meas tran ph2_rise2 when v(ph2)={vdd/2} rise=2 td={start}
.meas tran ph2_fall1 when v(ph2)={vdd/2} fall=1 td={start}
.meas tran ph2_fall2 when v(ph2)={vdd/2} fall=2 td={start}
.meas tran ph3_rise1 when v(ph3)={vdd/2} rise=1 td={start}
.meas tran ph3_rise2 when v(ph3)={vdd/2} rise=2 td={start}
.meas tran ph3_fall1 when v(ph3)={vdd/2} fall=1 td={start}
.meas tran ph3_fall2 when v(ph3)={vdd/2} fall=2 td={start}
.meas tran ph4_rise1 when v(ph4)={vdd/2} rise=1 td={start}
.meas tran ph4_rise2 when v(ph4)={vdd/2} rise=2 td={start}
.meas tran ph4_fall1 when v(ph4)={vdd/2} fall=1 td={start}
.meas tran ph4_fall2 when v(ph4)={vdd/2} fall=2 td={start}
.end
