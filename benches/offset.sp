wendac offset: buffer offset without trim (Specification, "offset")
* wendac_buf in unity gain, INP held at 0.5 V by an ideal source, load 10 pF || 20 kOhm (open and
* 20 kOhm at DC). vos_mv is VOUT minus the input, one value a mismatch sample. State: MQ and EQ
* through buf_2 cells from mode and en; prints v_mq and v_eq.
.param mode=1
.param en=1
.include ../spice/wendac_buf.spice
vvdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
.include inc/ibias.inc
vmq mq_i 0 {mode*vdd}
xdmq mq_i 0 0 vdrv vdrv mq sky130_fd_sc_hd__buf_2
veq eq_i 0 {en*vdd}
xdeq eq_i 0 0 vdrv vdrv eq_d sky130_fd_sc_hd__buf_2
vin inp 0 0.5
xbuf vdd 0 ibias mq eq_d inp out out wendac_buf
rl out 0 20k
.control
op
let vos_mv = (v(out) - v(inp)) * 1e3
let vq = v(mq)
let ve = v(eq_d)
echo "vos_mv = $&vos_mv"
echo "v_mq = $&vq"
echo "v_eq = $&ve"
.endc
.end
