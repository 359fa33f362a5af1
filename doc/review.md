# wendac review table

The project's own record of the faults found in the plan and in the first cut: findings R1 to R11
of the design review of the plan (wendac design review of the plan), the cases of the second review
of the plan (S1 onwards), and the review of the first cut (F1 to F8, in that document's section "Review of the first cut"). Each has
the bench or row that tests it and its state now. "Run" names the sign-off run whose figures are
quoted: **CI-1** to **CI-3** are the first cut's runs of `.ci/run` on a clean clone (every block
from its schematic; CI-2 is commit bfed73c); **CI-5** is the corner closure's, commit 18fcf60:
the op-amp core simulated from its extracted layout, every row at every corner; **CI-10** is the
run with the model, the register's bench and flow and the datasheet, commit 8485d7d (the same
figures as CI-5 where the design is the same; INL and DNL now under Gear integration). The
README's tables and the datasheet list the figures of CI-10.

| # | finding | tested by | state now |
|---|---|---|---|
| R1 | reference source impedance breaks INL and DNL | rows inl and dnl with the rated 30 Ohm references, every corner, mode and seed; rows inl_ref and dnl_ref, the same transfer with 0 Ohm references once a corner on nominal devices (the reference term is systematic) | held: unit R 30 kOhm; with 30 Ohm INL at most 0.252 LSB, ff_cold slow and DNL at most 0.174 LSB, ss_cold slow; with 0 Ohm, nominal, INL at most 0.068 LSB and DNL at most 0.043 LSB (CI-5) |
| R2 | the nulling MOS cannot be turned on at ss_cold | row vgz_headroom (at least 300 mV) at every corner and mode; rows pm_fast and pm_slow; planted fault tests/faults/rzbias_unstacked.patch (the replica without Mzr) must fail pm_fast; `make rzprobe` prints Rz x gm5 (schematics only) | held: headroom at least 442 mV (ss_cold, fast); the planted fault is caught: pm_fast -11.5 deg at ss_cold (CI-5, faults check); Rz x gm5 1.67 to 2.38 over the three levels at tt, fast (`signoff sim` of the rzprobe bench with `--schematic`) |
| R3 | the input pair leaves saturation at 0.2 V at fast-hot | row pair_headroom: VOUT + \|Vtp\| - V(drain) of each pair device, at least 50 mV (the plan's rule), every corner and mode; rows inl, dnl and offset at ff_hot; planted fault tests/faults/mirror_regular_vt.patch (a regular-Vt mirror, schematic and layout) expected to fail pair_headroom | held: headroom at least 253 mV (ff_hot, fast). The planted fault is **not caught**: it leaves 150 mV at ff_hot and moves the loop gain by 0.1 dB (CI-5 faults check; design notes, item 25): with the pair's body on VDD the plan's failing case does not break this design. It stays planted and listed in signoff/pending; no row was eased or added to catch it |
| R4 | a macro stuck in reset or in the wrong mode passes the benches | every bench prints its state; rows settle_step, mode_fast and mode_slow, and since F8 a mode row per bench and mode; planted fault tests/faults/mq_stuck_low.patch must fail mode_fast | held: the planted fault is caught (mode_fast reads 0 V, CI-5 faults check); settle_step at least 596.5 mV at every corner |
| R5 | stab and offset cannot be measured on the macro as wired | the wiring level wendac_buf (INN a port); stab and offset instantiate it, the top ties INN to VOUT | held: built so |
| R6 | offset budget under-sized for the lvt pair's mismatch | row offset, 50 seeds, every corner and mode | held: pair 100 um^2 each (8 fingers in a common-centroid quad), mirror 80 um^2; 3-sigma band -5.10 to 5.80 mV, ff_hot / ss_cold slow over every corner and mode (CI-5) |
| R7 | ladder mismatch budget per leg gives 3-sigma DNL of 0.54 LSB | row dnl, 16 seeds, every corner and mode; rows msb_ron_h, msb_ron_l | held: every unit W*L = 884 um^2 (sigma 0.069%); DNL at most 0.174 LSB, ss_cold slow over 160 runs (CI-5) |
| R8 | a 70 dB gain target forces a slow input and breaks settling | the stab bench prints gain_db and gain_var_db; settle rows | partly: the settle rows are met (141.9 and 358.0 ns at worst, extracted), but the plan's gain budget is missed: least loop gain 54.16 dB (ff_hot, slow, 0.2 V; target 56 dB), spread up to 8.16 dB (ff_hot, fast; budget 6 dB) (CI-5). Three recorded attempts (F5) closed it only at the cost of phase margin; pending as gain_budget |
| R9 | phase margin into 50 pF is about 34 to 41 deg (stretch rows) | stretch rows pm_fast_50p, pm_slow_50p at every corner, printed | confirmed: unmet, as the review expected (stretch rows gate nothing): 40.7 deg fast and 39.5 deg slow at ff_hot, below 50 deg at every corner (CI-5) |
| R10 | a model fitted to AC figures misses settling by more than 15% | rows model_fast and model_slow at every corner (and sfdr, stretch): the model bench fits the real-number model to this corner's block simulations only (the buffer alone's large and small steps, the ladder alone, the register alone, the offset, the nominal 256-code transfer), never the macro's full-scale step it is judged on, and measures both with the settle bench's rule; row model_table_drift keeps the committed tables within 2% of the fit | held: model error 1.0 to 3.3% (worst ff_cold fast, 95.15 against 98.43 ns; ss_hot fast, where the rising step overshoots after its slew, 2.2%); table drift 0; SFDR 63.2 dB (CI-10). The recovery from slewing needed the op-amp as its circuit and the ladder's kick from the input pair's charge (design notes, items 31 to 33) |
| R11 | the VREFH switch at 0.8 V is weak at ss_cold | row msb_ron_h (at most 90 Ohm, 0.15% of 2R) on the short ladder bench at every corner; row dnl at ss_cold; planted fault tests/faults/vrefh_gate_regular_vt.patch must fail msb_ron_h | held: lvt transmission gate to VREFH; MSB Ron 9.9 to 41.0 Ohm to VREFH and 13.6 to 35.2 Ohm to VREFL over all corners; the planted fault is caught: 148.9 Ohm at ss_cold (CI-5) |
| S1 | the stab bench leaves out the ladder's 30 kOhm at INP, so the phase-margin rows can pass while the macro is below 55 deg | rows pm_fast, pm_slow: the stab bench drives INP through wendac_ladder with both references at the output level behind 30 Ohm | fixed: the stab bench does so; pm_fast at least 64.6 deg, pm_slow at least 63.8 deg with the ladder at INP (CI-5) |
| F1 | no junction areas in the op-amp, compensation and replica | ad/as/pd/ps on every device; stab and settle before and after (design notes, item 23) | fixed: at tt on the schematics the phase margin fell by 0.7 and 0.8 deg, settling rose by 1.4 and 4.8 ns (fast, slow); the extracted core takes another 1 deg |
| F2 | one sign-off took about 21,000 CPU-seconds, past a 2-core machine's 120 minutes | `.ci/run` prints its CPU time | fixed: 7,652 CPU-seconds and 1,115 s on 8 cores (CI-10), the model bench (about 650) and the register's bench and flow (about 60) included, against the plan's 9,000; every row kept at every corner, mode and seed. The INL bench integrates with Gear's rule at trtol = 50, within 2e-6 LSB of a long-hold reference and two fifths faster than the trapezoidal rule (design notes, item 30); before it, 9,162 CPU-seconds (CI-5) without the model |
| F3 | dac and modechange judged at tt only | rows dac_fast, dac_slow, modechange_recover at every corner | fixed: met at every corner: worst update error 8.2e-3 LSB fast, 3.2e-4 LSB slow; recovery at most 167 ns (CI-5) |
| F4 | the planted faults of R2, R3 and R11 not written | tests/faults/rzbias_unstacked.patch, mirror_regular_vt.patch, vrefh_gate_regular_vt.patch, with the short rows msb_ron_h and pair_headroom | written: R2 and R11 caught; R3 not caught (see R3) |
| F5 | the gain budget | three recorded attempts on the schematic (design notes, item 21) | not closed: each attempt that closes the gain costs 2.2 to 4.7 deg of phase margin at ff_hot; pending as gain_budget |
| F6 | two files that said when their figures were made instead of which run made them; a resistor joining two ports of one net | reading the files | fixed: the INL bench and this table name the run; wendac_rzbias has one port, VGZ, for its diode node |
| F7 | device probes of the buffer in sign-off decks, void once the core is extracted | the stab and inl benches read nets only (the ladder bench measures the MSB switches by a test current); the pair's thresholds come from replicas that belong to the stab bench; Rz x gm5 moved to the schematic-only bench rzprobe | fixed: every stab run gave its figures on the extracted core (CI-5) |
| F8 | only the supply bench's MQ is read by a row | rows settle_mode_*, stab_mode_*, inl_mode_*, offset_mode_* (fast and slow), on the runs that each bench's rows make anyway | fixed: met in every corner, mode and sample (CI-5) |

## Notes

**R3.** The pair's body is on VDD, not on its source: the body effect raises |Vtp| most where the
input is lowest, which keeps the pair saturated at 0.2 V. The first cut, with the body on the
source, met the plan's headroom budget and still lost 17 dB of loop gain at 0.2 V (design notes,
item 2): the budget VGS3 <= 0.2 V + |Vtp| - 50 mV is necessary, not enough. For the same reason
the plan's planted case (a regular-Vt mirror) no longer breaks the design (design notes, item 25).

**S1** (second review of the plan, case 1). The case held for the plan: its stab bench held INP at
AC ground. Measured on the first cut at tt with a scratch loop-gain bench of the op-amp, not kept
(the same double injection, INP from an ideal source against INP behind a 30 kOhm res_high_po):
the 30 kOhm costs about 4 deg in fast mode and 1 deg in slow mode, not the 9 deg estimated. The
project's stab bench now uses the real ladder, so its figure includes the ladder's own distributed
capacitance (about 94 fF a unit to substrate) as well.

**CI-8 and CI-9.** Two runs failed the rows dac_fast and dac_slow at one ff corner each (0.98 and
2.01 LSB at ff_cold; 252 LSB at ff_hot). Both were the trapezoidal rule stepping across the
register's clock edges once the dac stimulus's ideal ramps were 1 ns; the delay cells added to the
register after CI-8 answered a race that scratch runs with finer steps showed the circuit does not
have, and were taken out with the ramps back at 0.1 ns (design notes, item 36). The rows did
their job: a bench that lets the solver skip a clock edge fails them.

