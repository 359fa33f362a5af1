wendac stab: loop gain and phase margin of the buffer, with the ladder behind INP (Specification, "phase margin")
* wendac_buf in unity gain into cload || 20 kOhm, its loop broken at the op-amp's inverting input
* by Middlebrook's double injection: vinj, a 0 V source in series from OUT to INN, keeps the
* operating point; one AC run injects a voltage, one a current, and
*   Tv = -v(out)/v(inn),  Ti = i_drv/i_load,  T = (Tv*Ti - 1)/(Tv + Ti + 2).
* INP is driven as in the macro: through wendac_ladder, with both references at the output level
* under test, each behind its 30 Ohm, so INP sees the ladder's 30 kOhm and its capacitance
* (second review of the plan, case 1). Levels 0.2, 0.5 and 0.8 V; every figure is the worst of the
* three, except rz_gm5 (Rz = 1/gds of Mz at its operating point, times gm of M5), printed at each
* level. State: MQ and the code 0x80 through buf_2 cells; prints v_mq.
.param mode=1
.param cload=10p
.include ../spice/wendac_buf.spice
.include inc/state.inc
vvdd vdd 0 {vdd}
vibr vibr 0 {vdd}
ibias vibr ibias 10u
vlev_h refh_s 0 0.5
rrefh refh_s vrefh 30
vlev_l refl_s 0 0.5
rrefl refl_s vrefl 30
vmq mq_i 0 {mode*vdd}
vb7 b7_i 0 {vdd}
vb6 b6_i 0 0
vb5 b5_i 0 0
vb4 b4_i 0 0
vb3 b3_i 0 0
vb2 b2_i 0 0
vb1 b1_i 0 0
vb0 b0_i 0 0
xlad vdd 0 vrefh vrefl b7 b6 b5 b4 b3 b2 b1 b0 vlad wendac_ladder
xbuf vdd 0 ibias mq vlad inn out wendac_buf
cl out 0 {cload}
rl out 0 20k
vinj inn out dc 0 ac 1
iinj 0 inn dc 0 ac 0
.control
let pm_deg = 1000
let ugf_mhz = 1e6
let gain_db = 1000
let gain_hi = -1000
let vgz_headroom_mv = 1e6
let vq = 0
foreach lev 0.2 0.5 0.8
  alter vlev_h dc = $lev
  alter vlev_l dc = $lev
  op
  let hr = (v(vdd) - v(xbuf.vgz)) * 1e3
  let vq = v(mq)
  let vo = v(out)
  let rzg = @m.xbuf.xoa.xm5.msky130_fd_pr__nfet_01v8_lvt[gm] / @m.xbuf.xcc.xmz.msky130_fd_pr__nfet_01v8_lvt[gds]
  echo "level $lev V: vout $&vo V, VGZ headroom $&hr mV, Rz*gm5 $&rzg"
  echo "rz_gm5 = $&rzg"
  if hr lt vgz_headroom_mv
    let vgz_headroom_mv = hr
  end
  alter vinj acmag = 1
  alter iinj acmag = 0
  ac dec 40 100 2g
  set pv = $curplot
  alter vinj acmag = 0
  alter iinj acmag = 1
  ac dec 40 100 2g
  let tv = -{$pv}.v(out) / {$pv}.v(inn)
  let ti = i(vinj) / (1 - i(vinj))
  let tl = (tv*ti - 1) / (tv + ti + 2)
  let tdb = db(tl)
  let tph = cph(tl) * 180 / pi
  meas ac fu when tdb=0 fall=1
  meas ac phu find tph at=fu
  let pm = 180 + phu
  let g0 = tdb[0]
  let fum = fu / 1e6
  echo "level $lev V: pm $&pm deg, ugf $&fum MHz, gain $&g0 dB"
  if pm lt pm_deg
    let pm_deg = pm
  end
  if fum lt ugf_mhz
    let ugf_mhz = fum
  end
  if g0 lt gain_db
    let gain_db = g0
  end
  if g0 gt gain_hi
    let gain_hi = g0
  end
end
let gain_var_db = gain_hi - gain_db
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "gain_db = $&gain_db"
echo "gain_var_db = $&gain_var_db"
echo "vgz_headroom_mv = $&vgz_headroom_mv"
echo "v_mq = $&vq"
.endc
.end
