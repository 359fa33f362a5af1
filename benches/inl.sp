wendac inl: static transfer of the ladder and buffer over all 256 codes (Specification, "INL and DNL")
* wendac_ladder with B7..B0 and MQ through buf_2 cells, references 0.8 V and 0.2 V behind 30 Ohm,
* driving wendac_buf in unity gain into 10 pF || 20 kOhm. The code counts up from 0x00 to 0xFF, one
* code every th (all bits change together at a carry, as from the register); VOUT is read at the
* end of each code's hold, when it has settled. The transfer is found by a transient and not by a
* DC sweep: in the kit's hsa compatibility mode (the mode signoff runs) ngspice solves every point
* of a DC sweep from a cold start; at ff_cold a kit nfet of W >= 0.84 um fully on (as in the
* ladder's drivers) fails Newton from a cold start, so every code fell back to gmin stepping (up
* to 400 s a run; design notes, items 18 to 20). A transient starts each step from the last.
* th = 2 us is about 30 time constants of the slow mode's small-signal settling; hold_drift_uv
* prints the largest change of VOUT over the last quarter of any hold, to show that it settled
* (at most 24 uV, 0.01 LSB, in CI-1).
* Against the exact DC solve the figures agree to 2e-4 LSB (tt and ff_cold, 2 samples each,
* scratch runs, session 2).
* Endpoint line through codes 0 and 255, LSB = (V255 - V0)/255, INL and DNL as the largest
* magnitudes. A second run with 0 Ohm references gives inl_ref_lsb and dnl_ref_lsb (what is left
* without the 30 Ohm sources; finding R1 asks for them at every corner and seed). gain_err_lsb
* and offset_err_lsb are against the ideal line 0.2 V + code x 0.6 V / 256.
* ron_h_ohm and ron_l_ohm: the MSB switches' on-resistance on each side, 1/gds at code 0xFF (the end
* of the run) and 0x00 (the operating point before it). State: prints v_mq and span_mv (V255 - V0).
* Time steps are at most 100 ns: VOUT is read by linear interpolation between them, and with
* 250 ns steps the figures moved by 0.01 LSB (scratch runs, ff_cold, session 2).
.param mode=1
.param th=2u
.csparam th={th}
.include ../spice/wendac_buf.spice
.include inc/state.inc
vvdd vdd 0 {vdd}
vibr vibr 0 {vdd}
ibias vibr ibias 10u
vrefh_src refh_s 0 0.8
rrefh refh_s vrefh 30
vrefl_src refl_s 0 0.2
rrefl refl_s vrefl 30
vmq mq_i 0 {mode*vdd}
* a binary counter: bit k toggles every 2^k holds, so code n is held from n*th to (n+1)*th
vb0 b0_i 0 pulse(0 {vdd} {1*th} 1n 1n {1*th-1n} {2*th})
vb1 b1_i 0 pulse(0 {vdd} {2*th} 1n 1n {2*th-1n} {4*th})
vb2 b2_i 0 pulse(0 {vdd} {4*th} 1n 1n {4*th-1n} {8*th})
vb3 b3_i 0 pulse(0 {vdd} {8*th} 1n 1n {8*th-1n} {16*th})
vb4 b4_i 0 pulse(0 {vdd} {16*th} 1n 1n {16*th-1n} {32*th})
vb5 b5_i 0 pulse(0 {vdd} {32*th} 1n 1n {32*th-1n} {64*th})
vb6 b6_i 0 pulse(0 {vdd} {64*th} 1n 1n {64*th-1n} {128*th})
vb7 b7_i 0 pulse(0 {vdd} {128*th} 1n 1n {128*th-1n} {256*th})
xlad vdd 0 vrefh vrefl b7 b6 b5 b4 b3 b2 b1 b0 vlad wendac_ladder
xbuf vdd 0 ibias mq vlad out out wendac_buf
rl out 0 20k
cl out 0 10p
.control
let lsbi = 0.6/256
let ron_l_ohm = 0
let ron_h_ohm = 0
let tend = 256 * th
* code 0x00 at the operating point: the VREFL side's MSB switch
op
let ron_l_ohm = 1 / @m.xlad.xsnl7.msky130_fd_pr__nfet_01v8[gds]
* all 256 codes, 30 Ohm references; the run ends in code 0xFF
tran 20n $&tend 0 100n
let ron_h_ohm = 1 / (@m.xlad.xsnh7.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xlad.xsph7.msky130_fd_pr__pfet_01v8_lvt[gds])
set p30 = $curplot
* the same with ideal (0 Ohm) references (finding R1)
alter rrefh = 0.001
alter rrefl = 0.001
tran 20n $&tend 0 100n
set p0 = $curplot
* VOUT at the end of each hold (10 ns before the next code) and a quarter of a hold earlier
setplot new
let tk = (vector(256) + 1) * th - 10e-9
setscale tk
let vv = interpolate({$p30}.v(out))
let vr = interpolate({$p0}.v(out))
set pk = $curplot
setplot new
let te = (vector(256) + 0.75) * th - 10e-9
setscale te
let ve = interpolate({$p30}.v(out))
let vv = {$pk}.vv
let vr = {$pk}.vr
let hold_drift_uv = vecmax(abs(vv - ve)) * 1e6
let vq = mean({$p30}.v(mq))
let idx = vector(256)
let lsb = (vv[255] - vv[0]) / 255
let inl = (vv - vv[0]) / lsb - idx
let dnl = (vv[1,255] - vv[0,254]) / lsb - 1
let inl_lsb = vecmax(abs(inl))
let dnl_lsb = vecmax(abs(dnl))
let gain_err_lsb = (vv[255] - vv[0] - 255*lsbi) / lsbi
let offset_err_lsb = (vv[0] - 0.2) / lsbi
let span_mv = (vv[255] - vv[0]) * 1e3
let lsbr = (vr[255] - vr[0]) / 255
let inlr = (vr - vr[0]) / lsbr - idx
let dnlr = (vr[1,255] - vr[0,254]) / lsbr - 1
let inl_ref_lsb = vecmax(abs(inlr))
let dnl_ref_lsb = vecmax(abs(dnlr))
* both runs must reach the last hold, or the readings above would lie past the data: a run that
* stopped early prints no figure, and the rows fail
let t30 = {$p30}.time[length({$p30}.time) - 1]
let t0 = {$p0}.time[length({$p0}.time) - 1]
let ran = (t30 ge tend - 1e-9) & (t0 ge tend - 1e-9)
if ran = 0
  echo "inl: a transient stopped before the last code (30 Ohm run at $&t30 s, 0 Ohm run at $&t0 s, end $&tend s); no figures"
else
echo "inl_lsb = $&inl_lsb"
echo "dnl_lsb = $&dnl_lsb"
echo "gain_err_lsb = $&gain_err_lsb"
echo "offset_err_lsb = $&offset_err_lsb"
echo "inl_ref_lsb = $&inl_ref_lsb"
echo "dnl_ref_lsb = $&dnl_ref_lsb"
echo "span_mv = $&span_mv"
echo "hold_drift_uv = $&hold_drift_uv"
echo "ron_h_ohm = $&ron_h_ohm"
echo "ron_l_ohm = $&ron_l_ohm"
echo "v_mq = $&vq"
end
.endc
.end
