wendac opamp_gain: open-loop DC gain of the op-amp core alone (architecture, budgets: >= 56 dB)
* wendac_opamp with ideal parts around it, in the fast mode's bias:
*   PB from a diode-connected bias unit (pfet_01v8 w=10 l=1) fed by 12 uA, so the tail carries
*   36 uA and M6 360 uA;
*   compensation: Cc = 3 pF in series with Rz = 300 Ohm (about 1/gm5) from N1 to OUT;
*   the buffer's load 10 pF || 20 kOhm.
* The loop is closed for DC only, through a 1 TH inductor from OUT to INN, so OUT sits at
* INP = 0.5 V plus the offset; a 1 kF capacitor passes the AC source to INN. At 1 Hz (far under
* the dominant pole) the inductor is open and gain_db = 20 log |v(out)/v(inn)|.
* Prints gain_db and the state it ran in: vout_v, the DC output.
vvdd vdd 0 {vdd}
* bias: a unit of the PB mirror, diode-connected, on 12 uA
xmb pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1
ib pb 0 12u
vinp inp 0 0.5
xoa vdd 0 inp inn out n1 pb wendac_opamp
cc n1 nz 3p
rz nz out 300
cl out 0 10p
rl out 0 20k
lfb out inn 1e12
cac inn acin 1e3
vac acin 0 dc 0 ac 1
.control
op
let vout_v = v(out)
echo "vout_v = $&vout_v"
ac dec 10 1 10
let g = db(v(out)/v(inn))
let gain_db = g[0]
echo "gain_db = $&gain_db"
.endc
.end
