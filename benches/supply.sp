wendac supply: supply current of the macro in one mode (Specification, "supply current")
* Reset, then EN = 1, MODE and code 0x80 clocked in on one CLK rising edge at 200 ns; CLK then
* held low. idd_ua is the mean current from VDD over 1 us starting 5 us after that edge (past the
* wake-up, at most 3 us), plus the current delivered into IBIAS over the same interval, from a
* transient (never an operating point). The ladder draws from the references, whose sources are
* apart, and that current is excluded; so are the bench's buf_2 drivers (vdrv).
* State: v_mq and v_eq, the register's MQ and EQ as the buffer receives them, ibias_ua, and vout_v
* (0.5 V at code 0x80).
.param mode=1
.param tedge=200n
.include inc/macro.inc
vclk clk_i 0 pwl(0 0 {tedge} 0 {tedge+0.1n} {vdd} {tedge+50n} {vdd} {tedge+50.1n} 0)
vrst rst_i 0 pwl(0 0 100n 0 100.1n {vdd})
vmode mode_i 0 {mode*vdd}
ven en_i 0 {vdd}
vd7 d7_i 0 {vdd}
vd6 d6_i 0 0
vd5 d5_i 0 0
vd4 d4_i 0 0
vd3 d3_i 0 0
vd2 d2_i 0 0
vd1 d1_i 0 0
vd0 d0_i 0 0
.save v(vout) v(xdut.mq) v(xdut.eq) i(vvdd) i(vmib)
.tran 1n {tedge+6.2u} 0 5n
.control
run
meas tran ivdd avg i(vvdd) from=5.2u to=6.2u
meas tran v_mq avg v(xdut.mq) from=5.2u to=6.2u
meas tran v_eq avg v(xdut.eq) from=5.2u to=6.2u
meas tran ib avg i(vmib) from=5.2u to=6.2u
meas tran vout_v avg v(vout) from=5.2u to=6.2u
let idd_ua = (-ivdd + ib) * 1e6
let ibias_ua = ib * 1e6
echo "idd_ua = $&idd_ua"
echo "ibias_ua = $&ibias_ua"
.endc
.end
