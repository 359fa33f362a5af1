* The buffer's input as in the macro, for the benches that set an output level (stab, rzprobe):
* wendac_ladder at code 0x80 with both references at the level under test (vlev_h and vlev_l,
* which the including deck alters), each behind its 30 Ohm, so INP (node vlad) sees the ladder's
* 30 kOhm and its capacitance; MQ and B7..B0 through buf_2 cells (state.inc) from parameter mode;
* VDD and the 10 uA of IBIAS. The including deck places wendac_buf and its load.
.include state.inc
vvdd vdd 0 {vdd}
.include ibias.inc
vlev_h refh_s 0 0.5
rrefh refh_s vrefh 30
vlev_l refl_s 0 0.5
rrefl refl_s vrefl 30
vmq mq_i 0 {mode*vdd}
veq eq_i 0 {en*vdd}
vb7 b7_i 0 {vdd}
vb6 b6_i 0 0
vb5 b5_i 0 0
vb4 b4_i 0 0
vb3 b3_i 0 0
vb2 b2_i 0 0
vb1 b1_i 0 0
vb0 b0_i 0 0
xlad vdd 0 vrefh vrefl b7 b6 b5 b4 b3 b2 b1 b0 vlad wendac_ladder
