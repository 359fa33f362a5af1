wendac offset: buffer offset without trim (Specification, "offset")
* wendac_buf in unity gain, INP held at 0.5 V by an ideal source, load 10 pF || 20 kOhm (open and
* 20 kOhm at DC). vos_mv is VOUT minus the input, one value a mismatch sample. State: MQ through a
* buf_2 cell; prints v_mq.
.param mode=1
.include ../spice/wendac_buf.spice
vvdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vibr vibr 0 {vdd}
ibias vibr ibias 10u
vmq mq_i 0 {mode*vdd}
xdmq mq_i 0 0 vdrv vdrv mq sky130_fd_sc_hd__buf_2
vin inp 0 0.5
xbuf vdd 0 ibias mq inp out out wendac_buf
rl out 0 20k
.control
op
let vos_mv = (v(out) - v(inp)) * 1e3
let vq = v(mq)
echo "vos_mv = $&vos_mv"
echo "v_mq = $&vq"
.endc
.end
