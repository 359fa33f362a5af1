wendac inl: static transfer of the ladder and buffer over all 256 codes (Specification, "INL and DNL")
* wendac_ladder with B7..B0 and MQ through buf_2 cells, references 0.8 V and 0.2 V behind 30 Ohm,
* and wendac_buf in unity gain into 20 kOhm (10 pF is open at DC). VOUT after settling is the DC
* solution at each code, found in two exact steps: the buffer's input is a MOS gate, which draws no
* DC current in the kit's models (igcmod = igbmod = 0), so at DC VOUT(code) = F(VLAD(code)), with
* VLAD(code) from one DC sweep of the ladder and F, the buffer's transfer, from one fine DC sweep of
* its input (10 mV steps, interpolated linearly: the transfer is smooth; against 5 mV steps the
* figures moved by 4e-5 LSB, scratch check at tt, session 2). Both belong to the same sample: one
* deck, one mismatch draw. (Solved as one circuit, about 70% of the points fell back to gmin
* stepping in the kit's hsa mode, 100 to 270 s a run; design notes, items 18 and 19.)
* Endpoint line through codes 0 and 255, LSB = (V255 - V0)/255, INL and DNL as the largest
* magnitudes. The ladder's sweep runs again with 0 Ohm references (inl_ref_lsb, dnl_ref_lsb: what
* is left without the 30 Ohm sources). gain_err_lsb and offset_err_lsb are against the ideal line
* 0.2 V + code x 0.6 V / 256. ron_h_ohm and ron_l_ohm: the MSB switches' on-resistance on each
* side (1/gds at the operating point). State: prints v_mq and span_mv (V255 - V0).
.param mode=1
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
* the code as a swept source; each bit's drive (0 or vdd) into its buf_2 follows from it
vcode code 0 0
bd7 b7_i 0 v={vdd}*(floor((v(code)+0.5)/128) - 2*floor((v(code)+0.5)/256))
bd6 b6_i 0 v={vdd}*(floor((v(code)+0.5)/64) - 2*floor((v(code)+0.5)/128))
bd5 b5_i 0 v={vdd}*(floor((v(code)+0.5)/32) - 2*floor((v(code)+0.5)/64))
bd4 b4_i 0 v={vdd}*(floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))
bd3 b3_i 0 v={vdd}*(floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))
bd2 b2_i 0 v={vdd}*(floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))
bd1 b1_i 0 v={vdd}*(floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))
bd0 b0_i 0 v={vdd}*(floor(v(code)+0.5) - 2*floor((v(code)+0.5)/2))
xlad vdd 0 vrefh vrefl b7 b6 b5 b4 b3 b2 b1 b0 vlad wendac_ladder
* the buffer's input, swept over the ladder's range in the third sweep
vinp inp 0 0.5
xbuf vdd 0 ibias mq inp out out wendac_buf
rl out 0 20k
* Tolerance: ngspice's default reltol of 1e-3 lets a node stop up to 0.1% from its solution,
* 0.5 mV at VOUT or 0.2 LSB, which showed as steps of up to 0.37 mV in the buffer's transfer (design
* notes, item 19); 1e-6 holds VOUT to about 1 uV.
.option itl2=400 reltol=1e-6
* Starting values for the buffer's inner nodes, from its operating point at tt with the input at
* 0.5 V, per mode (scratch op, session 2). In the kit's hsa compatibility mode each point of a DC
* sweep is solved again nearly from the start, and the buffer's loop then ran Newton into its
* iteration limit and gmin stepping at nearly every point of the ladder's sweeps (200 to 450 s a
* run at tt; 14 s with it). A nodeset only seeds the first iterations and is then released: the solution is
* the same (to 1e-6 LSB, scratch check at tt, session 2).
.nodeset v(xbuf.pb)={0.706 - 0.093*mode} v(xbuf.irep)={1.024 + 0.105*mode}
+ v(xbuf.vgz)={1.024 + 0.105*mode} v(xbuf.xrz.m5r)={0.471 + 0.050*mode}
+ v(xbuf.n1)={0.463 + 0.058*mode} v(xbuf.xcc.x)={0.463 + 0.058*mode}
+ v(xbuf.xoa.d1)={0.456 + 0.055*mode} v(xbuf.xoa.ts)={1.090 + 0.055*mode}
+ v(xbuf.xbias.ns)={0.606*mode} v(ibias)=0.684 v(out)=0.5
.control
let lsbi = 0.6/256
let ron_h_ohm = 0
let ron_l_ohm = 0
* the MSB switches' on-resistance at their operating points (finding R11): the VREFH gate (lvt
* nfet and pfet in parallel) at code 0xFF, the VREFL nfet at code 0x00
alter vcode dc = 255
op
let ron_h_ohm = 1 / (@m.xlad.xsnh7.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xlad.xsph7.msky130_fd_pr__pfet_01v8_lvt[gds])
alter vcode dc = 0
op
let ron_l_ohm = 1 / @m.xlad.xsnl7.msky130_fd_pr__nfet_01v8[gds]
* VLAD at the 256 codes, with the 30 Ohm references
dc vcode 0 255 1
set p30 = $curplot
* the same with ideal (0 Ohm) references
alter rrefh = 0.001
alter rrefl = 0.001
dc vcode 0 255 1
set p0 = $curplot
* the buffer's transfer F over the ladder's range
dc vinp 0.19 0.81 10m
set pf = $curplot
* VOUT(code) = F(VLAD(code)), for each reference case
setplot new
let vl = {$p30}.v(vlad)
setscale vl
let vv = interpolate({$pf}.v(out))
set pa = $curplot
setplot new
let vl0 = {$p0}.v(vlad)
setscale vl0
let vr = interpolate({$pf}.v(out))
let vv = {$pa}.vv
let vq = {$p30}.v(mq)[0]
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
echo "inl_lsb = $&inl_lsb"
echo "dnl_lsb = $&dnl_lsb"
echo "gain_err_lsb = $&gain_err_lsb"
echo "offset_err_lsb = $&offset_err_lsb"
echo "inl_ref_lsb = $&inl_ref_lsb"
echo "dnl_ref_lsb = $&dnl_ref_lsb"
echo "span_mv = $&span_mv"
echo "ron_h_ohm = $&ron_h_ohm"
echo "ron_l_ohm = $&ron_l_ohm"
echo "v_mq = $&vq"
.endc
.end
