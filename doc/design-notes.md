# wendac design notes

Each design failure met on the way, with its cause and its fix, newest last. Figures name the run
that made them; "scratch" runs were block benches outside the project, at the corner given, run
with `signoff sim` on the block files as they then were.

## First cut (issue 2)

### Op-amp, compensation, replica

1. **Feedback polarity reversed.** The first wiring put INP on the mirror's diode side; in unity
   gain VOUT railed near 0 V (offset -497 mV, scratch op at tt). Cause: with a PMOS pair into an
   NMOS mirror, the input whose drain is N1 (the mirror's output side) is the non-inverting one,
   since M5 inverts once more. Fix: INN on M1 (diode side), INP on M2 (N1 side).
2. **Loop gain collapsed at VOUT = 0.2 V** (38.9 dB against 55.5 dB at 0.5 V, scratch loop-gain
   bench at tt) with a 100/0.5 lvt pair whose body sat on its source. Cause: N1 sits at VGS(M5),
   so M2 had only 0.08 V of Vsd at 0.2 V input, and the lvt pfet's Early voltage is about 1 V at
   L = 0.5 um. The headroom budget of finding R3 was met, but it is not enough by itself. Fix:
   L = 1 um and the pair's body on VDD (the body effect raises |Vtp| most where the input is
   lowest): 0.38 V of Vsd and 58.6 dB.
3. **Slow-mode gain 50.4 dB** (scratch, tt), under the 56 dB target: the first stage gave 23 dB at
   L = 0.5 um. Fixed by the same L = 1 um (31 dB).
4. **Rz did not track gm5 across modes** (Rz*gm5 2.6 fast, 1.6 slow, scratch, tt). Cause: the
   replica Mzr ran at another current density than M5, and the replica carries a fixed share of
   I6 while M5 carries I6 less the load current. Fix: Mzr is one finger of M5 (so of Mz), M5r is
   M5/26, the mean of the two modes' current ratios. A narrower M5r made it worse (mode ratio
   1.51 to 1.74) and was reverted. The spread left (Rz*gm5 0.85 to 2.4 over levels and modes at
   tt, run `make stab`) comes from the load current and is printed by the stab bench.
5. **Open-loop gain spread 6.6 dB over 0.2 to 0.8 V** with M5 at L = 0.5 um (scratch, tt): gds5 at
   Vds = 0.2 V. Fix: L = 0.6 um, 14 um a finger.
6. **A mirror at L = 3 um** (for gain and offset) pulled the phase margin at ff_hot to 63.4 deg
   (scratch), under the 65 deg target. Cause: the mirror pole-zero pair moves down with L. Fix:
   40/2 (80 um^2, the least L that finding R6 allows): 65.2 deg.
7. **Cc = 2.6 pF to reach the 12 MHz target at ss_hot** gave only 10.9 to 11.3 MHz and cut the
   phase margin at ff_hot to 61.9 deg (scratch). Rejected: Cc stays 3.0 pF and the fast-mode
   unity-gain frequency at ss_hot stays near 10 MHz, under the plan's 12 MHz target, while the
   settling it serves is met with room (see the README's table).

### Bias and register

8. **Yosys `check -assert` found B and MQ without drivers** after `dfflibmap`. Cause: the kit's
   flip-flops were black boxes without pin directions. Fix: `read_liberty -lib` of the Liberty
   before synthesis.
9. **A constant output could not be netlisted**: the generator refused a register output tied to
   a constant (as the planted fault that holds MQ low produces). Cause: Yosys leaves constants as
   constants unless told. Fix: `hilomap` turns them into sky130_fd_sc_hd__conb_1 tie cells, as a
   flow does, and the generator gives an unread tie output a net of its own.

### Ladder

12. **MSB VREFH gate too resistive**: the first gate (nfet 10 um, pfet 40 um) gave 146 Ohm at tt
    (scratch ron bench), against 90 Ohm at ss_cold. Cause: the lvt nfet has little overdrive at
    0.8 V, and the pfet adds little there. Fix: size on the nfet: 100/0.15 at the MSB.
13. **Side imbalance bowed the INL**: VREFH 34 Ohm against VREFL 72 Ohm at tt gave 0.125 LSB of INL
    with ideal references (scratch sweep). Cause: a leg's resistance depended on the side it was
    switched to. Fix: both sides small and kept near each other over the corners (VREFH 15 to
    37 Ohm, VREFL 25 Ohm): the switch term fell to 0.05 LSB or less.
14. **Binary scaling down to the minimum width hit the DNL budget** (0.050 LSB at the bit-3 carries,
    ss_cold, scratch sweep). Cause: up to 128 times the MSB's resistance in the low legs multiplied
    the side difference. Fix: scaling stops at bit 3; bits 2 to 0 and the termination keep bit 3's
    switches (0.034 LSB).
15. **The ladder is slower than its budget**: its output pole is 17 to 22 ns over the corners
    (scratch unit and step benches), not the plan's 13 ns. Cause: each 884 um^2 unit has about
    94 fF of poly-to-substrate capacitance (2.4 pF in all), which the plan left out; the area is
    set by the matching budget. Not fixed: the whole macro still settles within its limits (see
    the README), and the model must treat the ladder as more than one pole.
16. **The ladder's carry glitch**: 61 to 70 mV on VLAD at 0x7F/0x80 (scratch carry bench, tt and
    ss_cold), from the ladder's distributed RC, not from the switches' timing. No budget covered
    it; it is part of what the dac bench's worst update error measures.
17. **Cross-fed NOR drivers and the operating point**: the first break-before-make driver was a
    pair of NORs, each waiting for the other side's gate. Adding delay stages inside that loop
    made every operating point fall back to gmin stepping (scratch sweep 88 s instead of 12 s);
    longer NORs widened the gap instead (0.30 ns at ff_hot, 0.07 ns from the VREFH gate's release
    to the VREFL gate's turn-on at ff_hot once the gate edges were counted). Fix, in a second
    cut: a feed-forward non-overlap cell (the VREFH gate is AND(B, BD), the VREFL gate NOR(B, BD),
    BD being B after four inverters, three of them L = 1 um), with no loop: gaps of 0.78 to 2.0 ns
    at ff_hot and ss_cold (scratch step bench), at about 1 ns more ladder settling.
18. **The INL sweep fell back to gmin stepping** at about 70% of its points when the ladder
    drove the buffer: 100 to 270 s a run at ff_hot, against 9 s for the ladder alone. Cause: in
    the kit's hsa compatibility mode (set by the kit's ngspice start-up file; the mode signoff
    runs) ngspice solves every point of a DC sweep as a new operating point from a cold start,
    not from the previous point. Neither smaller code steps, the replica's metal strap nor
    ngspice's gmin, itl1, itl2, gminsteps or tolerance options changed it. First fix (first cut):
    split the solve, since the buffer's input is a MOS gate that draws no DC current (igcmod =
    igbmod = 0): VOUT(code) = F(VLAD(code)), VLAD from a sweep of the ladder, F from a sweep of
    the buffer's input. Not enough: both circuits are in one deck, so the buffer was cold-started
    at each of the ladder's points too; CI's first try ran 200 to 450 s an INL run at tt and was
    stopped at 35 minutes (CI-0). Second fix: a nodeset on the buffer's inner nodes: 14 to 24 s a
    run at tt. Not enough either (item 20).
19. **Solver noise of 0.1 LSB in the INL** once the nodeset was in: tt sample 1 read INL 0.31 LSB
    against 0.20 LSB from the gmin-stepped solve. Cause: ngspice's default reltol of 1e-3 lets a
    node stop within 0.1% of its solution, 0.5 mV at VOUT; the buffer's DC transfer showed steps
    of up to 0.37 mV (scratch sweep, tt). Gmin stepping ends in a tight solve and had hidden it.
    Fix then: reltol 1e-6 (smooth to 0.4 uV). The offset bench's one operating point read the same
    to 0.1 uV with either tolerance. The transient of item 20 does not depend on it: at a settled
    point each step starts from the last, and it agrees with the tight DC solve.
20. **The cold corners stayed slow**: CI's second try (CI-0b, stopped at 21 minutes) ran the INL
    bench at 340 s a run at ff_cold in slow mode, and up to 265 s at ss_cold. Cause, found by
    taking the deck apart at ff_cold: the ladder alone, without the buffer, fell back to gmin
    stepping at every code, and so did one break-before-make cell, one inverter and in the end one
    kit nfet_01v8 of W = 1 um, L = 0.15 um, gate at VDD, drain through 1 MOhm: from a cold start
    Newton fails for W >= 0.84 um and converges for W <= 0.65 um (scratch decks, ff_cold). It is
    the kit's model in hsa mode, not the circuit, and every DC sweep of kit logic meets it. Fix:
    the INL bench finds the transfer with a transient, the code counting up one step every 2 us,
    VOUT read at the end of each hold, where each time step starts from the last. Against the
    exact DC solve: the same INL and DNL to 2e-4 LSB (tt, both modes, and ff_cold slow mode, 2
    samples each). VOUT moves by at most 24 uV (0.01 LSB, ff_cold, fast mode) over the last
    quarter of a hold, and by at most 5 uV at tt (hold_drift_uv, CI-1). Time in CI-1, 8 runs at
    a time: 29 to 36 s a run on average at tt, ss_cold, ss_hot and ff_hot, 84 to 91 s at ff_cold;
    the whole CI 1080 s. CI-1 ran without the second pass with 0 Ohm references; finding R1 asks
    for inl_ref_lsb at every corner and seed, so the pass is back, at about twice the bench's time:
    the whole CI 1799 s (CI-2).

### Benches

10. **The INL sweep took 6 minutes a run** (512 operating points, tt), far too long for 160 runs.
    Causes: every `op` is a new analysis, whose set-up of the kit's model set costs about 0.7 s;
    and in a DC sweep, each code's jump in the drive made Newton's iteration from the previous
    point fail, so every point fell back to gmin stepping. Fix: one `dc` sweep of a code source
    that drives the eight buf_2 inputs, with `.option itl2=400`: 12 s a run, the same INL and DNL
    to 0.001 LSB.
11. **ngspice's control language traps** met while writing the benches: `>` and `<` in `let` are
    redirections (use `gt`, `lt`); a vector first made after an analysis lives in that analysis's
    plot and is gone after the next one (make it before the first analysis); there is no `max()`
    of two scalars.

## Corners closed and the op-amp core drawn (issue 6)

"Scratch" runs here are `signoff sim` runs of the project's benches at one corner, on a copy where
a change was tried; "schematic" runs use `--schematic`, the others simulate the drawn core's
extracted netlist.

21. **The plan's gain budget cannot be closed by device sizes** (finding R8, review of the first
    cut F5). What sets the gain at VOUT = 0.2 V (operating points of the stab bench, ff_hot): M5's
    output conductance at Vds = 0.2 V, 3.5 (fast) and 1.1 (slow) times the load's 50 uS, which
    makes most of the fast mode's spread (4.4 dB from the second stage alone), and the pair's M2,
    whose output conductance at Vsd = 0.28 V is 2.6 to 3.2 times the mirror's, which holds the slow
    mode's least gain down. Baseline (scratch, schematic, before the junction areas of item 23):
    least gain 54.16 dB (ff_hot, slow), spread 8.16 dB (ff_hot, fast), phase margin 65.64 deg at
    ff_hot. Three recorded attempts, each measured with the stab bench at ff_hot, ss_hot and tt and
    the settle bench at ss_hot:
    - A1, pair 100/1 to 150/1.5 and M5 30 to 60 fingers (M5r kept M5/26): least gain 57.59 dB,
      spread 5.64 dB, but phase margin 61.77 / 60.92 deg at ff_hot (fast / slow), settling
      154.0 / 365.5 ns at ss_hot.
    - A2, pair 150/1.5 alone: least gain 56.98 dB but spread 7.40 dB, phase margin 63.05 deg.
    - A3, pair 120/1.2 and M5 60 fingers, the least change that closes the gain: least gain
      56.20 dB, spread 5.97 dB, phase margin 63.51 deg at ff_hot.
    Each costs 2.2 to 4.7 deg of phase margin at ff_hot (the pair's gate capacitance on the tail and
    on the ladder-driven input; the larger M5's 1.1 pF on N1), against a plan target of 65 deg that
    the baseline meets by 0.6 deg; a larger Rz does not win it back with N1's capacitance near Cc.
    A longer pair at a lower W/L gave the best spread (5.5 dB at 100/1.5) but VSG + Vds,sat(tail)
    of 0.912 V at ss_cold, over the 0.9 V headroom budget. Not fixed: the budget stays on the
    pending list; closing it needs more second-stage current (52 / 19 uA of room in the supply
    budget at tt) or a change of the plan's budget. The locked rows it feeds (inl, dnl) are met.
22. **The ladder's drivers made every ff_cold transient three times slower.** The INL bench took
    123 s at ff_cold against 39 s at tt (scratch, one sample, fast mode), with 12 Newton iterations
    a time point against 4.6. The ladder alone showed it (64 codes: 44,812 iterations, 764 rejected
    time points), the buffer alone not (1.4 s). Cause: the kit's nfet_01v8 bins at W = 0.84 um and
    1 um, used in the break-before-make cell, converge badly at ff, -40 C (the same bins that fail
    Newton from a cold start, item 20). Neither itl4, gmin, chgtol, xmu, reltol nor gear changed
    it. Fix: those nfets are drawn as two fingers of 0.42 um and 0.5 um, the same total width and
    drive: the ladder alone 10 s instead of 28 s, and an INL run at ff_cold within 15% of one at tt
    (CI-4), with the same figures (INL 0.2390 against 0.2389 LSB, scratch).
23. **Junction areas** (review of the first cut, F1): the op-amp, the compensation and the replica
    now give ad, as, pd and ps on every device, each finger as one unfolded stripe (an upper bound;
    the drawn core has its own). At tt on the schematics they moved the fast mode's phase margin
    from 69.7 to 69.0 deg and the slow mode's from 68.9 to 68.1 deg, the unity-gain frequency from
    11.8 to 11.7 MHz and from 4.4 to 4.37 MHz, and settling from 114.4 to 115.8 ns and from 299.4
    to 304.2 ns (CI-2 against a schematic run of the stab and settle benches). The extracted core
    takes another 1 deg (68.0 and 67.1 deg at tt) with 552 fF of wiring capacitance, 81 fF of it
    on N1.
24. **Via spacing on the drawn core's PB gate track** (kit KLayout deck, 12 times via.2, 0.17 um):
    the two rows of bias units face each other and end their gate stubs on one metal-2 track; each
    stub had its own via, and vias of the upper and lower rows fell closer than 0.17 um. Fix: a
    metal-1 bar under the track joins both rows' stubs, and only the lower row's stubs carry vias.
    Magic's DRC, LVS and extraction were clean at the first run.
25. **The planted fault of finding R3 is not a fault of this design.** The plan's failing case, a
    regular-Vt mirror, lifts VGS(M3) and was to push the pair out of saturation at 0.2 V, ff_hot.
    Planted (schematic and layout alike), it moves the pair's headroom at ff_hot from 253 to
    150 mV in fast mode (rule: at least 50 mV; the faults check of CI-5) and the least loop gain
    from 56.47 to 56.34 dB (scratch, extracted). Cause: the pair's body sits on VDD (item 2), so at 0.2 V its |Vtp|
    carries about 0.8 V of reverse body bias, and the pair keeps its headroom even over a regular
    mirror. The draft's regular-Vt M5 as well gives 135 mV of headroom, but the loop gain at 0.2 V
    falls to 49.3 dB and the fast mode's phase margin at tt to 49.5 deg (the replica, still lvt,
    no longer tracks 1/gm5). The fault stays planted as the plan wrote it; the faults check lists
    it as not caught (signoff/pending); no row was eased or added to catch it.
26. **The INL bench's cost** (review of the first cut, F2). A transient of all 256 codes spends
    about 30 time points on each code change (the break-before-make cells' chain of edges, then
    the time step's growth) and 10 to 20 in each hold; matrix loads of about 300 devices take 70%
    of the time, three quarters of them in the drivers. Tried and rejected (scratch, tt, one
    sample, against the exact DC solve): trtol = 20 (DNL moved by 0.034 LSB), time steps up to
    250 or 500 ns (hold drift 130 to 220 uV), gear integration (more time points), device bypass
    (less accurate, no faster), KLU (the same), a DC sweep (in the kit's hsa mode every point is
    a cold start: 320 Newton iterations a point). Kept: one transient a sample (the 0 Ohm pass
    runs once a corner on nominal devices, rows inl_ref and dnl_ref), holds of 1 us fast and
    1.2 us slow, and the drivers of item 22. The settle bench's time steps went from 0.25 / 1 ns
    to 1 / 4 ns (the same figures to 0.9 ns, 90 to 140 s a run down to 20 to 30 s), the
    modechange bench's from 1 to 4 ns, the dac bench's to 25 / 100 ns. Not enough: CI-5 (`.ci/run`
    on a clean clone, commit 18fcf60) took 9,162 CPU-seconds, the INL bench about 7,300 of them
    (165 runs of about 44 s on 8 cores), against the 7,000 that the corner closure set and the
    plan's 9,000. The extracted core adds to it: 78 transistors as drawn in place of the
    schematic's 7 instances. A one-stage delay in the drivers (L = 4 um in place of three
    inverters of L = 1 um; break-before-make gaps 0.53 to 3.65 ns over the corners) made no
    difference (134 against 131 CPU-seconds for two samples at tt, scratch) and was not kept.
    On the pending list as ci_cpu.
27. **Trapezoidal ringing in the INL holds and the dac steps.** With 1 us holds in fast mode,
    hold_drift_uv read up to 150 uV at ff_hot and 116 uV at ff_cold (CI-5), against 24 uV with
    2 us holds in the first cut. The same sample (ff_hot, fast, sample 1, scratch) read 110 uV
    with the trapezoidal rule, 8 uV with 2 us holds and 0.2 uV with gear integration, and its INL
    and DNL were 0.2224 / 0.1612 LSB, 0.2242 / 0.1632 and 0.2242 / 0.1632: the drift is the
    trapezoidal rule's ringing at 100 ns steps, not VOUT's settling, and it moves the figures by
    about 0.002 LSB. Gear integration took 61 s against 38 s, so the trapezoidal rule stays and
    the error is stated here. The dac bench's worst update error likewise rose from at most
    5.2e-5 LSB with 10 ns steps (CI-4, commit b5b0bec) to 8.2e-3 LSB with 25 ns steps (CI-5): the
    floor of the coarser steps, 60 times under the rows' 0.5 LSB.

## The register's testbench and flow

"Runs" here are `make flow` and `signoff sim signoff/wendac.toml flow --corner tt` on this
project, with an empty HOME.

28. **Port buffers in the register's layout.** The first run of `make flow` put a
    sky130_fd_sc_hd__clkdlybuf4s15_1 on each of the 19 signal ports (190 of 480 um^2 of cells, and
    a delay cell between each flop and its pin), so the layout was no longer the nine-flop netlist
    that the SPICE view and the testbench have; setup slack against the 3 ns output budget was
    0.99 ns. Cause: the flow's global placement buffers every port unless DONT_BUFFER_PORTS is set.
    Fix: DONT_BUFFER_PORTS = 1 in `flow/config.mk`; the outputs drive the ladder's and the bias's
    inputs inside the macro, as in the SPICE view. Then 290 um^2 of cells (nine dfrtp_1, three
    clock buffers, tap cells), setup slack 1.37 ns and hold slack 0.21 ns.
29. **Two figures the flow's reports do not hold where expected.** The first `flow/report.py`
    stopped with "cannot read the hold slack": the `finish report_worst_slack` section of
    6_finish.rpt holds only `worst slack max` (setup) in the installed flow. Fix: the hold slack
    is the least slack of the paths in the `finish report_checks -path_delay min` section, the
    worst path of each group (register and asynchronous) over both corners; 0.32 ns in that run,
    as the flow's own metric finish__timing__hold__ws (0.324). Next it stopped at the antenna
    count: `drt_antennas.log` is written empty when nothing breaks the rule. Fix: the count comes
    from the last `Found N net violations.` and `Found N pin violations.` lines of the routing log
    (5_2_route.log); the report file must still exist.

## Cost of the sign-off, with the model, the register's benches and the datasheet

"Scratch runs" here are ngspice runs of the decks that `signoff sim` wrote (tt and ff_cold,
sample 1), one thread each, timed by /usr/bin/time; "reference" is the same deck with Gear
integration at the default trtol and holds of 2 us (fast) and 2.4 us (slow).

30. **The INL bench's integration rule.** Before the model and the register's benches could be
    added, the INL bench alone took about 7,000 of the 9,000 CPU-seconds (ci_cpu). A transient of
    one sample spent 22 of its 40 time points a code in the 5 ns after each code change (the
    buf_2 cells and the break-before-make chains) and 8 in the last 800 ns of the hold.
    Tried and rejected:
    - a Gray-coded sequence, one driver switching a code: 9% faster, but its steps of up to
      128 LSB moved DNL by 0.008 LSB from the counting sequence's (sample 2, trapezoidal rule in
      both);
    - fast holds of 0.6 us: 6% faster, DNL 0.005 LSB from the 1 us holds' (trapezoidal rule);
    - chgtol = 1e-13 and 1e-12: 15% and 34% faster, DNL 0.006 and 0.058 LSB off the reference.
    Kept:
    - `.save` of VOUT and MQ alone: 5% faster, the same figures;
    - Gear integration with trtol = 50. Only the settled level of each hold is read, and Gear,
      unlike the trapezoidal rule, damps the numerical ringing, so its step can grow as soon as
      the code change has passed. INL and DNL came within 2e-6 LSB of the reference at tt fast and
      ff_cold fast and slow (0.209575 / 0.161300 LSB against 0.209576 / 0.161300 at tt), where the
      trapezoidal rule had been 0.0034 LSB off in INL and 0.006 LSB in DNL (ff_cold fast: 0.246954 /
      0.158146 against 0.250312 / 0.164180); hold_drift_uv falls from up to 150 uV to at most 9.8 uV (ss_hot, slow; CI-10).
      Runs took 24.5 s against 40.3 s at tt, and 31 to 35 s at ff_cold, where the trapezoidal
      runs of CI-7 averaged about 44 s a run over all corners. trtol = 100 gained nothing more
      (25.0 s).
    The same rule is not used where a waveform is judged: in the dac bench it read 0.046 LSB
    (fast, tt, the deck with 1 ns ramps below) where the trapezoidal rule read 0.0012 LSB, the error of its coarse steps before
    each next edge; the settle, modechange and dac benches keep the trapezoidal rule. Ideal
    ramps of 1 ns in place of 0.1 ns in the dac stimulus took 86 s against 95 s a run (fast, tt),
    but broke the register's simulation at the ff corners (item 36) and were taken back.
    With the model bench and the register's bench and flow added, CI-10 (`.ci/run` on a clean
    clone of commit 8485d7d) took 7,652 CPU-seconds and 1,115 s on 8 cores, against the plan's
    9,000.

## The real-number model

"Scratch" runs here are ngspice runs of the model bench's own decks, or of the settle bench's
deck with VLAD saved, at one corner, outside signoff's run folders; the model bench's figures
are from `signoff sim signoff/wendac.toml model`.

31. **The recovery from slewing was missing from a two-pole model** (finding R10). A first cut
    of the buffer, a tanh first stage clipping at the per-edge slew rate into an integrator and a
    second pole (fitted to 20 mV steps: 10.3 / 32.7 MHz at 0.8 V, no zero), settled the buffer
    alone's full-scale steps at ss_hot, fast mode, in 98.3 ns (rise) and 97.4 ns (fall) against
    the transistors' 93.6 and 84.0 ns (scratch); with its knee a fitted parameter, 96.0 and
    92.1 ns. Cause: an abstract lag has none of the circuit's states at the end of the slew. Fix:
    the op-amp as its circuit (N1 with C1, the nulling resistor, Cc, M5 with an exponential law,
    the load), so that N1 and Cc carry the slew's end into the recovery.
32. **The buffer's input charge kicks the ladder** (the rising step's overshoot). In the macro at
    ss_hot, fast mode, VLAD stands 3.3 mV above its final value 90 ns after the CLK edge, where
    the ladder alone is still 10 mV below (scratch): as VOUT arrives, M2 turns on again and
    returns about 15 fC of gate charge into the ladder's 30 kOhm. That bump, not the buffer, makes
    the rising step's 3.1 mV overshoot and its 141.9 ns. The model with the ladder alone in front
    of the buffer read 126.2 ns (-11%; scratch, with the buffer of item 31's first cut). Fix: the source current of the buffer-alone steps gives
    the pair's charge Qin(e) as a function of the differential input; the model takes dQin/dt
    from VLAD, whose two RC sections are fitted to the ladder alone (full-scale step and a current
    step into VLAD): 139.2 ns, VLAD within 0.5 mV of the transistors' over the bump (scratch).
33. **The buffer's own overshoot at 0.8 V, ss_cold** (the first tables, `make model-params`):
    every row met, but ss_cold, fast mode, read 105.3 ns against 119.1 ns (11.6%, against 2.3 to
    5.3% elsewhere). There the transistors' rising step overshoots by 1.38 mV, just out of the
    band, and the model's by 0.53 mV; its fall (105.3 ns, 93.0 ns in the transistors) was the
    slower step. In the buffer alone the overshoot is 0.72 mV against the model's 0.2 to 0.3 mV
    whatever the knee and M5's law (scratch fits), and the falling step's 0.88 mV undershoot was
    missing too. Cause: the mirror M3/M4 follows M1's current late, so after the slew M4 still
    pulls N1 as it did while slewing. Fix: a mirror state (I = dI/2 + dm, tm dm/dt = dI/2 - dm),
    tm fitted with the large steps (1.2 to 1.6 ns fast, 3.6 to 5.1 ns slow), and the fit's weight
    raised within 5 mV of the final value, where the settling time is decided: 117.2 ns (1.7%);
    over the ten runs the largest error is now 3.3% (ff_cold, fast), and the falls are within
    0.7 to 7.6% (tt's slow fall read 17% fast before).
34. **The nominal transfer's cost, and its fit.** A transient of the ladder alone over all 256
    codes in Gray order (one driver edge a code, holds by the bit that moved) took 21.8 s at tt
    (scratch), most of it the 255 driver edges. The first bench took 16 codes that fill and
    empty the ladder one bit at a time and a linear model of the ladder (eight bit weights, an
    offset and the 30 Ohm references' drop from a nodal solve of the ideal R-2R), with a residual
    of 0.001 to 0.0035 LSB on those codes, in 2.2 to 2.6 s; but nothing checked the other 239
    codes. With the INL bench's deck on Gear integration (item 30) the whole nominal transfer of
    the ladder and the buffer costs about 25 s at tt, and the model bench now runs that deck as
    it is and takes its INL table from it: against the fitted tables, table_drift_pct read 1.1
    to 5.3% of 1 LSB over the ten runs (ff_hot fast the largest; `make model-params`, which
    then wrote the tables anew), and a run takes 62 to 73 CPU-seconds in place of 36 to 40.5.
35. **The model bench's cost.** The first run took 48.2 CPU-seconds at tt, fast mode: the register
    deck at 0.05 ns steps 5.1 s, the model's sine for SFDR 14 s (512 updates, 133 us at 0.1 ns in
    Icarus, about 20 us a step). Fixes: the register deck at 0.5 ns steps (1.0 s); static tasks
    and a 1 mV lookup of dQin/de in the model, and 0.25 ns steps for the sine (smaller if the
    model's fastest time constant, Rz against C1 and Cc or the mirror's, falls under 0.16 ns):
    10.2 to 11.3 s. A run now takes 36 to 40.5 CPU-seconds (the settle deck 16 to 23 s of it).
    The register deck's first change ended its transient at its second CLK edge, and every run
    stopped with "no crossing" (exit 1), as a run that cannot read a figure must.

## A latch flipped by the time step

36. **The dac rows failed at one ff corner in two sign-off runs.** CI-8 (`.ci/run` on a clean
    clone of commit 8b7dccd, with the dac stimulus's ideal ramps at 1 ns, item 30) read 0.98 and
    2.01 LSB at ff_cold (fast and slow): the settled level of code 219 read code 218 and that of
    code 100 code 102. A scratch run of the same deck with B saved showed B0 (fast) and B1 (slow)
    taking the next code's bit at the CLK falling edge of that hold, as if D ran through the
    flop. Taken first for a race in the kit's dfrtp_1 (D, which drives one flop, reaching the
    pins before CLK, which drives nine), it was answered with a delay cell on each D bit and MODE;
    CI-9 (commit d44e60c) then failed at ff_hot instead, 252 LSB: there B7 fell to 0 at a falling
    edge with D held at 1, which no race explains. Cause: the trapezoidal rule. With 1 ns ramps
    at the ideal sources the time step after their breakpoints grows to 0.35 ns, and it stepped
    across the flops' internal clock edges in one or two points (125.30, 125.65, 125.98 ns); the
    regenerative slave latch settled on the wrong side. The same decks with trtol = 1 or with Gear
    integration kept B right (ff_hot, and ff_cold: B0 held, worst update errors 2.3e-4 and
    6.1e-3 LSB; scratch runs), and with reltol = 1e-5 alone the ff_hot flip stayed: the step, not
    the Newton tolerance. With 0.1 ns ramps the breakpoints keep the step near 10 ps across the
    edges, as in every sign-off run before (CI-4 to CI-7). Fix: the ramps back at 0.1 ns, the
    register as it was (the delay cells answered a race that the circuit does not have; they were
    taken out again). The dac rows now guard the bench as well as the macro: a stimulus that lets
    the solver skip a clock edge fails them at some corner.


## The measurements' tests

37. **Five broken inputs read as figures** (finding G4 of the design review of the whole design).
    `make unit` on the scripts of commit cfe4b18: 60 cases passed and 5 failed, the five listed
    in `tests/misses`; each still runs. Causes, and their fixes (each made in the script under
    test; the five cases then passed and left the list, `make unit`: 66 passed, 0 failed, with a
    pure sine added, which `sfdr_of` read as 304 dB and now refuses):
    - `benches/dac_post.py` takes the worst error with `max()` over tuples, and a NaN at a read
      point compares false, so it is passed over and a finite worst_err_lsb printed. Fix: exit
      when VOUT holds a value that is not finite.
    - `settle_rule` in `benches/model.py` ends the falling window at the record's last sample: a
      record that stops before the third CLK edge returns the rise alone, a fall of 0 ns and a
      step of 0 mV (the model_step row fails it, the rule does not); a NaN in the fall's last 5%
      makes its final value NaN, every comparison false, the fall 0 ns and the step 600 mV, all
      finite, so the bench's isfinite check passes. Fix: give the rule the end of the window
      (t1 + 3 tw) and fail on a record short of it or holding a value that is not finite.
    - `flow/report.py` counts `violation type:` lines: a non-empty `5_route_drc.rpt` without
      one reads as 0 router violations. Fix: fail on a non-empty report in which no violation
      can be read.
    - `scripts/figures.py` takes `nan` from `values.csv` as a number and writes it as least, mean
      and greatest. Fix: fail on a value that is not finite.

## The crossings of the ranges

A record, not part of CI, and no row judges these corners. "Runs" here are, on commit fb8b974
after `make layout`, `signoff sim build/cross/cross.toml BENCH --corner X1,X2,X3,X4 -j 2` for the
benches stab, ladder and modechange (stab at the loads and modes that its rows set: 10 pF and
50 pF, both modes), with `--at mode=1,0` for settle and supply and `--samples 8` for offset
(both modes, seeds 1 to 8). `build/cross/cross.toml` is a scratch file that includes
`signoff/wendac.toml` and adds the four corners below; about 520 CPU-seconds in all.

38. **Four crossings that the ranges allow and the locked corners leave out.** X1: ss, 1.9 V,
    -40 C, res and cap high; X2: ff, 1.7 V, 85 C, low; X3: ss, 1.7 V, 85 C, low; X4: ff, 1.9 V,
    -40 C, high. Every binding row (locked and the project's) is met at all four, and no block
    stops working; the stretch rows into 50 pF are missed as at the locked corners, and the plan's
    gain budget as well (below). The last column is the worst of the five locked corners in CI-10
    (offset: 50 samples there, 8 here).

    | bench: figure | mode | limit | X1 | X2 | X3 | X4 | corners, CI-10 |
    |---|---|---|---|---|---|---|---|
    | stab: pm_deg (10 pF) | fast | >= 55 | 70.46 | 64.71 | 64.65 | 70.29 | 64.56 (ff_hot) |
    | stab: pm_deg (10 pF) | slow | >= 55 | 69.29 | 63.81 | 63.48 | 69.17 | 63.82 (ff_hot) |
    | stab: pm_deg (50 pF, stretch) | fast | >= 50 | 47.52 | 40.87 | 40.60 | 47.55 | 40.65 (ff_hot) |
    | stab: pm_deg (50 pF, stretch) | slow | >= 50 | 45.76 | 39.55 | 39.14 | 45.72 | 39.53 (ff_hot) |
    | stab: vgz_headroom_mv | fast | >= 300 | 639.0 | 695.0 | 595.5 | 736.9 | 441.6 (ss_cold) |
    | stab: vgz_headroom_mv | slow | >= 300 | 730.1 | 813.8 | 714.5 | 827.7 | 532.3 (ss_cold) |
    | stab: pair_headroom_mv | fast | >= 50 | 477.7 | 223.3 | 333.4 | 364.9 | 253.4 (ff_hot) |
    | stab: pair_headroom_mv | slow | >= 50 | 532.1 | 295.1 | 405.7 | 418.7 | 324.6 (ff_hot) |
    | stab: gain_db (budget, pending) | fast | >= 56 | 61.95 | 55.23 | 58.63 | 61.33 | |
    | stab: gain_db (budget, pending) | slow | >= 56 | 57.63 | 53.32 | 55.54 | 57.22 | 54.16 (ff_hot) |
    | stab: gain_var_db (budget, pending) | fast | <= 6 | 3.78 | 9.15 | 6.12 | 4.25 | 8.16 (ff_hot) |
    | stab: gain_var_db (budget, pending) | slow | <= 6 | 1.30 | 3.90 | 2.16 | 1.57 | |
    | stab: ugf_mhz (10 pF) | fast | | 12.40 | 11.42 | 11.48 | 12.40 | |
    | stab: ugf_mhz (10 pF) | slow | | 4.51 | 4.35 | 4.35 | 4.59 | |
    | ladder: ron_h_ohm | | <= 90 | 14.14 | 24.65 | 41.01 | 9.94 | 41.03 (ss_hot) |
    | ladder: ron_l_ohm | | <= 90 | 21.24 | 30.53 | 35.22 | 13.61 | 35.22 (ss_hot) |
    | settle: settle_ns (rise / fall) | fast | <= 250 | 112.8 / 91.4 | 113.3 / 104.2 | 113.9 / 103.5 | 115.3 / 89.3 | 141.9 (ss_hot) |
    | settle: settle_ns (rise / fall) | slow | <= 1500 | 318.8 / 227.7 | 297.8 / 257.0 | 302.2 / 258.6 | 313.5 / 224.1 | 358 (ss_hot) |
    | settle: slew_vus (rise / fall) | fast | | 8.68 / 9.57 | 10.67 / 11.82 | 10.58 / 11.75 | 8.77 / 9.65 | |
    | settle: slew_vus (rise / fall) | slow | | 2.86 / 3.23 | 3.44 / 3.99 | 3.41 / 3.96 | 2.89 / 3.26 | |
    | settle: step_mv | fast | >= 590 | 597.1 | 596.8 | 596.9 | 597.1 | 596.9 (ff_hot) |
    | settle: step_mv | slow | >= 590 | 596.8 | 596.5 | 596.6 | 596.8 | 596.5 (ff_hot) |
    | offset: vos_mv, mean -/+ 3 sigma | fast | +/-12 | -4.42, 5.80 | -4.86, 5.54 | -4.66, 5.69 | -4.56, 5.60 | -4.87, 5.64 |
    | offset: vos_mv, mean -/+ 3 sigma | slow | +/-12 | -4.77, 6.28 | -5.22, 5.72 | -5.00, 5.92 | -4.90, 6.00 | -5.10, 5.80 |
    | supply: idd_ua (row at tt only) | fast | <= 800 | 425.0 | 430.1 | 426.8 | 427.9 | 427.8 (tt) |
    | supply: idd_ua (row at tt only) | slow | <= 250 | 149.7 | 152.1 | 150.5 | 150.7 | 150.7 (tt) |
    | supply: vout_v | fast / slow | | 0.5006 / 0.5006 | 0.5002 / 0.5001 | 0.5003 / 0.5003 | 0.5004 / 0.5004 | |
    | modechange: recover_ns (two changes) | | <= 1500 | 57.1, 126.5 | 58.3, 139.5 | 60.5, 138.7 | 57.8, 124.7 | 166.7 (ss_hot) |
    | modechange: glitch_mv (two changes) | | | 19.5, 29.0 | 25.5, 39.1 | 25.4, 39.4 | 19.5, 28.5 | 40 at most |

    MQ read back right in every run (v_mq: VDD in fast mode, under 0.2 uV in slow mode, in the
    stab, settle, offset, supply and modechange benches); the ladder bench's b7_hi_v and b7_lo_v
    were VDD and 0 V. The raw measures that the benches also print (clock edges, 20% and 80%
    crossings, held levels) are in the runs' logs only. Where the crossings go past the locked
    corners: the low supply with hot, fast devices (X2) gives the least pair headroom (223 mV
    against 253 mV at ff_hot) and the least loop gain, 53.32 dB in slow mode at 0.2 V against
    54.16 dB, with 9.15 dB of spread in fast mode against 8.16 dB: the plan's gain budget
    (signoff/pending, gain_budget) is missed there by more than at any locked corner, and the
    locked rows that it feeds (inl, dnl) were not run at the crossings. X3 gives the least phase
    margin in slow mode, 63.48 deg against 63.82 deg at ff_hot. X3 differs from ss_hot only in
    its resistor and capacitor corners, and settles in 113.9 against 141.9 ns (fast mode) and
    302.2 against 358 ns (slow mode): those corners alone move the settling by 28 and 56 ns.

## The review's notes, moved here

39. **The ladder's 30 kOhm at the buffer's input costs phase margin** (second review of the plan,
    case S1). The plan's stab bench held INP at AC ground. Measured on the first cut at tt with a
    scratch loop-gain bench of the op-amp, not kept (the same double injection, INP from an ideal
    source against INP behind a 30 kOhm res_high_po): the 30 kOhm costs about 4 deg in fast mode
    and 1 deg in slow mode, not the 9 deg that the review estimated. Fix: the stab bench drives
    INP through wendac_ladder with both references at the output level behind 30 Ohm, so its
    figure includes the ladder's own distributed capacitance (about 94 fF a unit to substrate)
    as well; pm_fast and pm_slow read at least 64.56 and 63.82 deg with it (CI-10).

## A table check that holds on any machine

40. **The model's table check failed on another machine** (review of the whole design, G6). A
    clean clone of commit 6a4aede on another machine of the same kind read table_drift_pct 15.5%
    at ss_cold, slow mode (limit 2%), with every transistor figure equal to the printed digit.
    Cause, found by refitting the ss_cold slow buffer run (scratch script on the run's buf.txt,
    inputs scaled as in tests/test_model_stable.py):
    - the small-signal sections were Nelder-Mead's stopping points, not minima: a 20 mV step
      fixes three combinations of wu, gm5, c1 and rz, the fourth (mostly c1 against gm5 and rz)
      leaves the response unchanged to 1e-8 of the largest singular value of the fit's Jacobian,
      and the stopping point moved along it (wu_b by 1.2e-3 for data scaled by 1e-5);
    - the large steps were fitted by a seeded random search of 12 generations, whose elite
      reordered under such a change: with the waveforms' gain scaled by 1 +/- 1e-5, vt_f moved
      from 0.301 to 0.224 or 0.372 V and k_f from 3.74 to 4.53; at 1e-4 the weighted misfit
      doubled (5.08 to 10.1 mV). The Jacobian's singular values at the minimum ran from 0.68 down
      to 2.2e-4 (mostly vt_f), then 4.7e-3 to 3.2e-2 for mixtures of the knees, M5's slopes and
      the mirror's lag.
    Fix: both fits are polished by Levenberg-Marquardt to one minimum (stopping only where no
    parameter moves by more than 1e-8 to 1e-10 in log), with faint holds on the flat
    directions: the section's log-parameters toward their start (3e-5 against singular values
    of 0.12 to 8.6e-4), and the knees, M5's slopes and the mirror's lag toward 3, 0.2 V and 1 ns
    times the mode's time scale (0.01); the weights near the final value are smooth in the data.
    With it, on the same run and the waveforms' time stretched about each stimulus edge and
    their gain scaled by 1 + 1e-5, vt_r moved by 0.4% and the sections by 1e-5; at 1e-4 by 4%
    (scratch). The weighted misfit of the large steps rose from 4.99 to 5.24 mV. A time scaled
    about t = 0 is no test of this: it moves each stimulus edge (3.2 us into the run) by 32 ps
    against its window, which the data then really show. The table is now judged by what the
    model does with it (rows model_table_fast, model_table_slow and model_table_vos), and the
    table check's stability is a test of its own, tests/test_model_stable.py. On the buffer runs
    of ss_cold slow and ff_cold fast (tests/cases/model/), with the committed tables of commit
    a5e202c's `make model-params`: waveforms' gain and time scaled by 1 +/- 1e-5 moved the check
    by 0.015 to 0.019 LSB and the offset by 0.0021 LSB, by 1 +/- 1e-4 0.144 to 0.189 LSB and
    0.021 LSB; the sections scaled by 1 +/- 1e-5 and 1 +/- 1e-4, 2.4e-4 and 2.3e-3 LSB (`make
    unit`). At 1e-4 the gain alone moves a full-scale step by 60 uV (0.026 LSB) and the 0.5 V
    hold by 50 uV (the offset's 0.021 LSB); the rest is the fit's own response, linear in the
    perturbation. The table rows' bound is 1 LSB, as the reference-step row's.
    The tables that `make model-params` wrote with these fits moved the model's settling error:
    fast mode 0.09 to 2.70% (CI-10: 1.67 to 3.33%), slow mode 1.05 to 2.46% and 11.28% at
    ff_hot (CI-10: 1.05 to 2.36%). At ff_hot, slow, the model's rising step undershoots to
    -1.2065 mV after its overshoot, 6.5 uV past the band's edge, so its settling time reads
    324.4 ns against the transistors' 291.5 ns (whose undershoot is -0.30 mV); the buffer alone
    shows the same (model -0.86 mV, transistors -0.15 mV, 13.1 mV weighted misfit against 5 to
    11 mV at the other corners). Model runs of the ff_hot slow table with one parameter moved
    (scratch, Icarus) read 284 to 290 ns wherever the undershoot stays inside the band and 324
    to 339 ns where it does not. A heavier weight on the last 1.5 mV did not bring the tails
    closer (scratch fits of four corners' buffer runs): the model's second-order tail is the
    limit, not the fit. The row model_slow (at most 15%) is met; where the undershoot sits, a
    change of a few uV moves the figure between about 2% and 11%.

## The model's references and its cost (review of the whole design, G1 and its minor item)

Runs here are Icarus runs of the model's benches in `model/`, one at a time:
`iverilog -g2012 -I model -Ptb_settle.MODE_FAST=1 -Ptb_settle.STEP_NS=0.1 -o sim.vvp
model/tb_settle.sv model/wendac.sv` and `vvp -n sim.vvp` (slow mode: MODE_FAST=0, STEP_NS=0.25;
tb_sfdr: N=512, M=13, STEP_NS=0.25; tb_refstep as tb_settle; tb_hold: MODE_FAST=1,
STEP_NS=0.1), with the tt tables unless `-DWENDAC_PARAMS_FAST=` and `-DWENDAC_PARAMS_SLOW=` name
others; CPU time is user + sys of vvp by /usr/bin/time, three runs each. "Stepped" is the model
of commit cfe4b18, before these items. Settling times and SFDR are read from the VOUT files by
`settle_rule` and `sfdr_of` of benches/model.py; the reference steps by the last sample more than
1 LSB from the due level (a scratch script).

41. **The model ignored its references while a code was held** (G1). With 0x80 clocked in while
    VREFH = VREFL = 0 V and the references then stepped to 0.8 and 0.2 V, the stepped model's VOUT
    stayed at 0.356 mV (0.500 V due), and with VREFH then at 0.74 V it stayed there (0.470 V due;
    model/tb_refstep.sv, fast mode). Cause: the ladder's level was computed only when a code
    arrived or the bias weight moved; and the buffer's small-signal section was interpolated over
    (VOUT - VREFL) / (VREFH - VREFL), a division by zero with both references at 0 V. Fix:
    code + inl is set when the code or the weight changes, and v_code = VREFL + (VREFH - VREFL)
    (code + inl) / 256 is formed at every step; the small-signal section is interpolated over VOUT
    in volts between the levels of its fits (0.2 and 0.8 V), what its parameters depend on, with
    no span to divide by (at the rated references the two are the same to the last bits of a
    double). tb_refstep at tt (the model with item 42's rest): fast mode, within 1 LSB of the new
    level 98.0 ns after the references arrive and 47.1 ns after VREFH drops (limit 250 ns);
    0.500369441 V against 0.500369441 V due at the end of the first window, 0.470368095 V against
    0.470368096 V at the end of the second; slow mode 240.9 and 82.4 ns (limit 1500 ns),
    0.500337778 against 0.500337776 V and 0.470336431 against 0.470336431 V. Tables ff_cold_fast
    and ss_cold_slow: 80.5 and 32.8 ns fast, 219.6 and 90.4 ns slow; ss_cold_fast and
    ff_cold_slow: 88.2 and 56.3 ns, 213.9 and 60.4 ns; every window ends within 7e-7 LSB
    of its due level.
42. **The model's cost over held codes.** The stepped model took a step of STEP_NS whatever its
    state: one code held for 100 us (model/tb_hold.sv) cost 19.3 to 21.0 CPU-seconds. Cause: the
    fixed step, with no test of whether the state still moves. Fix: the model rests, taking no
    steps, once no code is due, the bias weight has arrived and the state's speed (its step's mean
    slopes, the mirror's current referred to the input by gm1) times 10 us is under 1 uV. In the
    stepped model VOUT's distance to its final value falls a decade every 14 to 38 ns (fast) and
    28 to 93 ns (slow; tb_settle at tt), so 10 us is some 250 times the tail's time constant and
    what is left to move at rest is a few nV. The model rests 258 and 278 ns (fast) and 580 and
    744 ns (slow) after tb_settle's steps, and 169 to 212 ns into 523 of the sine's 529 updates.
    It wakes on a CLK rising edge, RST_N falling, a change of the register's code or MQ, or of
    VREFH or VREFL, and steps on from the same state on the same grid, from the first
    grid step at or after the event that it has not taken: the step at which the stepped model
    first sees the event (the register's new code and MQ are nonblocking writes, so a step at
    the edge's own time sees the old ones in both). A first cut went on from the grid step after
    the event: the reference bench, whose references move at 1200 ns, on the grid, then saw them
    one step late and differed from the same model with its rest turned off by up to 976 uV
    during the slew; now by 1.9 nV at most, and a scratch bench of 200 random events (code
    loads, MODE toggles, reset pulses, reference moves, on and off the grid) by 3.9 nV. A first
    rest test (six magnitudes through a function, and the level through a function at every
    step) made each step 22% dearer; as kept, with one square compared first, 4 to 5% (a 10 us
    hold with the rest turned off, least of three or four runs).
    Against the stepped model, tb_settle in both modes and tb_sfdr, with the tt tables, with
    ff_cold_fast and ss_cold_slow, and with ss_cold_fast and ff_cold_slow: VOUT within 2.3 nV at
    every sample; the same settling times, steps and SFDR to every printed digit (tt: 118.15 ns
    fast, 306.875 ns slow, 63.1655 dB), and `make model-check` at tt reads settle_err_pct 1.7308
    and 2.0598% and sfdr_db 63.166, as CI-10. CPU, stepped against resting (tt): tb_settle fast
    0.77 to 0.85 s against 0.35 to 0.66 s, slow 1.58 to 1.64 s against 0.28 to 0.30 s; the held
    code 19.3 to 21.0 s against 0.19 to 0.27 s; the sine, which rests only in the last 40 to 80 ns
    of its updates, 10.3 to 12.3 s against 9.2 to 9.5 s.

## The main rows' state, the derate and a newcomer's first command

"Scratch" runs here are `signoff sim` runs of this project's benches at tt on a clone of commit
1460a98 with one change made in the clone, as said.

43. **A dead macro passed the main rows** (review of the whole design, G3). With the planted
    patch that holds MQ low (tests/faults/mq_stuck_low.patch, `make ctrl`), the modechange bench
    read recover_ns = 0 and v_mq_fast = 0 V: the mode never changed, and modechange_recover was
    met. With RST_N held low through the dac bench (its vrst source at 0 V), the macro sat at
    0x00 and the dac bench read worst_err_lsb = 8.3e-7 LSB against VOUT's own settled levels,
    under the locked rows' 0.5 LSB. Cause: neither row reads the state that its run reached.
    Fix: rows on the runs that happen anyway, at their benches' corners: dac_step (the settled
    levels of 0xFF and 0x00 at least 590 mV apart), dac_mode (MQ within 0.1 V of the mode's
    level, VDD or 0 V, one row for both modes, so that `make dac MODE=...` judges it in the mode
    it ran), modechange_mode_fast and modechange_mode_slow. The same scratch runs: MQ held low,
    modechange_mode_fast reads about 0 V (at least 1.6 V) and dac_mode 1.8 V in fast mode (at
    most 0.1 V; that run's worst update error was 2.96 LSB as well); RST_N held low, dac_step
    reads 1.1e-7 mV (at least 590 mV). The first cut of these rows had dac_mode_fast and
    dac_mode_slow, each at its own mode; `make dac` on a fresh clone (commit 61fe7f3) then ended
    with exit 2, since `signoff sim --at mode=1` judges every row at that mode and dac_mode_slow
    read 1.8 V. The settle bench's locked rows settle_fast and settle_slow do the same to
    `make settle MODE=slow` (settle_fast read at the slow mode's 313 ns), which no project row
    can change.
44. **No derate in the flow** (G5). `flow/constraint.sdc` now has `set_timing_derate -early
    0.95` and `-late 1.05`; the flow's results carry it into every stage's SDC. `make flow`:
    setup slack 1.37 to 1.30 ns, hold slack 0.21 to 0.18 ns (the worse over the slow and fast
    Liberty corners), 0 DRC, router DRC and antenna violations as before.
45. **A newcomer's first command stopped** (G7): on a fresh clone `make dac` found no
    build/layout/wendac_opamp.gds. Fix: dac, settle, stab, inl, model-check, model-params and
    datasheet depend on `make layout`, and `make test` runs `make unit` first. On a fresh clone
    of commit 1460a98 with an empty HOME, `make dac` and then `make dac CORNER=ss TEMP=-40
    MODE=fast` drew the core and ended with exit 0, every row of the dac bench met (worst update
    error 6.3e-4 LSB at tt).

## The ladder and the compensation drawn

"Scratch" runs here are `signoff sim` runs of this project's benches, or ngspice runs of the decks
that they wrote (one thread, timed by /usr/bin/time), at the corner given, on the blocks as they
then were; "full run" is `make test` on the working tree of commit 0bc2e2b (the first drawn
ladder), 9,908 CPU-seconds.

46. **The ladder's unit was no width of the kit.** res_high_po is drawn only at 0.35, 0.69, 1.41,
    2.85 and 5.73 um, and the 3.1 um unit passed both DRC decks without a word (design review,
    H6). Fix: the kit's 2.85 um device (sky130_fd_pr__res_high_po_2p85, the name and l that
    Magic extracts), 262.13 um for 30.0 kOhm at tt (29.99995 kOhm, a plain deck). Its body
    mismatch is 2.06%/sqrt(2.85 x 262.13) = 0.075% against the plan's 0.07%, which the DNL
    budget pays: 3 x 114 x 0.075% = 0.257 LSB at 3 sigma against 0.239. A unit now has 80 fF to
    the substrate at tt (94 fF before; 95 and 65 fF at capacitors high and low). A first length,
    259.85 um, came from a sweep of l with alterparam and reset, which printed 30.0 kOhm where a
    plain deck of that length reads 29.74 kOhm; the length is from plain decks, one a length.
47. **Magic counts the MIM's top contact twice.** The compensation's two 27.24 um units read
    3.130 pF extracted at tt against 3.001 pF from the kit's model (the row comp_cc: 2.91 to
    3.09 pF). Cause: Magic's extraction takes metal 4 over capm as metal-4-to-metal-3 overlap,
    about 84 aF/um^2, 63 fF a unit, although capm, on the same net as metal 4, shields metal 3
    from it. Fix: the top plate's contact over a centred 30% of each plate's width, as the kit
    generator's ccov draws it (the plate carries at most the tail's 36 uA): 3.052 pF extracted,
    of which about 47 fF is still that count; the rows carry it, on the slow side. The first
    cut's via stack to metal 4 stood 0.6 um from the bottom plate (capm.2b in the kit's deck,
    capm.11 in Magic's); it stands 1.3 um off.
48. **The slices' first DRC runs.** Contact cuts 0.165 um apart (licon.2) where a 3.125 um
    finger put the array's centre off the 5 nm grid and each cut was rounded on its own: the
    slices snap the whole array's origin once. The switch pfets stood over 15 um from an n-tap
    (LU.3, Magic): an n-tap strip over every switch pfet row.
49. **The reference paths.** The slices' first cut had 2.06 Ohm (VREFH) and 3.63 Ohm (VREFL) of
    metal and cuts from the strap to the switches of bits 3 to 0, over the 2 Ohm that the ladder
    allows a whole path: a narrow switch has few mcons on its end strip (9.3 Ohm a cut). Fix:
    the switch fingers in islands with two more contact columns on every reference end strip,
    taller reference buses: at most 0.82 Ohm in a slice; 1.30 Ohm from the port at the most
    (VREFH, bit 0), as `layout/wendac_ladder.py` prints.
50. **VREFH's plate over the switch nodes.** The first top cell widened VREFH's metal 4 over the
    channel of the s tracks: 16 to 79 fF from VREFH into each switch node, 189 fF in all. Fix:
    each reference's metal 4 stays over the slice column (the paths above hold).
51. **Bit 4's VREFL switch as narrow fingers moved the INL.** Drawn as ten fingers of 0.425 um
    (its 4.25 um as one finger has one reference strip), its on-resistance rose over the
    schematic's, and bit 4's weight error went from -162 to -458 ppm: the nominal INL with 0 Ohm
    references (row inl_ref) read 0.0319 LSB at ff_cold against 0.0192 on the schematic.
    Fix: one finger of 4.25 um (the kit's 3 to 5 um bin, not one of the two slow ones), as the
    schematic: 0.0230 LSB (scratch, ff_cold). Bits 3 to 0 keep five fingers of 0.425 um, since
    2.125 um lies in the slow 1 to 3 um bin.
52. **The drawn ladder doubled the INL bench's time.** A nominal INL run at tt took 54.6 CPU-s
    against 24.1 s with the schematic ladder (45.0 against 28.9 s at ff_cold), with Newton
    iterations a time point up from 3.9 to 5.8. Scratch runs of the same deck without groups of
    the ladder's wiring capacitors: without any, 25.4 s; without those among the drivers' own
    logic nets, 28.0 s; without those on VREFH and VREFL, 33.4 s; with every coupling moved to
    ground, 32.6 s. Cause: the break-before-make drivers ran their nets in bundles of parallel
    metal-2 tracks at 0.6 um pitch, about 520 fF of coupling between their own nets over the
    nine slices (al to alb 7 fF a slice). The full run, with that coupling split to VSS in the
    simulated netlist as a stopgap, read 9,908 CPU-s against the plan's 9,000. Fix, in the
    layout: the driver redrawn as one row of stages, gates and nets in li between stages, outputs
    in metal 1, only B and BD on metal 2: 35 fF of coupling among its nets in all, 348 fF of
    wiring on them (1,623 before), and the INL run's iterations back to the schematic's (28,555
    against 29,554 at tt); the simulated netlist keeps all of Magic's capacitance again.
53. **The extracted netlist's fingers, and how to merge them.** Magic writes every finger as a
    device: 93 in the core, 356 in the ladder, 19 in the compensation, where the schematics have
    9, 217 and 2 instances. `scripts/merge_fingers.py` merges parallel fingers (the same model,
    W, L, gate, bulk and source/drain pair) into one instance, which the configurations simulate
    through the `extracted` key, with all of Magic's capacitance. A first cut gave fingers of 7 um
    and more one device of their summed width: fast settling at tt read 125.95 ns against
    121.95 ns with Magic's fingers (ss_hot 147.79 against 144.79 ns), slew 9.18 against
    9.51 V/us, because a 30 um device is not three times a 10 um one and the tail no longer
    matched its 10 um bias unit. Kept: m copies of one finger with mult = m, the kit's own
    multiplier of a fet's mismatch area (its threshold shift is a draw over sqrt(l w mult)), so
    that the one shared draw has the spread of m independent fingers' mean. Against Magic's
    fingers: the same fast settling (121.95 ns, tt), the same nominal INL and DNL (0.027076 and
    0.035899 LSB, tt), and the offset over 50 seeds at tt 1.80 mV of sigma against 1.69 mV (the
    spread of a 50-seed sigma is about 10%). A nominal INL run took 24.8 CPU-s at tt and 27.6 s
    at ff_cold, slow (scratch, eight runs at a time), against 35.1 and 37.5 s with Magic's fingers.
54. **The INL bench counts in Gray code.** Counting up switches two drivers a code on average and
    all eight at the major carry; a Gray sequence switches one. The same deck and netlist gave
    the same INL and DNL to 4e-6 LSB (tt, both modes; ff_cold, fast), 13 to 14% faster at tt.
    The reading of each code's level is reordered in the deck; the largest step, 128 LSB at hold
    128, leaves at most 14 uV of drift over a hold's last quarter (slow, tt).
55. **What the drawn ladder and compensation moved.** CI-15 (`.ci/run` on a clean clone of commit
    cbfbbef) against scratch runs of the same decks with the ladder and the compensation as
    schematics (the op-amp core extracted in both, the ladder's unit already 2.85 um):
    - fast settling 100.1 to 144.8 ns against 97.4 to 142.9 ns (+0.8 to +3.1 ns; ss_hot 144.8
      against 142.9 ns, and 141.9 ns in CI-14); slow settling +2.8 to +4.7 ns (361.4 against
      358.0 ns at ss_hot). Cause: Cc extracted 1.7% high (item 47) and the ladder's wiring,
      1,660 fF in all, most of it VDD and VSS; the slew falls by as much (9.51 against
      9.66 V/us rising, tt, fast).
    - phase margins +0.31 to +0.55 deg in both modes (64.85 against 64.31 deg at ff_hot, fast).
    - the nominal transfer with 0 Ohm references: INL -0.0006 to +0.0228 LSB, DNL +0.0044 to
      +0.0111 LSB; the worst, ss_cold, 0.0897 against 0.0669 LSB in INL and 0.0459 against
      0.0348 in DNL. Cause: the switches' fingers. A finger's on-resistance per width differs
      from a single device's (narrow-width effects, and other model bins: 6.25 um in the 5 to
      7 um bin at bit 7, 3.125 um in the 3 to 5 um bin below), and the binary law that item 14
      set on the schematic's single devices breaks at the low bits: bit 3's weight error
      -2801 against -1855 ppm at ss_cold. Attempts, each a scratch run of the INL deck's nominal
      transfer on the merged netlist edited as said: (1) bit 4's VREFL switch as one 4.25 um
      finger in place of ten of 0.425 um: ff_cold 0.0319 to 0.0230 LSB, kept (item 51); (2) the
      VREFL switches of bits 3 to 0 and the termination as four fingers of 0.53 um, or as one of
      2.125 um (the slow bin): ss_cold 0.0905 / 0.0448 and 0.0932 / 0.0404 LSB, no gain; (3)
      every VREFL switch in 0.425 um unit fingers (80, 40, 20, 10 and 5): ss_cold 0.0715 /
      0.0450, ss_hot 0.0493 / 0.0503, but ff_cold 0.0346 / 0.0279; with single VREFH devices at
      bits 3 to 0 as well, ss_cold 0.0659 / 0.0393 and ss_hot 0.0477 / 0.0498. No fingering
      tried holds every corner within 0.01 LSB; the target stays on the pending list
      (ladder_margin_inl_dnl). The rows over 16 seeds: INL at most 0.249 LSB and DNL 0.163 LSB
      (CI-15; 0.252 and 0.174 in CI-14, other draws of other devices).
    - The INL bench's reading of each level is as exact as before: at ss_hot, slow, the Gray and
      the counting orders give the same INL and DNL to 1.3e-5 LSB, though the Gray order's
      largest steps leave up to 55 uV of drift over a hold's last quarter (hold_drift_uv, CI-15).
    - Cost: CI-15 took 7,499 CPU-seconds (1,417 s on 8 cores) against CI-14's 8,232, with the
      three drawn blocks simulated merged and the Gray INL order.

56. **The model as shipped, and its rising tail** (review of the landed sign-off, K1). The rows
    model_fast and model_slow read this run's fit; a chip's simulation loads the committed table.
    Fix: the model bench runs the model with the committed tables of both modes on the settle
    bench's steps and prints that error as settle_err_pct (the locked rows read it), the fit's
    own as fit_err_pct, and the table check stays as the drift guard; the project's row
    model_margin holds settle_err_pct within 5%. The tail: on the buffer alone (its own full-scale
    rising step from an ideal source, ff_hot slow, the tables' run) the model's twin overshoots
    9.89 mV and then undershoots to -0.779 mV (settling 284.7 ns) where the transistors overshoot
    9.24 mV and undershoot -0.138 mV (294.0 ns); fast mode -0.251 against -0.000 mV, tt slow
    -0.194 against -0.024 mV. The model's recovery after the slew rings where the circuit's is
    nearly monotonic; the ladder is not the cause (the buffer alone shows it). Attempts, each a
    scratch run at ff_hot slow:
    - (1) the circuit, to find what damps it: the buffer as wired, and with PB, VGZ or both held
      by ideal sources at their operating points. As built: overshoot 9.23 mV, undershoot
      -0.137 mV, settling 293.6 ns; PB held: 7.87, -0.127 mV, 280.6 ns; VGZ held: 10.82,
      -0.281 mV, 285.6 ns; both held: 9.02, -0.408 mV, 269.1 ns. The bias lines move during the
      slew (PB +2.8 mV near its end, from the tail's swing; VGZ -12.7 mV at first and +5.1 mV as
      N1 returns, through Mz's gate) and recover in about 100 ns, and that damps the circuit's
      tail: the model's bias is static between MODE changes. Half of the gap in the undershoot is
      there; the rest is in the buffer's own recovery (the mirror node D1 4 mV under its level
      240 ns after the edge, back in 80 ns).
    - (2) the model's twin with Rz following Mz's overdrive, VGZ from the circuit's record and N1
      from the twin's own state (overdrive 0.1 to 0.5 V): undershoot -0.776 to -0.821 mV, no gain.
    - (3) the twin with M6 and the tail following the circuit's PB record (gm6 0.3 to 1.4 mS, the
      tail 0 to 12 /V of its current): undershoot -0.737 to -0.664 mV, settling 287.5 to
      298.7 ns, but the overshoot grows to 10.0 to 12.1 mV. Not taken: it needs the bias lines'
      kick as a state of the model, fitted from the buffer run's PB and VGZ, which no row asks
      for while the margin holds.
    The margin holds on the two-branch ladder (item 57) and the regenerated tables: in CI-16
    settle_err_pct reads 0.009 to 3.66% in fast mode and 0.71 to 1.50% in slow mode (ff_hot slow
    1.26%), the same as fit_err_pct, and table_lsb at most 0.037 LSB.

57. **The major carry** (K2). Held-out runs had the model settle 0x7F to 0x80 three times too
    fast. Cause: the ladder's carry glitch is not the drivers' gap but the R-2R's own skew. On
    the ladder alone (ss_hot) VLAD goes +58.5 mV on the carry up and -79 mV down, within 16 ns:
    bit 7's leg reaches VLAD through 2R alone, the other legs through the chain's nodes; with the
    legs that change all floating, the gap alone moves VLAD by -3 to -5 mV. Fix: the model's
    ladder as two branches into VLAD, bit 7's leg (RA + RB) straight from its reference and the
    rest (bits 6 to 0) lumped as a source behind RBE into node A (C2L) and RA; from the break
    (p_treg after the edge) the changing legs float until their make, p_tmh later to VREFH and
    p_tml later to VREFL, and the rest branch's source and RBE are the chain's Thevenin with
    those legs open. Fitted to the ladder-alone run, which gains the carry each way with bit 7
    driven apart from bits 6 to 0 (benches/model_fit.py, fit_ladder; the current step into VLAD
    fixes RA + RB at twice the output resistance). Carry peaks of the ladder alone, the fit
    against the transistors: +58.8 / -80.9 against +58.9 / -79.3 mV at ss_hot, within 4% at
    every corner. The glitch bench (benches/model_glitch.py) runs the macro on the glitch deck
    (benches/glitch.sp: the other MODE, this MODE with the code held at 0x7F, then the carry up
    and down) and the model with the committed tables on the same clocking
    (model/tb_glitch.sv): the rows model_carry (settling, 15%), model_carry_glitch (peak, 25%)
    and model_mode_glitch (item 58). It is a bench of its own so that the planted fault of the
    bias, which reruns the model bench at every corner, does not rerun it (item 61). Attempts at the settling:
    - (1) the lumped ladder before this fix (one source behind two RC sections and a delay):
      70.6 / 70.3 ns against 101.2 / 102.0 ns at ss_hot fast (31% short; the held-out runs of
      the review: 35 against 107 to 108 ns).
    - (2) the two branches with the break and the makes: eight of ten corners and modes within
      3.7% (ss_hot fast 100.5 / 102.8 against 101.2 / 102.0 ns), but the carry down at ff_cold
      slow (123.5 against 90.3 ns) and ff_hot fast (79.2 against 60.0 ns): the model's recovery
      from the -28 and -46 mV glitch overshoots the band by +1.29 and +1.37 mV where the
      transistors reach +0.53 and +0.74 mV (the tables' run).
    - (3) the buffer alone on the ladder's own carry-down record from an ideal source (ff_hot
      fast, scratch runs): the recovery overshoots +0.20 mV in the twin and +0.06 mV in the
      circuit, both far inside the band; the twin's knee (k from 1.5 to 6) moves it by 0.01 mV.
      The excess in the macro comes with the input pair's charge kicking the ladder during the
      glitch (the ladder's output resistance is 26.6 kOhm at ff_hot) and with the tail's damping
      of item 56, neither of which the model follows after a glitch of this size.
    The row stays on the pending list with its figures (wendac:spec:model_carry; CI-16: 35.6% at
    ff_cold slow, 123.5 against 91.1 ns, and 29.9% at ff_hot fast, 79.2 against 61.0 ns, the
    other eight within 3.7%; the peaks within 2.9 to 10.6%). With the carry's glitches in the
    model, its SFDR on the 101.6 kHz sine fell from 63.16 to 63.19 dB (CI-15) to 50.48 to
    56.10 dB (CI-16; the stretch row holds 48 dB): at ss_hot the fixed step gives 50.55 dB and
    the stepped model 50.48 dB, so the fall is the glitches' and not the step's.

58. **The MODE change's glitch** (K2). With the code held, the model's VOUT moved by 0.09 mV where
    the transistors glitch by 18 to 40 mV. Cause: the model blended its parameters with the bias
    line's time constant but left N1's operating point, which moves with the bias (M5 carries
    another current in each mode), so the loop saw no disturbance. Fix: N1 and Cc's voltage take
    -p_dn1 dw/dt while the bias weight w moves, p_dn1 of the mode being entered; fitted from the
    buffer-alone run's MQ toggle back into the run's mode, so that the model's glitch area
    (tb_glitch with both references at 0.8 V, the other mode from its committed table) equals
    the transistors'. The area is linear in p_dn1, so two model runs give it (0 and 0.05 V):
    ss_hot fast 1.489 V.ns (transistors), 0.323 and 1.693 V.ns, p_dn1 42.56 mV (the tables'
    run). The row model_mode_glitch holds the peak within 25%, each mode's run taking the change
    into its own mode.

59. **The model's step** (the model's cost). The model stepped at 0.1 ns (0.25 ns slow) for as
    long as it moved: 0.31 to 0.40 CPU-s on the settle steps (CI-15), 45 to 80 times less than
    the transistors. Fix: the state (with the bias weight) steps by Verwer's ROS2, a linearly
    implicit method on the model's own jacobian (order 2 with any jacobian, L-stable), its step
    from its error; the break and the makes are events that a step lands on; the fixed step
    stays as the reference (TOL = 0). Attempts, each tb_settle on the ten committed tables of
    the time (CPU with the compile):
    - (1) ROS2 on a general LU of the 6 x 6 matrix, the error from the embedded first-order
      solution, TOL 20 uV: 1,373 to 1,849 steps, tt fast 0.73 s against 0.74 s at the fixed
      step; the embedded estimate is of order h^2 while the step's error is of order h^3, so
      steps stayed at 0.05 to 0.2 ns through the slew; at ff_hot and ff_cold fast it stalled.
    - (2) the matrix factored along the jacobian's sparsity in straight-line code (a and the
      mirror eliminated, then VLAD, then N1, Cc and OUT by cofactors; 62 us a step in Icarus
      against about 300), the error from the trapezoidal residual (order h^3): 422 to 597
      steps, 0.067 to 0.114 s, settling within 0.47% of the fixed step.
    - (3) the mirror's error scaled by the charge it puts on Cc over its lag and the bias weight's
      by N1's shift, VOUT moved inside long steps by the step's cubic, TOL 10 uV: 486 to 584
      steps, 0.074 to 0.111 s, settling within 0.31%; at TOL 20, 50, 100 and 200 uV the worst
      settling differences are 0.47, 0.78, 1.3 and 2.5%, while the steps fall only as the cube
      root of TOL.
    The compile (0.022 to 0.026 s) and the simulator's start with the tables (0.013 s) are
    already about a tenth of CI-15's figure, so ten times less is out of reach in Icarus with
    any step. CI-16: 540 to 637 steps against 5,561 to 12,043, 0.086 to 0.122 CPU-s, 198 to 401
    times less than the transistors (CI-15: 48 to 97), settling within 0.32% of the fixed step;
    the target stays on the pending list (model_speed). The row model_stepping holds every settling figure within 1%
    of the fixed step on the same tables. At rest the model still takes no steps (tb_hold writes
    the same 249 samples and costs the same at 10 and at 100 us).

60. **The fits on SciPy.** The model bench's two optimisers (Nelder-Mead and Levenberg-Marquardt,
    written in the bench) are replaced by SciPy's least_squares (trust region, exact subproblem,
    the same central-difference jacobian and the same holds), in benches/model_fit.py with the
    model's Python twin; benches/model.py keeps the runs and the printed figures. The stability
    test keeps its bounds: at most 0.0534 LSB for inputs scaled by 1e-5 and 0.188 LSB for 1e-4
    (ff_cold fast and ss_cold slow; `make unit` on the regenerated tables).

61. **The CPU budget** (review of the landed sign-off, K5). A first run of `.ci/run` on a clean
    clone of the model's rework (commit 73c3a64) printed 9,420 CPU-seconds against the 9,000 of
    the plan (spec 1,210 s and faults 438 s on 8 cores). Run folders' spans put 4,590 s in the INL bench's 165 runs, 2,190 s in the
    dac bench's ten, 1,092 s in the model bench (ten runs of 95 to 118 s: the macro's settle
    deck 22 to 44 s, the glitch deck 19 to 38 s, the INL deck 22 to 27 s, the fits 7 to 16 s)
    and 781 s in the planted fault of the bias, which reruns the model bench in fast mode at the
    five corners. The same settle deck took 22.3 to 44.5 CPU-s there against 18.2 to 30.9 s in
    CI-15: this machine's CPU-second is dearer. What was cut, each checked against the same run:
    - the glitch deck moved to a bench of its own, with the change of MODE taken into the run's
      mode only (the other mode's run takes the other way) and windows of 400 to 600 ns in place
      of 600 to 800 ns, slow mode at 4 ns steps as the settle deck: 14.7 and 7.3 CPU-s at
      ff_hot against 33.8 and 24.7 s, and the fault no longer runs it; the transistors' carry
      figures within 1.1 ns and 0.05 mV of the longer deck's, the change into fast mode the same
      (59.5 ns, +38.64 mV; ff_hot, a scratch run of the new bench against that first run).
    - KLU as ngspice's direct solver in the transient decks that cost most (INL, dac, settle,
      mode change, glitch, and the model bench's block runs): a scratch run of each deck's netlist
      from that first run with and without it printed the same figures to the last digit (INL 0.202937 and
      DNL 0.104694 LSB at ff_hot fast nominal; settle 361.419 ns; the mode change's glitches and
      recoveries) and VOUT within 0.65 uV on the dac deck (2.8e-4 LSB), at 18%, 9%, 23% and 17%
      less CPU (INL, dac, settle, mode change).
    A second run with the cuts (commit 6f4007e) printed 7,326 CPU-seconds (1,308 s on 8 cores);
    CI-16, on the same design with the benches' VOUT writer shared, 7,705 (1,473 s), the same
    figures but for CPU times: the model bench 68.8 to 82.2 s a run, the glitch bench 8.8 to
    12.7 s (slow) and 22.8 to 24.1 s (fast).
    A run of `.ci/run` on the final head (commit d34887d, documents only after 280cf61) printed
    9,500 CPU-seconds (1,690 s): the INL bench's runs took 5,105 s against 3,772 s in CI-16 for
    the same decks, the settle bench's 370 s against 247 s. The budget holds on CI-16 but not
    with a third of margin; it stays on the pending list (cpu_budget) until the INL deck's cost is
    cut (K5).

62. **The INL bench's cost, once more** (review of the landed sign-off, K5). A run at tt, fast,
    sample 1 (`signoff sim signoff/wendac.toml inl --corner tt --at mode=1 --samples 2`, its
    run.sp rerun with `rusage all`) took 7,430 time points, 494 rejected, and 29,358 Newton
    iterations, 72% of the time in matrix loads. About 13 points a code fell in the first 5 ns
    after each change: each 1 ns PULSE edge is two breakpoints, after which ngspice cuts the step
    to a tenth of the last and at most doubles it a step; then 8 to 10 points at the 100 ns limit
    through the hold, where nearly every device is still. Cause: breakpoints where nothing is
    read, and devices evaluated again while at rest. Fix, in the deck: the bits come from B
    sources with the same 1 ns ramps (no breakpoints), and a repeating zero-volt PWL puts one time
    point on each reading, 10 ns before each change; a change is crossed in two or three steps
    of 10 to 20 ns (the same figures to 3e-6 LSB, 46% fewer points). Device bypass takes two
    fifths off the matrix loads (the same figures to 5e-5 LSB; item 26's finding was on the
    trapezoidal deck). Gear's trtol from 50 to 20: hold_drift_uv reads Gear's own tail at 100 ns
    steps after the largest changes, not VOUT's settling (ss_hot slow sample 1: 44 uV, and
    2e-4 uV with 20 ns steps, the same figures to 1e-5 LSB); over 16 samples at ss_hot slow it
    reached 55.4 uV with the old deck and 39.2 uV now, for 7 to 13% more iterations. Against the
    old deck, seven runs (tt fast and slow, ff_cold fast samples 1 and 2, ss_cold slow, ss_hot
    fast, tt with 0 Ohm references) took 46% less CPU (medians of paired reruns, 37 to 55% a
    run), the figures within 1.9e-4 LSB over those runs, four more corners and modes and 16
    samples at ss_hot slow. Tried and dropped (64-code runs at tt unless named): a 1 us step
    limit with 20 ns ramps (drift 288 uV, gain error 0.006 LSB off); 200 ns with 20 ns ramps
    (103 uV at ss_cold slow); centred PULSE ramps of 10 to 50 ns (28 to 32% fewer iterations, the
    ramp's end still a breakpoint); maxord 3 or 6 (no fewer points); B sources without the
    reading's breakpoint (a 100 ns step crossed each change, readings mV off); the reading 2 or
    5 ns before the change (8 to 10% more iterations); a breakpoint at the change itself (50%
    more); step limits of 150 and 200 ns (drift 59 and 55 uV); trtol 30 (43 uV); backward Euler
    (0.4 uV but 2,029 rejected steps at ss_hot slow, dearer than the old deck). With the
    power-down's bench conditions the samples draw other mismatch (the bench's IBIAS mirror and
    the bias's switches are devices too): tt fast samples 1 and 2 read INL 0.200 and 0.208 LSB
    where the old deck's sample 1 read 0.190; the 0 Ohm run, nominal, is the same (0.02706 LSB).

63. **Power-down and the wake-up** (review of the plan for power-down and 50 pF, M1 to M3). EQ
    low opens the IBIAS path (an nfet in series with the pin), grounds the mirror's gate line and
    pulls the diode line and PB to VDD; the replica's VGZ goes low. The op-amp core keeps its
    ports and layout; with M6 and M5 off VOUT is high impedance (no clamp on N1, M2). The wake-up
    is the part that needed work (scratch runs of the settle bench, which wakes to 0x00 at its
    first edge and to 0xFF at its fifth, extracted core, ladder and compensation):
    - (1) released together, the replica's current and PB would have M6 charge VOUT while N1 is
      still at VSS (M3's 345 to 454 mV); so the diode line PBI, which feeds IREP, is split from
      the op-amp's PB by a pass switch, PB is held at VDD, and N1 is held on the replica's M5
      node (wendac_rzbias) until a delay ends: M5 is biased before M6 carries current. With a
      0.2 pF nfet gate as the delay's capacitor (in depletion below its threshold: its first
      0.4 V came in 15 ns) the hold ended 60 ns after the edge, N1 at 0.26 V against the
      replica's 0.42 V: 138 mV of overshoot waking to 0x00 (tt, fast).
    - (2) a pfet gate on VDD (inverted over the whole ramp), 0.2 pF: the hold ended at 110 ns,
      N1 still charging Cc through Mz: 86.8 mV.
    - (3) the same pfet at 0.7 pF (w=8 l=10): the hold ends 315 ns after the edge fast and
      950 ns slow at tt, about twice what the replica, N1 and Cc need: 8.1 mV, wake-ups of 508
      and 566 ns (fast) and 1,091 and 1,330 ns (slow) at tt. Kept. Over the five corners: fast
      475 to 612 ns (ss_hot), slow 978 to 1,447 ns (ss_hot), overshoot at most 13.95 mV (ff_hot
      fast), off current 0.005 to 0.93 uA (ff_hot slow), 0.10 and 0.007 uA at tt.
    Without the N1 hold (the rest kept) VOUT overshot a wake-up to 0x00 by 256 mV (ss_hot, fast).
    The off bench (VOUT forced to 0.8 V through 1 MOhm, 10 pF only, EN low from reset) reads
    0.789 V at ff_hot and 0.799 V elsewhere, and 6 nA at tt, 0.94 uA at ff_hot (M1's scratch
    figures: 6 nA and 0.91 uA). The planted fault of the plan, the bias block's EQ input on VDD,
    reads 0.2007 V and 430 uA (tt).

64. **The IBIAS path at ss_cold, and the bench's mirror** (M1, K4). The path's switch sits
    between the pin and the diode, so its source is at the diode's VGS, 0.73 V at ss_cold: a
    regular nfet had 0.97 V of gate drive against a threshold lifted by the body and dropped
    0.87 V; the pin rose to 1.61 V, the bench's mirror left saturation and delivered 9.14 uA
    (the settle bench read 8.94 uA, and settled the slower). Fix: nfet_01v8_lvt, 46 mV at
    ss_cold, 9.977 uA. The bench's mirror (the specification's bench conditions: the ideal
    10 uA mirrored 1:1 by a long-channel pfet pair on its own supply at VDD) was first two pfets
    of 20 x 20 um: at 10 uA their VSG is 1.6 V, and the output's VSD about 1.1 V, so it
    delivered 9.948 uA at tt, outside the 0.5% of the readback row. Fix: 100 x 4 um, VSG 1.0 to
    1.26 V over the corners, close to the output's VSD; a sweep of the pin from 0.5 to 0.9 V
    moved it by 0.2% (tt), and the settle bench reads 9.976 to 10.014 uA. Its 400 um^2 keep its
    own mismatch (about 0.2% sigma) inside the row's band.

65. **PB's pass switch slowed the fast rising step.** With PB joined to PBI through an nfet of
    w=2 (about 0.4 kOhm), the fast mode's full-scale rise settled 1 ns later at ss_hot (145.8
    against 144.8 ns) and at tt (123.1 against 122.0 ns), the slow mode's up to 3.9 ns later:
    the slew's kick on PB returns to the diode through the switch. Scratch runs of the settle
    bench at ss_hot, fast: 400 Ohm in its place 145.8 ns, 50 Ohm 144.8 ns; the switch at w=10 or
    20 144.8 ns. Without the N1 hold or the VGZ pull-down, or with the ideal 10 uA into the pin
    (a diode clamp for the off state), it stayed at 145.8 ns; with the bias of the last release
    (always on) it read 144.8 ns. Fix: w=20.

66. **The benches with EN** (review of the landed sign-off, K3; M4). Off after reset makes every
    whole-macro bench's first edge a wake-up. The settle bench now wakes to 0x00 at its first
    edge (its first window, 1 us or 6 us, is at least the wake bound) and to 0xFF at its fifth,
    after an off window, so the wake rows and the off current come from its runs; the dac
    bench's sequence has a wake edge at 200 ns and starts its 100 updates one wake bound (1 us,
    3 us) later; the mode change and supply benches load EN with their first code, 6 us and 5 us
    before they judge anything. Buffer-only benches drive EQ from `en` through a buf_2 and read
    it back. Two slips on the way: the dac sequence's phase B kept its old start (the wake bound
    was added to phase A's edges only), so each held code was read one hold early: 254.7 LSB
    and a full-scale step of -180 mV (dac_step and the dac rows caught it; tt fast); and a
    buffer-only deck's EQ node named `eq` is the equality operator in ngspice's control language
    (`v(eq)` does not parse): it is `eq_d`. The ladder bench has no buffer and so no EQ to read;
    it drives the EQ input of the shared drivers low. A macro that stays off after the settle
    bench's fourth edge would hold VOUT at its off level, where the wake rows see no band exit
    and no glitch: the bench prints wake_step_mv, the wake-up to 0xFF's rise from VOUT at its
    edge (796.9 mV at tt, fast), and the row wake_step holds it to at least 590 mV. A wake-up
    window whose final value is not its code's level from a full step (0x00 from the third
    window, 0xFF from the second) reads twice the window: a scratch copy of the deck with EN
    loaded only at the second edge read wake_00_ns = 2000 where it had read about -200 ns (tt,
    fast); a working macro reads the same as before (700.4 and 1,498.9 ns at tt).

67. **The register's EN** (issue "Power-down", part 1). EQ <= EN and B <= D AND EN at the CLK
    rising edge, the AND at the B flops' D inputs (eight and2_0 before ten dfrtp_1), so that B
    changes only at clock-to-Q and a powered-down ladder sits at 0x00; RST_N clears EQ (off
    after reset). scripts/ctrl_netlist.py refuses a mapping where a bit of B is not driven
    straight by a flop's Q: the testbench's zero-delay runs cannot see a gate after the flops
    (B = Bq AND EQ passed the testbench). The testbench adds reset with EN high, EN and MODE at
    one edge in all four directions, EN toggling while codes change, and monitors for an output
    changing twice after one edge and for B not 0x00 while EQ is low: 1,315 checked updates on
    the RTL and at gate level, 0 failures (`make logic`); the planted D-bit swap fails 897 of
    them. Flow: setup 1.29 ns, hold 0.19 ns (1.30 and 0.18 before), DRC, route DRC and antennas
    0, 362 um^2 of cells at 24% of the same core (`make flow`).

68. **The model with EN** (issue "Power-down", part 6). The model's register has EQ as the
    circuit's (EQ <= EN, the code ANDed with EN at the edge, cleared by RST_N); the buffer takes
    EQ with the ladder's break. Off: every buffer current stops, Mz opens, N1, Cc and the mirror's
    state are held and VOUT decays into the load (CL dVOUT/dt = -GL VOUT), with no steps once it
    has decayed. Wake-up: N1 held at the replica's level nh, M5 conducting while PB is held; p_twd
    after EQ PB reaches the threshold of M6 and the tail and its progress g rises with time
    constant p_tpb (M6 and the tail carry g^2 of their current); p_twn after EQ N1 is let go.
    The two dead times and p_tpb are fitted (SciPy's least_squares on the model's own equations,
    model_fit.twin_wake) to the buffer's own wake-ups to 0.2 and 0.8 V at the same corner, nh
    and M6's current read from the same run; the macro's wake-ups (the settle deck's first and
    fifth edges) only judge it (row model_wake). Failures on the way (model bench runs at tt and
    ss_cold):
    - N1's hold level read early came out at -218 mV; M5's exponential law then went below zero
      current and, in triode below 0 V, turned into positive feedback: the tt fast run ran for 15
      CPU-minutes in Icarus with VOUT at -0.6 V. Fix: M5's current floored at zero, nh read where
      PB leaves VDD by 50 mV, and a table without the wake-up parameters stops the model.
    - the rise first timed at 5% of the way caught the replica's kick (about 21 mV, 50 ns after
      EQ); the fit's start was wrong and stayed there. Fix: the midpoint; and at ss_cold fast a
      kick of 108 mV (VOUT lifted through Cc while N1 charges, after 1 us off) passed the midpoint
      of a wake to 0.2 V and fell back, so the rise is the last passage of the midpoint.
    - one dead time for PB and N1 together woke twice as fast as the transistors and overshot to
      0.207 V (rms 18 mV, tt fast): the hold lets N1 go about 40 ns after PB starts to fall. Fix:
      N1's release is a dead time of its own (rms 5.4 mV, 0.54%).
    - the fit's grid started after trial release times at ss_cold fast (cost 3.2e9). Fix: the
      grids start halfway to the earlier rise.

69. **The slow mode's wake-up, in the model and in the circuit** (row model_wake). With the
    delay's capacitor at 0.7 pF the model's slow-mode wake-up missed the transistors' by 14.97%
    at tt, 17.6% at ff_cold and 31.6% at ss_cold (the tables of the first `make model-params`);
    the buffer-alone fit itself missed the wake to 0.2 V by 1,245 against 1,033 ns at tt (rms
    21.9 mV). Cause, in the buffer's run: in slow mode IREP charges the replica, N1 and Cc at a
    third of the fast rate, but the delay (whose first part is PBI's fast start) only doubled,
    so PB was let go with N1 96 mV below its level (tt); the loop made it up without overshoot,
    but the model, whose N1 is held at one level, slewed in too fast and overshot by 8 mV. Tried:
    (1) M5's triode factor only while N1 is held (item 70): the same 14.2 and 29.6% at tt and
    ss_cold slow on the committed tables, 16.1 and 30.7% on their own fits; (2) the capacitor at
    1.1 pF (w=8 l=16), so that N1 has settled before PB is let go in slow mode too (within 8 mV
    at tt): every wake-up fit's rms 3.5 to 11 mV, and with the third pass's tables the model's
    wake-up within 0.19 to 5.83% of the transistors' (ss_cold slow the most). Kept. The
    transistors' wake-ups grew to 658 to 814 ns (fast) and 1,378 to 1,879 ns (slow), within the
    1 and 3 us bounds, and the full-scale settling is back to the last release's figures (the
    extra capacitance has nothing to do with it: the rising step at ss_hot, fast, 144.8 ns).

70. **The table check and the wake-up** (rows model_table_fast and model_table_slow; the
    stability test). With the wake-ups in the settle steps and the reference steps, the
    stability test's fits, a few parts in 1e4 apart, moved the table check by 1.01 to 1.05 LSB
    (refstep) and, once that was fixed, by 0.43 LSB on the settle steps, against its quarter of
    1 LSB. Cause: the reference steps wake with both references at 0 V, where M5's triode factor
    drove N1 to 0.9 V and the slew after the step started from there; and the wake-up to 0xFF
    at the settle steps' fifth edge, a 0.8 V slew from rest, turns a part in 1e4 of the
    buffer's edges into a millivolt (4.67 us, 470 ns after the edge, ff_cold fast). Fix: M5's
    triode factor applies while N1 is held (the loop sets N1 and M5 as it needs once N1 is
    free); the table check leaves out the fifth edge's wake-up, as it leaves out the first edge's
    (finding K3): the wake-ups are model_wake's, against the transistors. The test reads 0.125
    LSB at the most (ff_cold fast, 1e-4), and `make unit` passes 139 of 139.

71. **The CPU budget with the power-down** (review of the landed sign-off, K5). Estimated before
    building, on CI-16's spans: the INL deck's cut (item 62) about -2,100 CPU-s; the settle
    bench's two more windows (the off window and the wake-up to 0xFF) +350, in the model bench's
    macro run +350 and in the planted bias fault's reruns +175; the dac bench's wake edge +60;
    the off bench +80 with its fault's reruns; the wake fit +300; the glitch deck's longer first
    window +90: about 6,600 CPU-s in CI-16's conditions. CI-17 (commit df8bdec, the same benches
    but for one fault's patch that did not apply) took 800 s for the macro's rows and 683 s for
    its faults on 8 cores; its run folders' spans add up to about 7,600 s (INL 2,090, dac 1,754,
    settle 475, model 1,174, the bias fault's model reruns 1,208, glitch 170). CI-18 (commit
    245dd92, the closing run) took 1,270 s and 592 s for the same and printed 10,358 CPU-s, the
    same decks' spans mostly 30 to 120% longer (INL 2,904, dac 2,933, settle 824, model 1,515,
    glitch 372; the bias fault's reruns 1,073, 11% shorter). With eight runs at a time on this machine a run's CPU-seconds also
    nearly double against fewer at once (the settle deck at ss_hot, fast: 107 CPU-s with eight
    runs at once, against a span of 36 s in CI-17). Tried for more: device bypass in the dac and settle decks (a rerun of CI-18's
    run folders, eight at once): 7 to 13% less CPU, but the fast rising step at ss_hot settled
    7.0 ns later (151.8 against 144.8 ns) and the slow one 4.0 ns later: rejected. Gear's rule
    (trtol 20) in the dac deck with its step limits doubled to 50 and 200 ns (the same rerun at
    tt, four at once): 12% less CPU, but the fast mode's worst update error rose from 0.0012 to
    0.065 LSB and the carry glitch moved by 1.5 mV: rejected. CI-19 (commit a291303, the same
    benches with the row wake_step added) printed 7,605 CPU-s (1,594 s; spans INL 2,335, dac
    1,751, settle 560, model 1,197, the bias fault 1,003, glitch 260): within the budget, but
    CI-18's 10,358 on the same work leaves it on the pending list as at risk (cpu_budget); CI-20
    (commit 71eb32a, the closing run, with the wake windows' own check) printed 8,073. Where
    the time goes now: the dac bench
    (28% of CI-18's spans, its 68 holds of four settling limits), the INL bench (27%), the model
    bench with the fault that reruns it (24%), the settle bench (8%).
