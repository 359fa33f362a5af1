# wendac

wendac is an 8-bit voltage-output DAC macro for a SKY130 microcontroller. An update clock loads a
code into a register; a voltage-mode R-2R ladder of res_high_po between the chip's 0.2 V and 0.8 V
references turns it into a voltage, and a two-stage Miller op-amp in unity gain drives VOUT into
10 pF || 20 kOhm. MODE selects a fast mode (full-scale settling to +/-1.2 mV in 250 ns) or a slow,
low-current mode (1.5 us). The op-amp's Miller nulling resistor is a triode MOS whose gate comes
from a stacked replica of the output device, so Rz tracks 1/gm5 in both modes. Full scale is 0.6 V
and 1 LSB 2.34 mV. Every block is in transistors of the kit; the op-amp core is drawn
(`layout/wendac_opamp.py`), passes DRC and LVS, and every row simulates its extracted netlist;
every locked transistor row is met at all five corners, with mismatch. The behavioural model, the
register's own bench and flow, and the datasheet come next (signoff/pending).

```
 D7..D0 CLK RST_N MODE
    |     |    |    |
 +--v-----v----v----v--+ B7..B0  +-------------------+  VLAD  +-- wendac_buf -------------------+
 | wendac_ctrl         |-------->| wendac_ladder     |------->| INP   wendac_opamp              |
 | 9 reset flops       |         | R-2R, 30 kOhm     |        |       M1/M2 lvt pfet pair       |--+--> VOUT
 | (sky130_fd_sc_hd)   |         | lvt TG to VREFH,  |    +-->| INN   M3/M4 lvt mirror, M5 lvt  |  |  10 pF
 +---------+-----------+         | nfet to VREFL,    |    |   |       M6 pfet source            |  |  || 20 kOhm
           | MQ                  | non-overlap drive |    |   | N1 -- wendac_comp: Mz + Cc --OUT |  |
           |                     +---^---------^-----+    |   | wendac_bias: PB, IREP (x3 by MQ) |  |
           +-------------------------|---------|----------|-->| wendac_rzbias: VGZ for Mz        |  |
 IBIAS (10 uA) ----------------------|---------|----------|-->+----------------------------------+  |
                                   VREFH     VREFL        +--------- INN tied to VOUT -------------+
```

## Sign-off

The project needs the sign-off tool `signoff` (on the chip machines, `/usr/local/bin/signoff`),
besides ngspice, Magic, netgen, KLayout's Python module, Yosys and the sky130A kit under
`$PDK_ROOT`. Two configurations: `signoff/wendac_opamp.toml` checks the drawn op-amp core alone
(Magic's DRC and the kit's KLayout deck, netgen LVS, capacitance extraction, and its open-loop gain
row), and `signoff/wendac.toml` judges every row of the locked specification
(`signoff/wendac.limits.toml`, an equal copy of the lock) and the project's own rows, benches and
planted faults, on the core's extracted netlist. **Only the last line `SIGNOFF PASS` signs the IP
off.** Today the core's configuration ends `SIGNOFF PASS` and the macro's `SIGNOFF OPEN`: what is
not met or not built yet is listed, with its reason, in `signoff/pending`, which CI prints.

## Use

Set-up: a chip machine (ngspice 45, Magic, netgen, Yosys, `signoff`, the kit in `$PDK_ROOT`,
`$PYTHON_EXE` with the klayout module); nothing to build.

- The main job, the whole macro on its 100-update code sequence: `make dac` (the typical corner),
  `make dac CORNER=ss TEMP=-40 MODE=fast`; also `make settle MODE=slow`, `make stab`,
  `make inl SEEDS=16`, `make rzprobe` (Rz x gm5 from device probes, schematics only) and
  `make ctrl` (the register's netlist from its RTL).
- The op-amp core: `make layout` draws it into `build/layout/`, `make lvs` runs DRC and LVS,
  `make pex` writes its extracted netlist to `build/extracted/`; `scripts/layout_png.py` draws
  `doc/wendac_opamp_layout.png` from the GDS.
- The tests: `make test` (what `.ci/run` calls) draws the core, runs both configurations and
  prints the open items.

- The model: `model/wendac.sv` is a real-number SystemVerilog model of the macro (ports as the
  top, references and VOUT as reals; Icarus, `iverilog -g2012`) for the chip's simulations, with
  parameter tables `model/params/CORNER_MODE.svh` (`WENDAC_PARAMS_FAST` and `WENDAC_PARAMS_SLOW`
  name the two it loads). `make model-check` (CORNER= and TEMP= as for `make dac`, default tt)
  runs the model bench (`benches/model.py`) in both modes: it simulates the register, the ladder
  and the buffer alone at that corner, fits the model to them, runs it on the settle bench's
  full-scale steps and on a 101.6 kHz sine, runs the settle bench's deck on the macro, and prints
  settle_model_ns, settle_tran_ns, settle_err_pct, sfdr_db (fast mode) and table_drift_pct, the
  largest difference between the committed table and this fit (a row keeps it at most 2%).
  `make model-params` runs the bench at all five corners and both modes (two runs at a time,
  about 6 CPU-minutes) and writes the tables with `scripts/model_params.py`; rerun it and commit
  the tables after any change to a block. From its run on this commit: model error 1.0 to 3.3%
  (worst ff_cold, fast: 95.2 against 98.4 ns), SFDR 63.1 to 63.2 dB, 36 to 40.5 CPU-seconds a run.

## Results

Every figure below is from **CI-5**: `.ci/run` (that is `make test`) on a clean clone of commit
18fcf60 with an empty HOME, 2026-12-25, 1231 s on 8 cores and 9,162 CPU-seconds,
ending `SIGNOFF PASS` for the core and `SIGNOFF OPEN` for the macro. CI-6 (commit 098c102,
documents only) and CI-7 (commit 8ca9fd0, where the ladder bench also refuses to print a
resistance unless the MSB leg sits at the selected reference) gave every figure the same, in
1260 s and 9,345 CPU-seconds, and 1247 s and 9,366 CPU-seconds. "Extracted" means the op-amp
core simulated from its layout's C-extracted netlist (552 fF of wiring), the other blocks from
their schematics; "schematic, CI-2" is the first cut's worst corner with every block from its
schematic and no junction areas (commit bfed73c). "tt" columns give the typical corner (1.8 V,
27 C); rows with mismatch give the worst of their seeds (inl, dnl: 16) or the mean -/+ 3 sigma
(offset: 50). "Worst corner" is over tt, ss_cold, ss_hot, ff_cold and ff_hot (1.7 to 1.9 V, -40
to 85 C, resistor and capacitor corners with the process).

**Locked rows of the specification**

| row | limit | tt, fast (extracted) | tt, slow (extracted) | worst corner, extracted | worst, schematic, CI-2 | state |
|---|---|---|---|---|---|---|
| settle_fast | <= 250 ns | 120.2 ns | - | 141.9 ns, ss_hot | 129.5 ns | met at every corner, extracted |
| settle_slow | <= 1500 ns | - | 313.3 ns | 358.0 ns, ss_hot | 338.5 ns | met at every corner, extracted |
| pm_fast | >= 55 deg | 68.0 deg | - | 64.6 deg, ff_hot | 66.3 deg | met at every corner |
| pm_slow | >= 55 deg | - | 67.1 deg | 63.8 deg, ff_hot | 65.6 deg | met at every corner |
| inl | <= 1 LSB | 0.210 LSB | 0.212 LSB | 0.252 LSB, ff_cold slow | 0.242 LSB | met at every corner, mode and seed |
| dnl | <= 0.5 LSB | 0.165 LSB | 0.167 LSB | 0.174 LSB, ss_cold slow | 0.181 LSB | met at every corner, mode and seed |
| offset | -12 to 12 mV (3 sigma) | -4.71 to 5.41 mV | -4.89 to 5.53 mV | -5.10 to 5.80 mV, ff_hot / ss_cold slow | -5.68 to 6.91 mV | met at every corner and mode |
| idd_fast | <= 800 uA (tt) | 427.8 uA | - | (tt only) | 427.8 uA | met |
| idd_slow | <= 250 uA (tt) | - | 150.7 uA | (tt only) | 150.7 uA | met |
| model_fast | <= 15 % | no figure | - | - | - | pending: the model is not built yet |
| model_slow | <= 15 % | - | no figure | - | - | pending: the model is not built yet |
| sfdr (stretch) | >= 48 dB | no figure | - | - | - | not measured: it comes from the model (not built yet) |
| pm_fast_50p (stretch) | >= 50 deg | 44.7 deg | - | 40.7 deg, ff_hot | 42.2 deg | missed at every corner (48.4 deg at best, ss_cold); stretch rows gate nothing, and the review of the plan expected this (R9) |
| pm_slow_50p (stretch) | >= 50 deg | - | 43.1 deg | 39.5 deg, ff_hot | 40.9 deg | missed at every corner; as pm_fast_50p |

**The project's own rows** (signoff/wendac.toml; all extracted)

| row | limit | tt, fast | tt, slow | worst corner | state |
|---|---|---|---|---|---|
| settle_step (finding R4) | >= 590 mV | 597.0 mV | 596.6 mV | 596.5 mV, ff_hot slow | met |
| mode_fast, mode_slow (finding R4) | MQ >= 1.6 V / <= 0.2 V | 1.8 V | 0.0 V | (tt only, the supply bench) | met; the planted fault (MQ held low) fails mode_fast: caught |
| settle_, stab_, inl_, offset_mode_fast and _slow (F8) | MQ >= 1.6 V / <= 0.2 V | 1.7 to 1.9 V over the corners | under 0.1 uV | every corner, mode and sample of each bench | met |
| vgz_headroom (finding R2) | >= 300 mV | 676 mV | 781 mV | 442 mV, ss_cold fast | met; the planted replica without Mzr fails pm_fast (-11.5 deg at ss_cold): caught |
| pair_headroom (finding R3) | >= 50 mV | 348 mV | 412 mV | 253 mV, ff_hot fast | met; the planted regular-Vt mirror leaves 150 mV: not caught (pending; design notes, item 25) |
| msb_ron_h (findings R7, R11) | <= 90 Ohm | 19.1 Ohm | | 41.0 Ohm, ss_hot | met; the planted regular-Vt VREFH gate gives 148.9 Ohm at ss_cold: caught |
| msb_ron_l | <= 90 Ohm | 25.2 Ohm | | 35.2 Ohm, ss_hot | met |
| inl_ref, dnl_ref (finding R1: 0 Ohm references, nominal) | <= 1 / 0.5 LSB | 0.030 / 0.033 LSB | | 0.068 LSB (ss_cold) / 0.043 LSB (ss_hot) | met |
| dac_fast, dac_slow | <= 0.5 LSB | 6.3e-4 LSB | 1.3e-5 LSB | 8.2e-3 LSB fast, 3.2e-4 LSB slow | met at every corner |
| modechange_recover | <= 1500 ns | 139 and 63 ns (the two changes) | | 167 ns, ss_hot | met at every corner |

The op-amp core alone (`signoff/wendac_opamp.toml`, CI-5): drawn 75.8 x 57.7 um (4370.6 um^2),
78 transistors as drawn (dummies and fingers merged by LVS into the schematic's 7 devices), DRC
clean in Magic's full rules and the kit's KLayout deck, LVS matched, 551.5 fF of extracted
wiring capacitance; open-loop gain with ideal bias and compensation into 10 pF || 20 kOhm at
0.5 V, fast mode: 64.4 dB at tt, 63.7 dB at the least (ff_hot), against the plan's 56 dB.

![op-amp core layout](doc/wendac_opamp_layout.png)

Other figures the benches print (CI-5, extracted): loop gain 54.16 dB at the least (ff_hot
slow, 0.2 V), spread up to 8.16 dB (ff_hot fast); unity-gain frequency 11.5 MHz fast and 4.30 MHz
slow at tt (9.38 MHz fast at ss_hot); slew 9.61 V/us rising and 10.62 V/us falling (tt, fast); the
mode change's glitch 23 and 34 mV at tt, at most 40 mV over the corners. Over the last quarter of
an INL hold VOUT moved by at most 24 uV in slow mode and up to 150 uV in fast mode at the ff
corners (hold_drift_uv); the latter is the trapezoidal rule's ringing at 100 ns steps, not VOUT's
settling, and moves INL and DNL by about 0.002 LSB (design notes, item 27). The dac rows' worst
errors (up to 8.2e-3 LSB) are the numerical floor of their 25 and 100 ns time steps (5.2e-5 LSB
with 10 ns steps in CI-4, the run before on commit b5b0bec).

Not met (signoff/pending, with the reasons): the plan's gain budget (56 dB and 6 dB of spread;
three recorded attempts, design notes item 21); the planted fault of finding R3 is not caught,
because that failing case does not break this design (design notes, item 25); and the whole
`.ci/run` took 9,162 CPU-seconds against the 7,000 that the corner closure set and the plan's
9,000 (design notes, item 26; pending as ci_cpu). Not built yet: the model (rows model_fast, model_slow, sfdr), the
register's bench and flow, the datasheet.

## Files

| path | what |
|---|---|
| `spice/wendac_ladder.spice`, `wendac_bias`, `wendac_rzbias`, `wendac_opamp`, `wendac_comp` | the five analog blocks, hand-written subcircuits with the reason for each size |
| `spice/wendac_buf.spice`, `spice/wendac.spice` | the two wiring levels (buffer with its loop open; the top) |
| `layout/wendac_opamp.py`, `scripts/layout_png.py` | the op-amp core's layout (klayout.db) and its picture |
| `rtl/wendac_ctrl.sv`, `synth/wendac_ctrl.ys`, `scripts/ctrl_netlist.py` | the register and its generator; `spice/wendac_ctrl.spice` is generated (`make ctrl`) |
| `benches/*.sp`, `benches/inc/` | plain ngspice benches: settle, stab, inl, offset, supply, dac, modechange, ladder, opamp_gain, rzprobe |
| `scripts/dac_sequence.py`, `benches/dac_stim.inc`, `benches/dac_post.py` | the dac bench's code sequence, its generated stimulus and its after-run figures |
| `signoff/` | the two configurations, the locked limits, `pending` |
| `tests/faults/` | planted faults (patches applied to a copy by signoff's faults check) |
| `doc/design-notes.md`, `doc/review.md` | design failures with cause and fix; the review table (R1 to R11, S1, F1 to F8) |
