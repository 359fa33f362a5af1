wendac glitch: a change of MODE into the run's mode and the major carry each way, on the whole macro
* Reset with EN high, then EN, the other MODE and code 0x7F clocked in at t1 (the wake-up, in the
* other mode: t2 is one wake bound of that mode later, 3 us slow and 1 us fast, review finding K3);
* this MODE at t2 (the code held), 0x80 at t3 (carry up) and 0x7F at t4 (carry down). D and MODE
* change 100 ns after each CLK rising edge, with CLK low. Prints the state: v_mq_other (MQ before
* t2), v_mq and v_eq (MQ and EQ over the carry steps). The model bench's glitch bench
* (benches/model_glitch.py) reads VOUT and the edges and runs the model on the same clocking
* (model/tb_glitch.sv); the run of the other mode takes the change the other way.
.param mode=1
* windows: the carry settles in about 110 ns (fast) and 160 ns (slow), a mode change recovers in
* 180 ns at the most; each window is at least three and a half times that
.param wc={mode > 0.5 ? 400n : 600n}
.param wm=600n
.param wk={mode > 0.5 ? 3u : 1u}
.param t1=200n
.param t2={t1+wk}
.param t3={t2+wm}
.param t4={t3+wc}
.param tend={t4+wc}
.param th=100n
* time steps of at most 1 ns (fast) and 4 ns (slow), as the settle bench
.param tmax={mode > 0.5 ? 1n : 4n}
.include inc/macro.inc
vclk clk_i 0 pwl(0 0 {t1} 0 {t1+0.1n} {vdd} {t1+th} {vdd} {t1+th+0.1n} 0
+ {t2} 0 {t2+0.1n} {vdd} {t2+th} {vdd} {t2+th+0.1n} 0
+ {t3} 0 {t3+0.1n} {vdd} {t3+th} {vdd} {t3+th+0.1n} 0
+ {t4} 0 {t4+0.1n} {vdd} {t4+th} {vdd} {t4+th+0.1n} 0)
vrst rst_i 0 pwl(0 0 100n 0 100.1n {vdd})
ven en_i 0 {vdd}
* bit 7: 0, 1 from after t2, 0 from after t3; bits 6..0 the complement
vdhi dhi 0 pwl(0 0 {t2+th+1n} 0 {t2+th+1.1n} {vdd} {t3+th+1n} {vdd} {t3+th+1.1n} 0)
vdlo dlo 0 pwl(0 {vdd} {t2+th+1n} {vdd} {t2+th+1.1n} 0 {t3+th+1n} 0 {t3+th+1.1n} {vdd})
* MODE: the other, this one from after t1
vmode mode_i 0 pwl(0 {(1-mode)*vdd} {t1+th+1n} {(1-mode)*vdd} {t1+th+1.1n} {mode*vdd})
vd7 d7_i dhi 0
vd6 d6_i dlo 0
vd5 d5_i dlo 0
vd4 d4_i dlo 0
vd3 d3_i dlo 0
vd2 d2_i dlo 0
vd1 d1_i dlo 0
vd0 d0_i dlo 0
vpwk pwk 0 {wk}
.save v(vout) v(clk) v(vdd) v(pwk) v(xdut.mq) v(xdut.eq)
* KLU as the direct solver: the same figures to the printed digits and a tenth to a fifth less
* CPU time (design notes, item 61)
.option klu
.tran 0.1n {tend} 0 {tmax}
.control
run
let vh = v(vdd)[0]/2
let wk = v(pwk)[0]
meas tran tc1 when v(clk)=vh rise=1
meas tran tc2 when v(clk)=vh rise=2
meas tran tc3 when v(clk)=vh rise=3
meas tran tc4 when v(clk)=vh rise=4
* the state: MQ in the other mode before t2, and in this mode over the carry steps
let a1 = tc1 + 0.5*wk
meas tran v_mq_other avg v(xdut.mq) from=a1 to=tc2
let a2 = vecmax(time)
meas tran v_mq avg v(xdut.mq) from=tc3 to=a2
meas tran v_eq avg v(xdut.eq) from=tc3 to=a2
echo "v_mq = $&v_mq"
echo "v_mq_other = $&v_mq_other"
echo "v_eq = $&v_eq"
wrdata glitch_vout.txt v(vout)
.endc
.end
