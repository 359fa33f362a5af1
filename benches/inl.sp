wendac inl: static transfer of the ladder and buffer over all 256 codes (Specification, "INL and DNL")
* wendac_ladder with B7..B0 and MQ through buf_2 cells, references 0.8 V and 0.2 V behind 30 Ohm,
* driving wendac_buf in unity gain into 10 pF || 20 kOhm. The code steps through all 256 codes in
* Gray order, one code every th, so that one driver switches a code (the counting order switched
* two on average and all eight at the major carry; the same INL and DNL to 4e-6 LSB, 13% less
* time: design notes, item 54); VOUT is read at the end of each code's hold, when it has settled.
* The transfer is found by a transient and not by a DC sweep: in the kit's hsa compatibility mode
* (the mode signoff runs) ngspice solves every point of a DC sweep from a cold start; at ff_cold a
* kit nfet of W >= 0.84 um fully on (as then in the ladder's drivers) fails Newton from a cold
* start, so every code fell back to gmin stepping (up to 400 s a run; design notes, items 18 to 20).
* A transient starts each step from the last.
* th, the hold of each code, is set by the mode: 1.2 us in slow mode, about 17 time constants of its
* small-signal settling, and 1 us in fast mode. hold_drift_uv prints the largest change of VOUT over
* the last quarter of any hold, to show that it settled.
* Integration: Gear (BDF2). Only the settled level of each hold is read, and Gear damps what the
* trapezoidal rule left ringing at 100 ns steps (up to 150 uV, design notes, item 27), so its time
* step may grow as soon as the code change has passed: against Gear with the default trtol and 2 us
* (fast) and 2.4 us (slow) holds, trtol = 50 gave INL and DNL within 2e-6 LSB (tt fast, ff_cold fast
* and slow, sample 1), where the trapezoidal rule with default trtol was 0.0034 LSB off in INL and
* 0.006 LSB in DNL (ff_cold fast), and the runs took a quarter to two fifths less time (design
* notes, item 30). trtol = 20: what hold_drift_uv reads is Gear's own tail at 100 ns steps after
* the largest code changes (ss_hot, slow, sample 1: 44 uV with PULSE sources and 49 uV with the B
* sources below at trtol = 50, 2e-4 uV with 20 ns steps, the same figures to 1e-5 LSB); trtol = 20
* reads 27 uV there and at most 39 uV over its 16 samples (55 uV before), for 7 to 13% more
* iterations (design notes, item 62).
* Endpoint line through codes 0 and 255, LSB = (V255 - V0)/255, INL and DNL as the largest
* magnitudes. gain_err_lsb and offset_err_lsb are against the ideal line 0.2 V + code x 0.6 V / 256.
* Parameter rref is the references' source resistance, 30 Ohm as the specification rates it. The
* reference term of finding R1 is systematic, so the same transfer with 0 Ohm references (rref =
* 0.001) runs once a corner on nominal devices (rows inl_ref and dnl_ref), not in every sample.
* The MSB switches' on-resistance is the ladder bench's. State: prints v_mq, v_eq, span_mv (V255 - V0)
* and rref_ohm.
* Time steps are at most 100 ns: VOUT is read by linear interpolation between them, and with
* 250 ns steps (trapezoidal rule) the figures moved by 0.01 LSB or more (scratch runs, tt and
* ff_cold); with Gear, 150 and 200 ns steps kept the figures within 2e-4 LSB but let hold_drift_uv
* reach 59 and 55 uV (tt and ss_cold, slow, sample 1, trtol = 50), and with device bypass 150 ns
* steps took 45% more iterations (design notes, item 62).
* KLU as the direct solver: the same INL and DNL to the printed digits, a fifth less CPU time
* (design notes, item 61). Device bypass: a device whose terminals moved less than the tolerances
* since its last evaluation keeps its last currents and conductances; through the holds nearly all
* are still, and the matrix loads take two fifths less time, the same figures to 5e-5 LSB (design
* notes, item 62)
.option method=gear trtol=20 klu bypass=1
.param mode=1
.param en=1
.param th={mode > 0.5 ? 1u : 1.2u}
.param rref=30
.csparam rref={rref}
.csparam th={th}
.include ../spice/wendac_buf.spice
.include inc/state.inc
vvdd vdd 0 {vdd}
.include inc/ibias.inc
vrefh_src refh_s 0 0.8
rrefh refh_s vrefh {rref}
vrefl_src refl_s 0 0.2
rrefl refl_s vrefl {rref}
vmq mq_i 0 {mode*vdd}
veq eq_i 0 {en*vdd}
* a Gray counter: hold n carries the code n xor n/2, one bit changing at each hold; bit k (period
* p = 2^(k+1) holds) changes at holds p/2, 3p/2, ... (bit 7 once, at hold 128), each change a 1 ns
* ramp. B sources, not PULSE: a PULSE corner is a breakpoint, after which ngspice cuts the step to
* a tenth of the last and lets it at most double a step, about 13 time points a code in the first
* 5 ns; here a code change is crossed in two or three steps of 10 to 20 ns, and only the settled
* level is read (the same figures to 3e-6 LSB, 46% fewer time points; design notes, item 62)
.param tr=1n
.func odd(x) {floor(x) - 2 * floor(x / 2)}
* the level of a bit of period p holds at hold count h (time over th)
.func gray(h, p) {odd(h / p + 0.5) + (1 - 2 * odd(h / p + 0.5)) * max(1 - (h - p * floor(h / p + 0.5) + p / 2) * th / tr, 0)}
bb0 b0_i 0 v = {vdd} * gray(time / {th}, 2)
bb1 b1_i 0 v = {vdd} * gray(time / {th}, 4)
bb2 b2_i 0 v = {vdd} * gray(time / {th}, 8)
bb3 b3_i 0 v = {vdd} * gray(time / {th}, 16)
bb4 b4_i 0 v = {vdd} * gray(time / {th}, 32)
bb5 b5_i 0 v = {vdd} * gray(time / {th}, 64)
bb6 b6_i 0 v = {vdd} * gray(time / {th}, 128)
bb7 b7_i 0 v = {vdd} * gray(time / {th}, 256)
* a time point on each reading, 10 ns before each code change: this source's only breakpoints
vrd rd 0 pwl(0 0 {th} 0) td={th-10n} r=0
xlad vdd 0 vrefh vrefl b7 b6 b5 b4 b3 b2 b1 b0 vlad wendac_ladder
xbuf vdd 0 ibias mq eq_d vlad out out wendac_buf
rl out 0 20k
cl out 0 10p
* only what the figures read: storing every node cost 5% of the run (same figures, scratch run, tt)
.save v(out) v(mq) v(eq_d)
.control
let lsbi = 0.6/256
let tend = 256 * th
* all 256 codes
tran 20n $&tend 0 100n
set p30 = $curplot
* VOUT at the end of each hold (10 ns before the next code) and a quarter of a hold earlier
setplot new
let tk = (vector(256) + 1) * th - 10e-9
setscale tk
let vv = interpolate({$p30}.v(out))
set pk = $curplot
setplot new
let te = (vector(256) + 0.75) * th - 10e-9
setscale te
let ve = interpolate({$p30}.v(out))
let vh = {$pk}.vv
let hold_drift_uv = vecmax(abs(vh - ve)) * 1e6
* vv[code]: the level of hold n belongs to the code n xor n/2
let vv = vector(256)
let n = 0
while n lt 256
  let g = 0
  let k = 0
  while k lt 8
    let bk = floor(n / 2^k) - 2 * floor(n / 2^(k + 1))
    let bk1 = floor(n / 2^(k + 1)) - 2 * floor(n / 2^(k + 2))
    let g = g + 2^k * (bk + bk1 - 2 * bk * bk1)
    let k = k + 1
  end
  let vv[g] = vh[n]
  let n = n + 1
end
let vq = mean({$p30}.v(mq))
let vqe = mean({$p30}.v(eq_d))
let idx = vector(256)
let lsb = (vv[255] - vv[0]) / 255
let inl = (vv - vv[0]) / lsb - idx
let dnl = (vv[1,255] - vv[0,254]) / lsb - 1
let inl_lsb = vecmax(abs(inl))
let dnl_lsb = vecmax(abs(dnl))
let gain_err_lsb = (vv[255] - vv[0] - 255*lsbi) / lsbi
let offset_err_lsb = (vv[0] - 0.2) / lsbi
let span_mv = (vv[255] - vv[0]) * 1e3
* the run must reach the last hold, or the readings above would lie past the data: a run that
* stopped early prints no figure, and the rows fail
let t30 = {$p30}.time[length({$p30}.time) - 1]
let ran = (t30 ge tend - 1e-9)
if ran = 0
  echo "inl: the transient stopped before the last code (at $&t30 s, end $&tend s); no figures"
else
echo "inl_lsb = $&inl_lsb"
echo "dnl_lsb = $&dnl_lsb"
echo "gain_err_lsb = $&gain_err_lsb"
echo "offset_err_lsb = $&offset_err_lsb"
echo "span_mv = $&span_mv"
echo "hold_drift_uv = $&hold_drift_uv"
echo "v_mq = $&vq"
echo "v_eq = $&vqe"
echo "rref_ohm = $&rref"
end
wrdata inl_vout.txt vv
.endc
.end
