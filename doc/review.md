# wendac review table

The project's own record of the faults found in the plan: findings R1 to R11 of the design review
of the plan (wendac design review of the plan), and the cases of the second review of the plan
(S1 onwards). Each has the bench or row that tests it and its state now. "Run" names the sign-off run whose figures are quoted: **CI-1** is the first whole `make test`
(`signoff run signoff/wendac.toml`, through `.ci/run` on a clean clone) of issue 2, and **CI-2**
the second, with the INL bench's 0 Ohm pass back; CI-3 adds the INL bench's check that its
transients reached the last code. Every row's figure is the same in all three, and the
README's table lists them.

| # | finding | tested by | state now |
|---|---|---|---|
| R1 | reference source impedance breaks INL and DNL | inl bench: inl_lsb and dnl_lsb with the rated 30 Ohm references, inl_ref_lsb and dnl_ref_lsb with 0 Ohm, at every corner and seed; rows inl, dnl | held: unit R 30 kOhm; INL at most 0.242 LSB and DNL at most 0.181 LSB over every corner, mode and seed with the 30 Ohm references (CI-1); with 0 Ohm, 0.142 and 0.180 LSB (CI-2) |
| R2 | the nulling MOS cannot be turned on at ss_cold | stab bench prints vgz_headroom_mv and rz_gm5 at every corner and mode; project row vgz_headroom (at least 300 mV) | held: stacked lvt replica (wendac_rzbias); headroom at least 442 mV (ss_cold, fast), Rz x gm5 0.82 to 2.49 (CI-1) |
| R3 | the input pair leaves saturation at 0.2 V at fast-hot | rows inl, dnl and offset at ff_hot (in CI from now on); stab prints gain_db, the least over 0.2, 0.5 and 0.8 V | held at ff_hot: INL at most 0.228 LSB, DNL at most 0.181 LSB (16 seeds, both modes), offset -5.68 to 6.29 mV (3 sigma, slow), least loop gain 54.2 dB at 0.2 V in slow mode (CI-1); see below |
| R4 | a macro stuck in reset or in the wrong mode passes the benches | every bench prints its state; project rows settle_step (step_mv at least 590 mV), mode_fast and mode_slow (supply.v_mq); planted fault tests/faults/mq_stuck_low.patch must fail mode_fast | held: the planted fault is caught: mode_fast fails with MQ held low (CI-1, faults check, 1 of 1); settle_step at least 596.5 mV at every corner |
| R5 | stab and offset cannot be measured on the macro as wired | the wiring level wendac_buf (INN a port); stab and offset instantiate it, the top ties INN to VOUT | held: built so |
| R6 | offset budget under-sized for the lvt pair's mismatch | row offset, 50 seeds, every corner and mode | held: pair 100 um^2 each, mirror 80 um^2; 3-sigma band -5.68 to 6.91 mV over every corner and mode (CI-1) |
| R7 | ladder mismatch budget per leg gives 3-sigma DNL of 0.54 LSB | row dnl, 16 seeds, every corner and mode | held: every unit W*L = 884 um^2 (sigma 0.069%); DNL at most 0.181 LSB over 160 runs (CI-1) |
| R8 | a 70 dB gain target forces a slow input and breaks settling | stab prints gain_db and gain_var_db; settle rows | partly: the settle rows are met (129.5 ns and 338.5 ns at worst), but the plan's budgets are missed at some corners: least loop gain 54.2 dB (ff_hot, slow, 0.2 V; target 56 dB) and spread over 0.2 to 0.8 V up to 8.2 dB (ff_hot, fast; budget 6 dB, also 6.1 dB at ss_hot, fast) (CI-1). INL stays at most 0.242 LSB. On the pending list as gain_budget, for the corner closure |
| R9 | phase margin into 50 pF is about 34 to 41 deg (stretch rows) | stretch rows pm_fast_50p, pm_slow_50p at every corner, printed | confirmed: unmet, as the review expected (stretch rows gate nothing): 42.2 deg fast and 40.9 deg slow at ff_hot, below 50 deg at every corner (CI-1) |
| R10 | a model fitted to AC figures misses settling by more than 15% | rows model_fast, model_slow | not built yet: the model comes in a later step (signoff/pending) |
| R11 | the VREFH switch at 0.8 V is weak at ss_cold | row dnl at ss_cold; the inl bench prints ron_h_ohm and ron_l_ohm of the MSB switches | held: lvt transmission gate to VREFH; MSB Ron 8.7 to 40.3 Ohm to VREFH and 9.9 to 31.7 Ohm to VREFL over all corners; DNL at ss_cold at most 0.18 LSB (CI-1). The planted regular-Vt gate is not written yet (pending) |
| S1 | the stab bench leaves out the ladder's 30 kOhm at INP, so the phase-margin rows can pass while the macro is below 55 deg | rows pm_fast, pm_slow: the stab bench drives INP through wendac_ladder with both references at the output level behind 30 Ohm | fixed: the stab bench does so; pm_fast at least 66.3 deg, pm_slow at least 65.6 deg with the ladder at INP (CI-1); the loss is smaller than the case's estimate (see below) |

## Notes

**R3.** The pair's body is on VDD, not on its source: the body effect raises |Vtp| most where the
input is lowest, which keeps the pair saturated at 0.2 V. The first cut, with the body on the
source, met the plan's headroom budget and still lost 17 dB of loop gain at 0.2 V (design notes,
item 2): the budget VGS3 <= 0.2 V + |Vtp| - 50 mV is necessary, not enough.

**S1** (second review of the plan, case 1). The case held for the plan: its stab bench held INP at
AC ground. Measured on the first cut at tt with a scratch loop-gain bench of the op-amp, not kept (the same
double injection, INP from an ideal source against INP behind a 30 kOhm res_high_po): the 30 kOhm
costs about 4 deg in fast mode and 1 deg in slow mode, not the 9 deg estimated. The project's stab
bench now uses the real ladder, so its figure includes the ladder's own distributed capacitance
(about 94 fF a unit to substrate) as well.
