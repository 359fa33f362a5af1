wendac modechange: a change of MODE at a CLK edge with the code held (architecture, "Benches")
* Reset, then EN = 1, code 0x80 and MODE high clocked in at 200 ns (the wake-up, within the first
* 6 us window); MODE goes low at the falling edge
* and is clocked in at t2 (fast to slow), then high again and clocked in at t3 (slow to fast);
* the code stays 0x80. For each change: glitch_mv, the largest excursion of VOUT from its level
* before the edge, and recover_ns, from the CLK edge at the pin until VOUT last leaves +/-1.2 mV of
* its new final value (the mean of the last 5% of a 6 us window, four times the slow limit).
* Each figure is printed for both changes (0 where VOUT never leaves the band); the state is
* printed as v_mq_fast, v_mq_slow and v_eq (EQ before the first change).
.param t1=200n
.param tw=6u
.param t2={t1+tw}
.param t3={t1+2*tw}
.param tend={t1+3*tw}
.include inc/macro.inc
vclk clk_i 0 pulse(0 {vdd} {t1} 0.1n 0.1n {tw/2} {tw})
vrst rst_i 0 pwl(0 0 100n 0 100.1n {vdd})
ven en_i 0 {vdd}
vmode mode_i 0 pwl(0 {vdd} {t1+tw/2} {vdd} {t1+tw/2+0.1n} 0 {t2+tw/2} 0 {t2+tw/2+0.1n} {vdd})
vd7 d7_i 0 {vdd}
vd6 d6_i 0 0
vd5 d5_i 0 0
vd4 d4_i 0 0
vd3 d3_i 0 0
vd2 d2_i 0 0
vd1 d1_i 0 0
vd0 d0_i 0 0
vptw ptw 0 {tw}
.save v(vout) v(clk) v(ptw) v(vdd) v(xdut.mq) v(xdut.eq)
* time steps of at most 4 ns: recover_ns to a step against its 1.5 us bound
* KLU as the direct solver: the same figures to the printed digits and a tenth to a fifth less
* CPU time (design notes, item 61)
.option klu
.tran 0.1n {tend} 0 4n
.control
run
let tw = v(ptw)[0]
let vh = v(vdd)[0]/2
meas tran tc2 when v(clk)=vh rise=2
meas tran tc3 when v(clk)=vh rise=3
let tend = vecmax(time)
let b1 = tc2 - 0.05*tw
let b2 = tc3 - 0.05*tw
let b3 = tend - 0.05*tw
meas tran vfast avg v(vout) from=b1 to=tc2
meas tran vslow avg v(vout) from=b2 to=tc3
meas tran vfast2 avg v(vout) from=b3 to=tend
meas tran v_mq_fast avg v(xdut.mq) from=b1 to=tc2
meas tran v_mq_slow avg v(xdut.mq) from=b2 to=tc3
meas tran v_eq avg v(xdut.eq) from=b1 to=tc2
* fast to slow at tc2
let w1 = (time ge tc2) * (time lt tc3)
let g1 = vecmax(abs(v(vout) - vfast) * w1) * 1e3
let r1 = (vecmax((abs(v(vout) - vslow) gt 1.2e-3) * w1 * time) - tc2) * 1e9
let r1 = r1 * (r1 gt 0)
* slow to fast at tc3
let w2 = (time ge tc3)
let g2 = vecmax(abs(v(vout) - vslow) * w2) * 1e3
let r2 = (vecmax((abs(v(vout) - vfast2) gt 1.2e-3) * w2 * time) - tc3) * 1e9
let r2 = r2 * (r2 gt 0)
echo "glitch_mv = $&g1"
echo "glitch_mv = $&g2"
echo "recover_ns = $&r1"
echo "recover_ns = $&r2"
.endc
.end
