wendac settle: full-scale settling and slew of the whole macro (Specification, "settling time", "slew rate")
* Reset (EN high), then EN = 1, MODE and code 0x00 clocked in on the first CLK rising edge: the
* wake-up to 0x00. 0x00 -> 0xFF on the second edge and 0xFF -> 0x00 on the third; EN = 0 on the
* fourth (off); EN = 1 and 0xFF on the fifth: the wake-up to 0xFF. D and EN change at CLK falling
* edges. Each window is tw, four times the settling limit (1 us fast, 6 us slow) and at least the
* wake bound (1 us, 3 us), so the steps are judged one wake bound after the first edge (review
* finding K3); a final value is the mean of VOUT over the last 5% of its window. Settling and
* wake-up run from the CLK edge at the pin until VOUT last leaves +/-1.2 mV.
* Prints the state it ran in: step_mv (the full-scale step seen, the smaller of the two), v_mq and
* v_eq (MQ and EQ as the buffer receives them, over the last 5% of the rising step's window) and
* ibias_ua (the current delivered into IBIAS there). Wake-up: wake_00_ns, wake_ff_ns, wake_ns
* (the slower), wake_glitch_mv (VOUT beyond its settled level, away from where it started, the
* larger of the two wake-ups), wake_step_mv (the rise of the wake-up to 0xFF, from VOUT at its
* edge to its final value: a macro that did not wake again reads about 0). Off: idd_off_ua, the current from VDD, VREFH and VREFL and into
* IBIAS over the last 5% of the off window, each taken by its magnitude.
.param mode=1
.param tw={mode > 0.5 ? 1u : 6u}
* Time steps of at most 1 ns (fast) and 4 ns (slow) resolve the last exit from the band to a step,
* 0.4% of each limit (0.25 and 1 ns in the first cut, which took 90 to 140 s a run)
.param tmax={mode > 0.5 ? 1n : 4n}
.param t1=200n
.param t2={t1+tw}
.param t3={t1+2*tw}
.param tend={t1+5*tw}
.include inc/macro.inc
vclk clk_i 0 pulse(0 {vdd} {t1} 0.1n 0.1n {tw/2} {tw})
vrst rst_i 0 pwl(0 0 100n 0 100.1n {vdd})
vmode mode_i 0 {mode*vdd}
* EN: low from the falling edge after the third rising edge, high again after the fourth
ven en_i 0 pwl(0 {vdd} {t3+tw/2} {vdd} {t3+tw/2+0.1n} 0 {t3+1.5*tw} 0 {t3+1.5*tw+0.1n} {vdd})
* D: 0x00, then 0xFF from the falling edge after t1, 0x00 from the one after t2, 0xFF from the one
* after the fourth edge
vdall dall 0 pwl(0 0 {t1+tw/2} 0 {t1+tw/2+0.1n} {vdd} {t2+tw/2} {vdd} {t2+tw/2+0.1n} 0 {t3+1.5*tw} 0 {t3+1.5*tw+0.1n} {vdd})
vd7 d7_i dall 0
vd6 d6_i dall 0
vd5 d5_i dall 0
vd4 d4_i dall 0
vd3 d3_i dall 0
vd2 d2_i dall 0
vd1 d1_i dall 0
vd0 d0_i dall 0
* the window length as a node, for the .control section
vptw ptw 0 {tw}
.save v(vout) v(clk) v(ptw) v(vdd) v(xdut.mq) v(xdut.eq) i(vvdd) i(vrefh_src) i(vrefl_src) i(vmib)
* KLU as the direct solver: the same figures to the printed digits and a tenth to a fifth less
* CPU time (design notes, item 61)
.option klu
.tran 0.1n {tend} 0 {tmax}
.control
run
let tw = v(ptw)[0]
let vh = v(vdd)[0]/2
meas tran tc1 when v(clk)=vh rise=1
meas tran tc2 when v(clk)=vh rise=2
meas tran tc3 when v(clk)=vh rise=3
meas tran tc4 when v(clk)=vh rise=4
meas tran tc5 when v(clk)=vh rise=5
let tend = vecmax(time)
let a0 = tc2 - 0.05*tw
let a1 = tc3 - 0.05*tw
let a2 = tc4 - 0.05*tw
let a3 = tc5 - 0.05*tw
let a4 = tend - 0.05*tw
meas tran v00 avg v(vout) from=a0 to=tc2
meas tran vff avg v(vout) from=a1 to=tc3
meas tran v00e avg v(vout) from=a2 to=tc4
meas tran vffw avg v(vout) from=a4 to=tend
let step_rise = vff - v00
let step_fall = vff - v00e
* last time VOUT is outside +/-1.2 mV of the final value, in each window
let outr = (abs(v(vout) - vff) gt 1.2e-3) * (time ge tc2) * (time lt tc3)
let outf = (abs(v(vout) - v00e) gt 1.2e-3) * (time ge tc3) * (time lt tc4)
let settle_rise_ns = (vecmax(outr * time) - tc2) * 1e9
let settle_fall_ns = (vecmax(outf * time) - tc3) * 1e9
let settle_ns = (settle_rise_ns gt settle_fall_ns)*settle_rise_ns + (settle_rise_ns le settle_fall_ns)*settle_fall_ns
* slew, 20% to 80% of each step
let lr20 = v00 + 0.2*step_rise
let lr80 = v00 + 0.8*step_rise
let lf20 = vff - 0.2*step_fall
let lf80 = vff - 0.8*step_fall
meas tran tr20 when v(vout)=lr20 cross=1 from=tc2
meas tran tr80 when v(vout)=lr80 cross=1 from=tc2
meas tran tf20 when v(vout)=lf20 cross=1 from=tc3
meas tran tf80 when v(vout)=lf80 cross=1 from=tc3
let slew_rise_vus = 0.6*step_rise / (tr80 - tr20) * 1e-6
let slew_fall_vus = 0.6*step_fall / (tf80 - tf20) * 1e-6
let sr = abs(step_rise)
let sf = abs(step_fall)
let step_mv = ((sr lt sf)*sr + (sr ge sf)*sf) * 1e3
meas tran v_mq avg v(xdut.mq) from=a1 to=tc3
meas tran v_eq avg v(xdut.eq) from=a1 to=tc3
meas tran ibias_a avg i(vmib) from=a1 to=tc3
let ibias_ua = ibias_a * 1e6
* wake-up: from the edge until VOUT last leaves +/-1.2 mV of the window's final value
let outw0 = (abs(v(vout) - v00) gt 1.2e-3) * (time ge tc1) * (time lt tc2)
let outw1 = (abs(v(vout) - vffw) gt 1.2e-3) * (time ge tc5)
let wake_00_ns = (vecmax(outw0 * time) - tc1) * 1e9
let wake_ff_ns = (vecmax(outw1 * time) - tc5) * 1e9
* a window whose final value is not its code's settled level from a full step (the third window's
* 0x00, the second's 0xFF) did not wake within it: twice the window, never a good number
let ok0 = abs(v00 - v00e) le 1.2e-3
let ok1 = abs(vffw - vff) le 1.2e-3
let wake_00_ns = ok0 * wake_00_ns + (1 - ok0) * 2 * tw * 1e9
let wake_ff_ns = ok1 * wake_ff_ns + (1 - ok1) * 2 * tw * 1e9
let wake_ns = (wake_00_ns gt wake_ff_ns)*wake_00_ns + (wake_00_ns le wake_ff_ns)*wake_ff_ns
* glitch: VOUT beyond the final value on the far side from its level at the edge
meas tran vs0 find v(vout) at=tc1
meas tran vs1 find v(vout) at=tc5
let up0 = 2*(v00 ge vs0) - 1
let up1 = 2*(vffw ge vs1) - 1
let g0 = vecmax(up0 * (v(vout) - v00) * (time ge tc1) * (time lt tc2))
let g1 = vecmax(up1 * (v(vout) - vffw) * (time ge tc5))
let wake_glitch_mv = ((g0 gt g1)*g0 + (g0 le g1)*g1) * 1e3
let wake_step_mv = (vffw - vs1) * 1e3
* off: each supply's current by its magnitude, over the last 5% of the off window
meas tran ioff_dd avg i(vvdd) from=a3 to=tc5
meas tran ioff_h avg i(vrefh_src) from=a3 to=tc5
meas tran ioff_l avg i(vrefl_src) from=a3 to=tc5
meas tran ioff_b avg i(vmib) from=a3 to=tc5
let idd_off_ua = (abs(ioff_dd) + abs(ioff_h) + abs(ioff_l) + abs(ioff_b)) * 1e6
echo "settle_rise_ns = $&settle_rise_ns"
echo "settle_fall_ns = $&settle_fall_ns"
echo "settle_ns = $&settle_ns"
echo "slew_rise_vus = $&slew_rise_vus"
echo "slew_fall_vus = $&slew_fall_vus"
echo "step_mv = $&step_mv"
echo "v_mq = $&v_mq"
echo "v_eq = $&v_eq"
echo "ibias_ua = $&ibias_ua"
echo "wake_00_ns = $&wake_00_ns"
echo "wake_ff_ns = $&wake_ff_ns"
echo "wake_ns = $&wake_ns"
echo "wake_glitch_mv = $&wake_glitch_mv"
echo "wake_step_mv = $&wake_step_mv"
echo "idd_off_ua = $&idd_off_ua"
wrdata settle_vout.txt v(vout) v(clk)
.endc
.end
