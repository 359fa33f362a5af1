wendac stab: loop gain and phase margin of the buffer, with the ladder behind INP (Specification, "phase margin")
* wendac_buf in unity gain into cload || 20 kOhm, its loop broken at the op-amp's inverting input
* by Middlebrook's double injection: vinj, a 0 V source in series from OUT to INN, keeps the
* operating point; one AC run injects a voltage, one a current, and
*   Tv = -v(out)/v(inn),  Ti = i_drv/i_load,  T = (Tv*Ti - 1)/(Tv + Ti + 2).
* INP is driven as in the macro: through wendac_ladder, with both references at the output level
* under test, each behind its 30 Ohm, so INP sees the ladder's 30 kOhm and its capacitance
* (second review of the plan, case 1). Levels 0.2, 0.5 and 0.8 V; every figure is the worst of the
* three. Figures come from nets, never from the probes of the buffer's devices: the op-amp core is
* simulated from its extracted layout, whose devices are renumbered (Rz x gm5, a device probe, is
* the schematic-only bench rzprobe's).
* pair_headroom_mv (finding R3): the plan's rule VOUT + |Vtp(M1)| - VGS(M3) >= 50 mV (architecture,
* "Budgets", headroom), taken for both devices of the pair, M1 over the mirror's diode D1 and M2
* over N1 (the gate of M5), the least over the levels (it is least at 0.2 V). D1 and TS are nets of
* the core, labelled in its layout. |Vtp| is read from xrep1 and xrep2, pfet_01v8_lvt devices of
* the pair's size that belong to this bench (so their probes survive the extraction), each held by
* ideal followers at its pair device's gate, source, drain and body voltages, so each threshold is
* that device's own, with the same body effect.
* State: MQ, EQ and the code 0x80 through buf_2 cells; prints v_mq and v_eq.
.param mode=1
.param en=1
.param cload=10p
.include ../spice/wendac_buf.spice
.include inc/level.inc
xbuf vdd 0 ibias mq eq_d vlad inn out wendac_buf
cl out 0 {cload}
rl out 0 20k
vinj inn out dc 0 ac 1
iinj 0 inn dc 0 ac 0
* replicas of M1 and M2 for their thresholds: gate, source and drain follow the pair device's nets
* through ideal voltage followers (no load on the core), body on VDD as the pair's
ers rs 0 xbuf.xoa.ts 0 1
erg1 rg1 0 inn 0 1
erd1 rd1 0 xbuf.xoa.d1 0 1
xrep1 rd1 rg1 rs vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=1
erg2 rg2 0 vlad 0 1
erd2 rd2 0 xbuf.n1 0 1
xrep2 rd2 rg2 rs vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=1
.control
set appendwrite
let pm_deg = 1000
let pair_headroom_mv = 1e6
let ugf_mhz = 1e6
let gain_db = 1000
let gain_hi = -1000
let vgz_headroom_mv = 1e6
let vq = 0
let ve = 0
foreach lev 0.2 0.5 0.8
  alter vlev_h dc = $lev
  alter vlev_l dc = $lev
  op
  let hr = (v(vdd) - v(xbuf.vgz)) * 1e3
  let vq = v(mq)
  let ve = v(eq_d)
  let vo = v(out)
  let vtp1 = abs(@m.xrep1.msky130_fd_pr__pfet_01v8_lvt[vth])
  let vtp2 = abs(@m.xrep2.msky130_fd_pr__pfet_01v8_lvt[vth])
  let phr1 = (v(inn) + vtp1 - v(xbuf.xoa.d1)) * 1e3
  let phr2 = (v(vlad) + vtp2 - v(xbuf.n1)) * 1e3
  let phr = (phr1 lt phr2) * phr1 + (phr1 ge phr2) * phr2
  echo "level $lev V: vout $&vo V, VGZ headroom $&hr mV, |Vtp| M1 $&vtp1 V M2 $&vtp2 V, pair headroom M1 $&phr1 mV M2 $&phr2 mV"
  if phr lt pair_headroom_mv
    let pair_headroom_mv = phr
  end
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
  wrdata stab_loop.txt tdb tph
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
echo "pair_headroom_mv = $&pair_headroom_mv"
echo "v_mq = $&vq"
echo "v_eq = $&ve"
.endc
.end
