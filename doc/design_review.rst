wendac design review table
==========================

One line a finding of the design reviews (wendac design review: of the plan, R1 to R11; the
second review of the plan, S1; of the first cut, F1 to F8; of the whole design, G1 to G7; of the
plan for the drawn ladder and compensation, H1 to H6; of the plan for power-down and 50 pF, M1
to M5; of the landed sign-off and the model, K1 to K5; of the README's model paragraph, K6),
with its failing case, its severity, the fix or the reason for none, and the row, test or run that
covers it. Severity: **high**, a binding row of the specification fails or a failure passes the
sign-off; **medium**, a budget of the plan, a cost or a check that says less than it should;
**low**, words and form. Runs: **CI-5** is `.ci/run` on a clean clone of commit 18fcf60 (the
op-amp core extracted into every row), **CI-10** of commit 8485d7d (with the model, the
register's bench and flow, the datasheet), **CI-14** of commit 1460a98 (the specification's last
parts), **CI-15** of commit cbfbbef, the closing run of the H rows (the ladder and the
compensation drawn), **CI-16** of commit 280cf61, the closing run of the model's rework (K1,
K2 and K5), **CI-18** of commit 245dd92, the power-down's run whose figures the rows below
quote (M1 to M4, K3 to K5), **CI-19** of commit a291303 with the row wake_step, and **CI-20** of
commit 71eb32a, the closing run, with the same figures. The figures of the design that CI-14 leaves unchanged are the same in CI-10 and CI-14.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 30 30

   * - #
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - R1
     - the R-2R ladder draws a code-dependent reference current: with 100 Ohm sources and
       R = 20 kOhm, INL 0.90 LSB and DNL 0.42 LSB with no mismatch
     - high
     - unit R 30 kOhm; the bench's references behind the rated 30 Ohm, which the datasheet
       states as the largest source impedance at which INL and DNL hold
     - rows inl and dnl (30 Ohm, 16 seeds, every corner and mode): at most 0.252 and 0.174 LSB;
       rows inl_ref and dnl_ref (0 Ohm, nominal, every corner): 0.067 and 0.040 LSB (CI-10)
   * - R2
     - a replica at M5's current density gives VGZ = V(N1): the nulling MOS has no gate drive at
       ss_cold and Cc hangs from N1
     - high
     - stacked replica (Mz's copy on M5's copy), Mz, its copy and M5 on nfet_01v8_lvt
     - row vgz_headroom, at least 441.6 mV (ss_cold, fast; CI-10); planted fault
       rzbias_unstacked.patch fails pm_fast (-11.5 deg, CI-5); `make rzprobe` prints Rz x gm5
   * - R3
     - at ff_hot a regular-Vt mirror puts VGS(M3) above 0.2 V + abs(Vtp): the pair leaves
       saturation near code 0x00
     - high
     - lvt mirror and M5; the pair's body on VDD (design notes, items 2 and 25); ff_hot a locked
       corner
     - row pair_headroom, at least 253.4 mV (ff_hot, fast; CI-10); 223.3 mV at the crossing X2
       (design notes, item 38). The planted regular-Vt mirror (mirror_regular_vt.patch) is
       **not caught**: it leaves 150 mV; this design does not have the plan's failing case;
       listed in signoff/pending
   * - R4
     - RST_N undriven, or the register never clocked: a macro stuck in reset or in the wrong
       mode reads 0 ns of settling or the other mode's figures
     - high
     - RST_N a bench condition; every bench prints its state; a row on it
     - rows settle_step, mode_fast and mode_slow, and the mode rows of F8 and G3; planted fault
       mq_stuck_low.patch fails mode_fast (CI-5 onward)
   * - R5
     - INN tied to VOUT inside the top: the loop cannot be opened without a copy of the blocks
     - high
     - the wiring level wendac_buf with INN a port; the top and the benches use it
     - the stab and offset benches instantiate wendac_buf (read in the decks)
   * - R6
     - 20 um^2 lvt pair devices: 3-sigma offset about 12 mV
     - high
     - pair W*L >= 50 um^2 (100 um^2 drawn), mirror >= 80 um^2 with L >= 2 um
     - row offset, 50 seeds, every corner and mode: -5.10 to 5.80 mV (CI-10)
   * - R7
     - a sigma of 0.1% per leg gives a 3-sigma DNL of 0.54 LSB
     - high
     - the budget per unit, 2R as two units; units of 884 um^2 (sigma 0.069%)
     - row dnl, 16 seeds: at most 0.174 LSB (ss_cold, slow; CI-10)
   * - R8
     - a 70 dB gain target forces a slow input and breaks settling
     - medium
     - gain >= 56 dB, varying <= 6 dB over 0.2 to 0.8 V (only the variation is INL)
     - the stab bench prints gain_db and gain_var_db; budget **not met**: 54.16 dB and 8.16 dB
       (ff_hot; CI-10), three recorded attempts (design notes, item 21); listed in
       signoff/pending as gain_budget; the rows it feeds, inl and dnl, are met
   * - R9
     - into 50 pF, p2 falls to or below the unity-gain frequency: about 34 to 41 deg
     - medium (stretch rows)
     - none within the current limits; a heavy-load mode is planned (architecture, section 6)
     - stretch rows pm_fast_50p and pm_slow_50p, printed: 40.65 and 39.53 deg (ff_hot; CI-10)
   * - R10
     - a model fitted to AC figures misses settling by more than 15%
     - high
     - delay, per-edge slew, the op-amp as its circuit, the ladder and the pair's charge, fitted
       to block runs only and measured with the settle bench's rule (design notes, items 31 to 33)
     - rows model_fast and model_slow at every corner: 0.09 to 2.70% fast, 1.05 to 11.28% slow
       (ff_hot, where the model's undershoot sits at the band's edge; design notes, item 40;
       CI-14)
   * - R11
     - the VREFH switch at 0.8 V has almost no drive at ss_cold: Ron moves with code
     - high
     - lvt devices in the VREFH gate; MSB Ron <= 0.15% of 2R on both sides
     - rows msb_ron_h and msb_ron_l: at most 41.0 and 35.2 Ohm (CI-10); planted fault
       vrefh_gate_regular_vt.patch fails msb_ron_h (148.9 Ohm at ss_cold, CI-5)
   * - S1
     - the stab bench held INP at AC ground: the ladder's 30 kOhm at INP was left out of the
       phase margin
     - high
     - the stab bench drives INP through wendac_ladder with both references at the output
       level behind 30 Ohm (design notes, item 39)
     - rows pm_fast and pm_slow: at least 64.56 and 63.82 deg (ff_hot; CI-10)
   * - F1
     - no junction areas on the op-amp, compensation and replica: N1, X and TS without their
       junction capacitance
     - medium
     - ad, as, pd, ps on every device
     - stab and settle before and after (design notes, item 23)
   * - F2
     - one sign-off of about 21,000 CPU-seconds, past CI's 120 minutes on 2 cores
     - high
     - the 0 Ohm pass once a corner, holds by mode, Gear integration in the INL bench (design
       notes, items 26 and 30); no row eased
     - `.ci/run` prints its CPU time: 7,652 s (CI-10); see the README for CI-14
   * - F3
     - dac and modechange at tt only
     - medium
     - both at every corner
     - locked rows dac_typ, dac_fast, dac_slow; row modechange_recover (every corner)
   * - F4
     - the planted faults of R2, R3 and R11 not written
     - medium
     - a patch each, on short benches
     - R2 and R11 caught; R3 not caught (see R3)
   * - F5
     - the gain budget
     - medium
     - three recorded attempts (design notes, item 21)
     - not closed: pending as gain_budget
   * - F6
     - files that said when their figures were made, not which run made them; a resistor joining two ports of one net
     - low
     - words replaced by the runs; wendac_rzbias with one port VGZ
     - read in the files
   * - F7
     - device probes (@m...[gm]) void every run once the core is extracted
     - high
     - nets only in the sign-off decks; Rz x gm5 in the schematic-only bench rzprobe
     - every stab run gives its figures on the extracted core (CI-5 onward)
   * - F8
     - only the supply bench's MQ read by a row: a fast row run in the slow mode passes
     - high
     - a mode row per bench and mode on the runs that happen anyway
     - rows settle_mode_*, stab_mode_*, inl_mode_*, offset_mode_*, model_mode_*
   * - G1
     - the model recomputes its level only when a code arrives: references started after
       reset leave VOUT at 0.36 mV (0.5 V due); VREFH moved to 0.74 V changes nothing
     - high
     - the level follows VREFH and VREFL at every step (VREFH = VREFL guarded); the model rests
       between events (G7b)
     - row model_refstep (every corner and mode): at most 4.2e-5 LSB from the new level
       (ff_hot, fast; CI-14), against 1 LSB; the model before the fix stayed 213 LSB off
       (design notes, item 41)
   * - G2
     - no planted fault in the layout, and none that moves a figure of the model
     - medium
     - pair_finger_gate_swap.patch (one pair finger's gate on the INP track, layout only);
       bias_leg_unit_to_vss.patch (one unit of the bias's switched leg on VSS)
     - the core's faults check: caught by LVS; the macro's: model_table_fast fails (CI-14)
   * - G3
     - with MQ stuck low, modechange reads recover_ns = 0 and passes; a macro stuck in reset
       gives worst_err_lsb = 0 and passes dac_typ, dac_fast and dac_slow
     - high
     - rows on the state those runs reach
     - rows dac_step (at least 590 mV), dac_mode (MQ within 0.1 V of the mode's level),
       modechange_mode_fast, modechange_mode_slow, met at every corner (CI-14); scratch runs
       with MQ held low and with RST_N held low fail them (design notes, item 43)
   * - G4
     - the measurements that make locked figures have no tests
     - medium
     - short tests: known answers, worst picks in both orders, broken inputs (design notes,
       item 37: five broken inputs read as figures, fixed)
     - `make unit` (tests/run.py), run by `make test` before the sign-off: 74 passed, 0 failed,
       none listed as a miss (CI-14)
   * - G5
     - no derate in the flow: the slack rows judged an unnamed condition
     - medium
     - set_timing_derate -early 0.95 and -late 1.05 in flow/constraint.sdc
     - locked rows flow_setup_slack and flow_hold_slack: 1.30 and 0.18 ns with the derate
       (1.37 and 0.21 ns without; CI-14, design notes, item 44)
   * - G6
     - a clean clone on another machine ended SIGNOFF FAIL: the table check read 15.5% at
       ss_cold, slow, the large-step fit landing elsewhere on a flat direction
     - high
     - fits polished to one minimum with faint holds on the flat directions; the table judged by
       what the model does, in LSB (design notes, item 40)
     - rows model_table_fast, model_table_slow, model_table_vos; tests/test_model_stable.py
       (inputs scaled by 1 +/- 1e-5 and 1 +/- 1e-4 at ss_cold slow and ff_cold fast): the check
       moved by at most 0.019 LSB at 1e-5 and 0.189 LSB at 1e-4 (bound 1 LSB), the offset by
       0.0021 and 0.021 LSB (bound 0.1 LSB); the planted bias slip reads 34.7 LSB at tt (CI-14,
       faults check, and a scratch run)
   * - G7
     - on a fresh clone `make dac` stopped: no build/layout/wendac_opamp.gds
     - medium
     - every simulation target draws the core first
     - `make dac`, then `make dac CORNER=ss TEMP=-40 MODE=fast`, on a fresh clone of commit
       1460a98 with an empty HOME: both exit 0, every row of the dac bench met (design notes,
       item 45)
   * - H1
     - the compensation's own row, 3 pF within 10% at three corners, cannot pass: the kit's MIM
       gives 3.37 pF at capacitors high and 2.65 pF at low whatever the split
     - medium
     - 3 pF within 3% at tt alone, the macro's rows judge the other corners; Cc as two units of
       27.24 um (the kit's generator draws at most 30 um), the top-plate contact over 30% of each
       plate (Magic counts metal 4 over capm again as metal-4-to-metal-3 overlap; design notes,
       item 47)
     - row comp_cc of signoff/wendac_comp.toml: 3.052 pF extracted at tt (CI-15); the
       schematic's 3.001 pF; 3.498 and 2.781 pF at ss_cold and ff_hot (scratch run of the block
       before the contact's cut, schematic 3.369 and 2.652 pF)
   * - H2
     - the drawn ladder's fingers cost CPU: a stand-in with switch fingers of at most 5 um ran
       the INL deck 36 to 52% slower, past the budget
     - high
     - every drawn block simulated from its merged netlist (parallel fingers as m copies of one
       finger, mult = m; design notes, item 53); the drivers redrawn so that their nets barely
       couple (item 52); the INL bench in Gray order (item 54)
     - a nominal INL run with the drawn ladder at tt 54.6 CPU-s before the fixes, 24.8 s after,
       against 24.1 s with the schematic ladder (scratch runs); `.ci/run` prints 7,499 CPU-s
       (CI-15), against 9,000
   * - H3
     - a fault that patches a drawn block's schematic alone no longer reaches the rows
     - high
     - the R11 fault patches the ladder's schematic and its slices' lvt implant alike, and
       rebuilds the layout and the merged netlist (`make views`); s7, which the ladder bench
       probes, is labelled in the ladder's top cell
     - the macro's faults check: vrefh_gate_regular_vt caught by msb_ron_h, 157.5 Ohm at
       ss_cold (CI-15)
   * - H4
     - a table check by settling time misses a stale offset and jumps at the band's edge
     - medium
     - built before this table's H rows: the table judged by the largest VOUT difference and the
       offsets in LSB (review of the whole design, G6)
     - rows model_table_fast, model_table_slow and model_table_vos (CI-15); tests/test_model_stable.py
   * - H5
     - the margin aims are not the layout's: settling is set by the pair's charge kicking the
       ladder, INL by the rated references
     - medium
     - the drawn blocks against the same rows with the ladder and the compensation as
       schematics; the INL and DNL target of 0.01 LSB not met after three recorded attempts
       (design notes, item 55)
     - fast settling at ss_hot 144.8 ns against 142.9 ns with those two as schematics (and
       141.9 ns in CI-14), within the 5 ns; phase margins +0.31 to +0.55 deg; INL and DNL with
       0 Ohm references up to +0.0228 and +0.0111 LSB (ss_cold), over the 0.01 LSB: pending as
       ladder_margin_inl_dnl (CI-15 against scratch runs)
   * - H6
     - the ladder's unit, 3.1 um, is no width of the kit; centring only the 2R legs does not
       cancel a gradient
     - medium
     - the kit's 2.85 um unit, 262.13 um for 30.0 kOhm, its sigma 0.075% against 0.07% (DNL
       budget 0.257 against 0.239 LSB; design notes, item 46); every 2R leg symmetric about the
       array's centre and the series units placed so that their weighted centroid is the centre
     - `layout/wendac_ladder.py` prints the first-order gradient error at the MSB carry and at the
       bit-6 carry: -7.0e-13 and -1.4e-12 LSB per %/mm (zero to rounding); rows dnl and inl (CI-15)
   * - M1
     - an ideal IBIAS source has no off state: with the IBIAS path open it drives the pin to 79 to
       148 V in the operating point and idd_off reads 10 uA
     - high
     - the benches' IBIAS is the specification's 10 uA mirrored 1:1 by a pfet pair of 100 x 4 um on
       its own supply at VDD (benches/inc/ibias.inc), which saturates when the macro opens the
       pin; the path's switch is an lvt nfet, which a regular one at ss_cold left 0.87 V short
       (design notes, items 63 and 64)
     - rows idd_off_tt and idd_off: 0.0071 and 0.1004 uA at tt (0.5 uA), at most 0.93 uA at
       ff_hot (5 uA); ibias_on: 9.976 to 10.014 uA (CI-18)
   * - M2
     - a clamp on N1 is not needed, and its row (VOUT through 1 MOhm with the rated 20 kOhm) reads
       16 mV whatever the design
     - medium
     - no clamp: the op-amp core keeps its ports and layout, M6 off (PB at VDD) and M5 off (N1 on
       the replica's node, near VSS) leave VOUT high impedance; the off row runs with 10 pF only;
       the planted fault is the bias block's EQ stuck high
     - row vout_off: 0.7892 V (ff_hot) to 0.7995 V; the fault bias_eq_stuck_high fails it
       (0.2006 to 0.2011 V) (CI-18)
   * - M3
     - waking up with N1 at VSS overshoots by 345 to 454 mV, and only the wake to 0xFF was timed
     - high
     - the replica's current starts first and N1 is held on its M5 node while PB is held at VDD,
       until a delay (a twentieth of a bias unit into 1.1 pF) has passed; the wake-up timed to
       0x00 and to 0xFF in the settle bench's runs, and a glitch row. Without the hold: 256 mV at
       ss_hot fast (design notes, items 63 and 69)
     - rows wake_fast 658 to 814 ns (1 us), wake_slow 1,378 to 1,879 ns (3 us), wake_glitch
       13.8 mV at the most (20 mV) (CI-18)
   * - M4
     - buffer-only benches have no register to clock EN: with EQ a port they fail or run a
       powered-down buffer
     - high
     - EQ driven from `en` through a buf_2 and read back in stab, offset, inl and the model's
       buffer runs (benches/inc/state.inc, node eq_d: `eq` is an operator in ngspice's control
       language; design notes, item 66)
     - rows stab_eq, inl_eq, offset_eq, model_eq and the other benches' EQ readbacks: met at every
       corner and sample (CI-18)
   * - M5
     - 50 pF binds in the slow mode: Mz sized for the fast mode leaves 48.8 deg slow at 50 pF
     - medium
     - none yet: the stretch rows into 50 pF go with the next mode of the plan (stability into
       50 pF: the nulling resistor sized for the slow mode); the power-down leaves them as they were
     - stretch rows pm_fast_50p and pm_slow_50p: 41.1 and 40.0 deg at the least (CI-18), missed
       as before
   * - K1
     - the locked rows model_fast and model_slow read this run's fit, not the committed table a
       chip's simulation loads; at ff_hot slow a fit read 11.28% because its rising step
       undershot 6.5 uV past the band
     - high
     - settle_err_pct taken with the committed tables of both modes, fit_err_pct printed beside
       it, the table check kept; the project's row model_margin at 5%; the undershoot traced to
       the bias lines' response to the slew, which the model leaves out (design notes, item 56)
     - rows model_fast, model_slow and model_margin: at most 3.66% fast and 1.50% slow, 1.26% at
       ff_hot slow (CI-16); three recorded attempts on the tail (design notes, item 56); at most
       3.86% fast and 1.52% slow on the power-down's tables (CI-18)
   * - K2
     - the model has no glitches: the major carry settles three times too fast and a MODE change
       moves VOUT by 0.09 mV against 18 to 40 mV
     - high
     - the ladder as two branches with the drivers' break and makes, fitted to the ladder's own
       carry steps; N1's shift with the bias weight, fitted to the buffer's MQ toggle; the glitch
       deck (benches/glitch.sp) on the macro and the model (design notes, items 57 and 58)
     - rows model_carry_glitch and model_mode_glitch: peaks within 8.5% and 19.0% (CI-18; 10.6
       and 19.7% in CI-16); model_carry within 4.4% at eight of ten corners and modes, 35.5% at
       ff_cold slow and 31.8% at ff_hot fast after three recorded attempts: pending
       (wendac:spec:model_carry)
   * - K3
     - off after reset turns every whole-macro bench's first edge into a wake-up
     - high
     - whole-macro benches clock EN = 1 in with their first code and judge one wake bound later:
       the settle bench's first window (1 or 6 us), the dac bench's wake edge 1 or 3 us before
       its 100 updates, the mode change's and supply's 6 and 5 us; the wake rows read the settle
       bench's runs; the model's testbenches and the table check likewise (design notes, items
       66 and 70)
     - rows settle_fast, settle_slow, dac_typ, dac_fast, dac_slow with their state readbacks
       (settle_eq, dac_eq); model_wake 0.19 to 5.83% (CI-18)
   * - K4
     - the bench's IBIAS source must stay the specification's 10 uA once the macro can open its
       path
     - medium
     - an ideal 10 uA into a pfet diode of 100 x 4 um on its own supply, mirrored 1:1 into IBIAS
       (first 20 x 20 um: 9.948 uA at tt, its VSG 1.6 V against the output's 1.1 V; design notes,
       item 64); idd_ua adds the delivered current
     - row ibias_on: 9.976 to 10.014 uA (CI-18)
   * - K5
     - the CPU budget has no room for what is planned
     - medium
     - each new row's cost estimated before it was built (design notes, item 71): the wake-ups
       and the off current ride on the settle bench's runs, the off bench is 5 CPU-s a run; the
       INL deck's cost cut first (B sources for its code bits, device bypass; 46% less a run,
       design notes, item 62)
     - the CPU time that `.ci/run` prints: 8,073 CPU-s (CI-20, commit 71eb32a), 7,605 (CI-19)
       and 10,358 on the same benches in CI-18; three recorded attempts (design notes, items 61, 62 and 71); at
       risk on the pending list (cpu_budget)
   * - K6
     - the README's model settling figures read as both full-scale steps'; rows judge the slower
     - low
     - the sentence says so: falling step at ss_hot fast, model 104.4 against 127.6 ns
     - README's model paragraph (model bench, ss_hot fast, commit d58a00e)
