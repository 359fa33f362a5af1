wendac off: the powered-down macro (architecture, section 6)
* Reset, then EN = 0, MODE and code 0xFF clocked in at 200 ns; CLK then held low. The load is 10 pF
* only, and VOUT is forced to 0.8 V through 1 MOhm (review finding M2: the rated 20 kOhm would set
* VOUT whatever the design). vout_off_v is VOUT over the last 100 ns of 2 us, from the operating
* point in reset onwards; with the buffer off VOUT stays at 0.8 V, with it on VOUT goes to the
* code's level (0.2 V, the ladder at 0x00). Also idd_off_ua, the current from VDD, VREFH and VREFL
* and into IBIAS by their magnitudes, and the state: v_eq (EQ as the buffer receives it) and
* v_b7 (the MSB at the ladder; 0 with EN low although D7 is high).
.param mode=1
.param tedge=200n
.include inc/macro.inc
* the forcing path; the rated 20 kOhm is taken out below (10 pF stays)
vforce vf 0 0.8
rforce vf vout 1meg
vclk clk_i 0 pwl(0 0 {tedge} 0 {tedge+0.1n} {vdd} {tedge+50n} {vdd} {tedge+50.1n} 0)
vrst rst_i 0 pwl(0 0 100n 0 100.1n {vdd})
vmode mode_i 0 {mode*vdd}
ven en_i 0 0
vd7 d7_i 0 {vdd}
vd6 d6_i 0 {vdd}
vd5 d5_i 0 {vdd}
vd4 d4_i 0 {vdd}
vd3 d3_i 0 {vdd}
vd2 d2_i 0 {vdd}
vd1 d1_i 0 {vdd}
vd0 d0_i 0 {vdd}
.save v(vout) v(xdut.eq) v(xdut.b7) i(vvdd) i(vrefh_src) i(vrefl_src) i(vmib)
.option klu
.tran 1n 2u 0 10n
.control
alter rload 1e15
run
meas tran vout_off_v avg v(vout) from=1.9u to=2u
meas tran v_eq avg v(xdut.eq) from=1.9u to=2u
meas tran v_b7 avg v(xdut.b7) from=1.9u to=2u
meas tran i_dd avg i(vvdd) from=1.9u to=2u
meas tran i_h avg i(vrefh_src) from=1.9u to=2u
meas tran i_l avg i(vrefl_src) from=1.9u to=2u
meas tran i_b avg i(vmib) from=1.9u to=2u
let idd_off_ua = (abs(i_dd) + abs(i_h) + abs(i_l) + abs(i_b)) * 1e6
echo "vout_off_v = $&vout_off_v"
echo "idd_off_ua = $&idd_off_ua"
echo "v_eq = $&v_eq"
echo "v_b7 = $&v_b7"
.endc
.end
