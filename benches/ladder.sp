wendac ladder: on-resistance of the MSB switches, from nets (architecture, "Budgets": switch resistance)
* wendac_ladder alone, B7..B0 through buf_2 cells, references 0.8 V and 0.2 V behind their 30 Ohm,
* VLAD loaded by the buffer's input (about 0.3 pF, no DC path). The MSB leg's switch node s7 takes
* a 10 uA test current from an ideal source; its resistance to the reference it is switched to is
* the rise of V(s7) - V(VREF) over that current (the rest of the ladder, 60 kOhm and more from s7,
* takes under 0.2% of it). Code 0xFF gives ron_h_ohm (transmission gate to VREFH), code 0x00
* ron_l_ohm (nfet to VREFL). The plan's bound is 0.15% of 2R, 90 Ohm, on both sides at every corner
* (findings R7 and R11). State: b7_hi_v and b7_lo_v, the MSB level that the ladder received. With
* no test current, s7 must sit within 50 mV of the reference that the code selects (0.8 V at 0xFF,
* 0.2 V at 0x00); otherwise the other side's switch, or none, is on, and the bench prints no
* resistance, so that the rows fail.
* Each code is a DC sweep of the test current over two points (0 and 10 uA).
.include inc/state.inc
vvdd vdd 0 {vdd}
vrefh_src refh_s 0 0.8
rrefh refh_s vrefh 30
vrefl_src refl_s 0 0.2
rrefl refl_s vrefl 30
vmq mq_i 0 0
* state.inc's EQ driver, which the ladder alone does not use
veq eq_i 0 0
vb7 b7_i 0 {vdd}
vb6 b6_i 0 {vdd}
vb5 b5_i 0 {vdd}
vb4 b4_i 0 {vdd}
vb3 b3_i 0 {vdd}
vb2 b2_i 0 {vdd}
vb1 b1_i 0 {vdd}
vb0 b0_i 0 {vdd}
xlad vdd 0 vrefh vrefl b7 b6 b5 b4 b3 b2 b1 b0 vlad wendac_ladder
cvlad vlad 0 0.3p
* test current into the MSB leg's switch node (a fixture: 0 except in the sweep's second point)
itest 0 xlad.s7 dc 0
.control
* made before the first analysis, so that they outlive its plot
let ron_h_ohm = 0
let b7_hi_v = 0
let okh = 0
* code 0xFF: the VREFH gate of the MSB is on
dc itest 0 10u 10u
let dvh = (v(xlad.s7)[1] - v(vrefh)[1]) - (v(xlad.s7)[0] - v(vrefh)[0])
let ron_h_ohm = dvh / 10u
let okh = abs(v(xlad.s7)[0] - v(vrefh)[0]) lt 0.05
let b7_hi_v = v(b7)[0]
* code 0x00: the VREFL nfet of the MSB is on
alter vb7 dc = 0
alter vb6 dc = 0
alter vb5 dc = 0
alter vb4 dc = 0
alter vb3 dc = 0
alter vb2 dc = 0
alter vb1 dc = 0
alter vb0 dc = 0
dc itest 0 10u 10u
let dvl = (v(xlad.s7)[1] - v(vrefl)[1]) - (v(xlad.s7)[0] - v(vrefl)[0])
let ron_l_ohm = dvl / 10u
let okl = abs(v(xlad.s7)[0] - v(vrefl)[0]) lt 0.05
let b7_lo_v = v(b7)[0]
if okh & okl
  echo "ron_h_ohm = $&ron_h_ohm"
  echo "ron_l_ohm = $&ron_l_ohm"
else
  echo "ladder: s7 is not at the selected reference with no test current; no resistance printed"
end
echo "b7_hi_v = $&b7_hi_v"
echo "b7_lo_v = $&b7_lo_v"
.endc
.end
