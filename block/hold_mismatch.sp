* hold_mismatch: phase steps of jd_ph4gen_1 and delay of jd_holdfix_1, one mismatch draw
* ==============================================================================
* hold_mismatch.sp       mismatch draw of the phase step and hold fix
* ==============================================================================

* Both cells sit in one circuit, so a seed draws the devices of each and the
* step and the fix delay of a sample come from the same draw.
.lib $models $section
.options seed=$seed
.temp $temperature
.param vdd=$vdd
.include $ph4gen
.include $holdfix
.options num_threads=1

* CLK at the block period, 50% high at 50% of VDD. The steps are taken on
* the second rise and fall of CLK, which agree with the third within 0.01 ps
* at every corner, to keep the run short. The first steps are off by up to
* 12 ps, because they start from the operating point.
.param period=1.5n ramp={0.1n / 0.6} first=0.2n
.param start={first + period + ramp / 2}

vdd vdd 0 {vdd}
vss vss 0 0
vclk clk 0 pulse(0 {vdd} {first} {ramp} {ramp} {0.5 * period - ramp} {period})
xgen clk ph1 ph2 ph3 ph4 vdd vss jd_ph4gen_1

* loads of eight flip-flop clock pins and wire
cload_ph1 ph1 0 42f
cload_ph2 ph2 0 42f
cload_ph3 ph3 0 42f
cload_ph4 ph4 0 42f

* hold fix, one pulse of the clock's shape
va a 0 pulse(0 {vdd} {first} {ramp} {ramp} {0.5 * period - ramp} {10 * period})
xfix a x vdd vss jd_holdfix_1
cload_x x 0 6f

* A 10 ps step limit keeps each edge within about 0.2 ps of a 1 ps run.
.tran 1p {start + period} 0 10p

* steps on rises of the phases
.meas tran step_ph1_ph2 trig v(ph1) val={vdd / 2} td={start} rise=1
+                       targ v(ph2) val={vdd / 2} td={start} rise=1
.meas tran step_ph3_ph4 trig v(ph3) val={vdd / 2} td={start + period / 2} rise=1
+                       targ v(ph4) val={vdd / 2} td={start + period / 2} rise=1

* fix delay on both output edges
.meas tran fix_rise trig v(a) val={vdd / 2} rise=1 targ v(x) val={vdd / 2} rise=1
.meas tran fix_fall trig v(a) val={vdd / 2} fall=1 targ v(x) val={vdd / 2} fall=1
.end
