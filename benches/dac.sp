wendac dac: the whole macro on a 100-update code sequence (architecture, "Benches and make targets")
* Reset (EN high), then EN = 1 and the first code clocked in at t0 (the wake-up), then, one wake
* bound tk later (review finding K3), phase A: 100 updates at the mode's period tp (250 ns fast, 1.5 us slow) with
* full-scale steps, the 0x7F/0x80 carry, one-LSB steps and random codes; phase B: each distinct
* code held for th (four times the settling limit). benches/dac_post.py compares VOUT 1 ns before
* each next edge with the code's settled level from phase B: worst_err_lsb. MODE is clocked in on
* the first edge; prints v_mq over phase A and mq_err_v, its distance from the mode's level, and v_eq.
* Stimulus: benches/dac_stim.inc (generated).
.param mode=1
.param tp={mode > 0.5 ? 250n : 1.5u}
.param th={mode > 0.5 ? 1u : 6u}
.param t0=200n
.param tk={mode > 0.5 ? 1u : 3u}
.include inc/macro.inc
.include dac_stim.inc
.param tend={t0 + tk + n_updates*tp + n_holds*th}
vrst rst_i 0 pwl(0 0 100n 0 100.1n {vdd})
vmode mode_i 0 {mode*vdd}
ven en_i 0 {vdd}
vptk ptk 0 {tk}
vptp ptp 0 {tp}
vpmode pmode 0 {mode}
.save v(vout) v(xdut.mq) v(xdut.eq) v(ptp) v(ptk) v(pmode) v(vdd)
* time steps of at most 25 ns (fast) and 100 ns (slow), where VOUT is read settled; longer steps
* let the trapezoidal rule ring by 0.1 mV (the INL bench's scratch runs)
.param tmax={mode > 0.5 ? 25n : 100n}
* KLU as the direct solver: the same figures to the printed digits and a tenth to a fifth less
* CPU time (design notes, item 61)
.option klu
.tran 1n {tend} 0 {tmax}
.control
run
let tp = v(ptp)[0]
let ts = 200n + v(ptk)[0]
let ta = ts + 100*tp
meas tran v_mq avg v(xdut.mq) from=ts to=ta
meas tran v_eq avg v(xdut.eq) from=ts to=ta
* MQ against the run's mode (VDD fast, 0 slow), so that one row holds in either mode
let mqe = abs(v_mq - v(pmode)[0]*v(vdd)[0])
echo "mq_err_v = $&mqe"
wrdata dac_vout.txt v(vout)
.endc
.end
