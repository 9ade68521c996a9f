* hold_path: direct hold path of ph4bank from a PH1 to a PH2 flip-flop
* ==============================================================================
* hold_path.sp           direct hold path of ph4bank, transistor level
* ==============================================================================

.lib $models $section
.temp $temperature
.param vdd=$vdd
.include $ph4gen
.include $holdfix
.include $flipflop
.options num_threads=1

* CLK at the block period, 50% high at 50% of VDD, with 0.1 ns edges from
* 20% to 80%. Cycle 0 primes every flip-flop, because the phases of cycle 0
* start from the operating point. The path launches rising data on cycle 1
* and falling data on cycle 2. A search run stops after cycle 1, so the
* measures of cycle 2 fail there and are not read.
.param period=1.5n ramp={0.1n / 0.6} first=0.2n
.param cycle_1={first + period} cycle_2={first + 2 * period}

vdd vdd 0 {vdd}
vss vss 0 0
vclk clk 0 pulse(0 {vdd} {first} {ramp} {ramp} {0.5 * period - ramp} {period})
xgen clk ph1 ph2 ph3 ph4 vdd vss jd_ph4gen_1

* ------------------------------------------------------------------------------
* Phase loads
* ------------------------------------------------------------------------------

* Eight clock pins of sg13g2_dfrbpq_1 (2.77 fF each in the kit Liberty) and
* 20 fF of wire on each phase, so each real flip-flop takes one pin's worth
* off its phase's capacitor. PH1 carries the two launch flip-flops, PH2 the
* two capture and four search flip-flops.
.param pin=2.77f load=42f
cload_ph1 ph1 0 {load - 2 * pin}
cload_ph2 ph2 0 {load - 6 * pin}
cload_ph3 ph3 0 {load}
cload_ph4 ph4 0 {load}

* ------------------------------------------------------------------------------
* Paths
* ------------------------------------------------------------------------------

* launch data, changed mid-cycle well away from the PH1 rise
vlaunch launch_d 0 pwl(0 0 {first + 0.5 * period} 0 {first + 0.5 * period + ramp} {vdd}
+                     {cycle_1 + 0.5 * period} {vdd} {cycle_1 + 0.5 * period + ramp} 0)

* bare: Q straight to D, as a direct wire in ph4bank's bare variant
xlaunch_bare bare_d ph1 launch_d vdd vdd vss sg13g2_dfrbpq_1
xcapture_bare bare_q ph2 bare_d vdd vdd vss sg13g2_dfrbpq_1

* fixed: Q through one jd_holdfix_1
xlaunch_fixed fixed_q ph1 launch_d vdd vdd vss sg13g2_dfrbpq_1
xfix fixed_q fixed_d vdd vss jd_holdfix_1
xcapture_fixed fixed_capture_q ph2 fixed_d vdd vdd vss sg13g2_dfrbpq_1

* ------------------------------------------------------------------------------
* Hold searches
* ------------------------------------------------------------------------------

* Each search flip-flop captures the new value on cycle 0 and is given the
* old value 600 ps ahead of the cycle 1 edge of PH2 (edge). The new value
* returns with its 50% point at edge plus the search's offset (at) and with
* the 20% to 80% slew of its path (the full ramp is slew / 0.6). A rise
* search takes old 0 and new VDD, a fall search the reverse.
.param edge=$edge prime={edge - 600p}
.param bare_rise_at=$bare_rise_at     bare_rise_ramp=$bare_rise_ramp
.param bare_fall_at=$bare_fall_at     bare_fall_ramp=$bare_fall_ramp
.param fixed_rise_at=$fixed_rise_at   fixed_rise_ramp=$fixed_rise_ramp
.param fixed_fall_at=$fixed_fall_at   fixed_fall_ramp=$fixed_fall_ramp

vsearch_bare_rise search_bare_rise_d 0 pwl(0 {vdd} {prime} {vdd} {prime + ramp} 0
+   {edge + bare_rise_at - bare_rise_ramp / 2} 0 {edge + bare_rise_at + bare_rise_ramp / 2} {vdd})
vsearch_bare_fall search_bare_fall_d 0 pwl(0 0 {prime} 0 {prime + ramp} {vdd}
+   {edge + bare_fall_at - bare_fall_ramp / 2} {vdd} {edge + bare_fall_at + bare_fall_ramp / 2} 0)
vsearch_fixed_rise search_fixed_rise_d 0 pwl(0 {vdd} {prime} {vdd} {prime + ramp} 0
+   {edge + fixed_rise_at - fixed_rise_ramp / 2} 0 {edge + fixed_rise_at + fixed_rise_ramp / 2} {vdd})
vsearch_fixed_fall search_fixed_fall_d 0 pwl(0 0 {prime} 0 {prime + ramp} {vdd}
+   {edge + fixed_fall_at - fixed_fall_ramp / 2} {vdd} {edge + fixed_fall_at + fixed_fall_ramp / 2} 0)

xsearch_bare_rise search_bare_rise_q ph2 search_bare_rise_d vdd vdd vss sg13g2_dfrbpq_1
xsearch_bare_fall search_bare_fall_q ph2 search_bare_fall_d vdd vdd vss sg13g2_dfrbpq_1
xsearch_fixed_rise search_fixed_rise_q ph2 search_fixed_rise_d vdd vdd vss sg13g2_dfrbpq_1
xsearch_fixed_fall search_fixed_fall_q ph2 search_fixed_fall_d vdd vdd vss sg13g2_dfrbpq_1

* The data edges at D take under 30 ps from 20% to 80%. A step limit of
* 10 ps drew them up to 2.4 ps slow and moved the slack by up to 1.7 ps,
* while 2 ps agrees with 1 ps within 0.1 ps on the path. The PWL corners of
* the search edges are breakpoints and are hit exactly.
.param stop=$stop
.tran 1p {stop} 0 2p

* ------------------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------------------

* phase edges at the clock pins
.meas tran ph1_cycle_1 when v(ph1)={vdd / 2} rise=1 td={cycle_1}
.meas tran ph2_cycle_1 when v(ph2)={vdd / 2} rise=1 td={cycle_1}
.meas tran ph1_cycle_2 when v(ph1)={vdd / 2} rise=1 td={cycle_2}
.meas tran ph2_cycle_2 when v(ph2)={vdd / 2} rise=1 td={cycle_2}

* fixed launch Q, new data rising on cycle 1 and falling on cycle 2
.meas tran fixed_q_rise when v(fixed_q)={vdd / 2} rise=1 td={cycle_1}
.meas tran fixed_q_fall when v(fixed_q)={vdd / 2} fall=1 td={cycle_2}

* arrival at the capture D
.meas tran bare_d_rise when v(bare_d)={vdd / 2} rise=1 td={cycle_1}
.meas tran bare_d_fall when v(bare_d)={vdd / 2} fall=1 td={cycle_2}
.meas tran fixed_d_rise when v(fixed_d)={vdd / 2} rise=1 td={cycle_1}
.meas tran fixed_d_fall when v(fixed_d)={vdd / 2} fall=1 td={cycle_2}

* data slew at the capture D, 20% to 80%
.meas tran bare_slew_rise trig v(bare_d) val={0.2 * vdd} rise=1 td={cycle_1}
+                         targ v(bare_d) val={0.8 * vdd} rise=1 td={cycle_1}
.meas tran bare_slew_fall trig v(bare_d) val={0.8 * vdd} fall=1 td={cycle_2}
+                         targ v(bare_d) val={0.2 * vdd} fall=1 td={cycle_2}
.meas tran fixed_slew_rise trig v(fixed_d) val={0.2 * vdd} rise=1 td={cycle_1}
+                          targ v(fixed_d) val={0.8 * vdd} rise=1 td={cycle_1}
.meas tran fixed_slew_fall trig v(fixed_d) val={0.8 * vdd} fall=1 td={cycle_2}
+                          targ v(fixed_d) val={0.2 * vdd} fall=1 td={cycle_2}

* search Q just before the edge and 700 ps after it
.meas tran bare_rise_before find v(search_bare_rise_q) at={edge - 50p}
.meas tran bare_fall_before find v(search_bare_fall_q) at={edge - 50p}
.meas tran fixed_rise_before find v(search_fixed_rise_q) at={edge - 50p}
.meas tran fixed_fall_before find v(search_fixed_fall_q) at={edge - 50p}
.meas tran bare_rise_after find v(search_bare_rise_q) at={edge + 700p}
.meas tran bare_fall_after find v(search_bare_fall_q) at={edge + 700p}
.meas tran fixed_rise_after find v(search_fixed_rise_q) at={edge + 700p}
.meas tran fixed_fall_after find v(search_fixed_fall_q) at={edge + 700p}
.end
