# wendac

wendac is an 8-bit voltage-output DAC macro for a SKY130 microcontroller. An update clock loads a
code into a register; a voltage-mode R-2R ladder of res_high_po between the chip's 0.2 V and 0.8 V
references turns it into a voltage, and a two-stage Miller op-amp in unity gain drives VOUT into
10 pF || 20 kOhm. MODE selects a fast mode (full-scale settling to +/-1.2 mV in 250 ns) or a slow,
low-current mode (1.5 us). The op-amp's Miller nulling resistor is a triode MOS whose gate comes
from a stacked replica of the output device, so Rz tracks 1/gm5 in both modes. Full scale is 0.6 V
and 1 LSB 2.34 mV. Every block is in transistors of the kit; the op-amp core is drawn
(`layout/wendac_opamp.py`), passes DRC and LVS, and every row simulates its extracted netlist;
every locked transistor row is met at all five corners, with mismatch. The register has its own
testbench and OpenROAD flow (`make logic flow`). The datasheet is `doc/datasheet.md`. The
behavioural model comes next (signoff/pending).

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
besides ngspice, Magic, netgen, KLayout and its Python module, Yosys, Icarus Verilog, OpenROAD
with OpenROAD-flow-scripts in `$FLOW_HOME`, NumPy and the sky130A kit under `$PDK_ROOT`. Two configurations: `signoff/wendac_opamp.toml` checks the drawn op-amp core alone
(Magic's DRC and the kit's KLayout deck, netgen LVS, capacitance extraction, and its open-loop gain
row), and `signoff/wendac.toml` judges every row of the locked specification
(`signoff/wendac.limits.toml`, an equal copy of the lock) and the project's own rows, benches and
planted faults, on the core's extracted netlist. **Only the last line `SIGNOFF PASS` signs the IP
off.** Today the core's configuration ends `SIGNOFF PASS` and the macro's `SIGNOFF OPEN`: what is
not met or not built yet is listed, with its reason, in `signoff/pending`, which CI prints.

## Use

Set-up: a chip machine (ngspice 45, Magic, netgen, Yosys, Icarus Verilog, `signoff`, the kit in
`$PDK_ROOT`, `$PYTHON_EXE` with the klayout module, OpenROAD-flow-scripts in `$FLOW_HOME`); nothing
to build.

- The main job, the whole macro on its 100-update code sequence: `make dac` (the typical corner),
  `make dac CORNER=ss TEMP=-40 MODE=fast`; also `make settle MODE=slow`, `make stab`,
  `make inl SEEDS=16`, `make rzprobe` (Rz x gm5 from device probes, schematics only) and
  `make ctrl` (the register's netlist from its RTL).
- The op-amp core: `make layout` draws it into `build/layout/`, `make lvs` runs DRC and LVS,
  `make pex` writes its extracted netlist to `build/extracted/`; `scripts/layout_png.py` draws
  `doc/wendac_opamp_layout.png` from the GDS.
- The datasheet: `make datasheet` runs the settle, stab and inl benches at tt for its plots
  (`scripts/plots.py`; matplotlib, installed into `build/venv` where it is missing) and writes
  `doc/datasheet.md` and the tables below from `doc/figures.csv`; `make figures RUN="CI-8, commit
  abc1234" BUILD=build/signoff` remakes `doc/figures.csv` from a whole sign-off run's folders.
- The tests: `make test` (what `.ci/run` calls) draws the core, runs both configurations and
  prints the open items.

- The register: `make logic` (`tb/run_logic.py`) maps the RTL with the project's own synthesis
  into `build/logic/` and runs the self-checking testbench `tb/wendac_ctrl_tb.sv` in Icarus
  Verilog, on the RTL and on the mapped netlist with the kit's Verilog cell models: power-up and
  mid-sequence resets, every D bit and MODE toggled, 1,200 seeded random cycles at the fast mode's
  250 ns. It prints `vectors`, `failures`, `gate_vectors`, `gate_failures`, and `spice_differs`
  (1 when the committed `spice/wendac_ctrl.spice` is not the view of the netlist just checked).
  `make flow` lays that netlist out with OpenROAD-flow-scripts on sky130hd (`flow/config.mk`,
  `flow/constraint.sdc`: 250 ns clock, slow and fast Liberty corners) in `build/flow/`, runs the
  platform's KLayout DRC on the GDS, and `flow/report.py` prints setup and hold slack (worst over
  both corners), DRC, router DRC and antenna violations, core and cell area; the flow's own output
  goes to `build/flow/flow.log`. It needs `$FLOW_HOME` and works with an empty HOME. Both are
  benches of the sign-off (`logic` and `flow`, rows at tt only).
- The model: `model/wendac.sv` is a real-number SystemVerilog model of the macro (ports as the
  top, references and VOUT as reals; Icarus, `iverilog -g2012`) for the chip's simulations, with
  parameter tables `model/params/CORNER_MODE.svh` (`WENDAC_PARAMS_FAST` and `WENDAC_PARAMS_SLOW`
  name the two it loads; compile with `-I model` for the default tables). `make model-check`
  (CORNER= and TEMP= as for `make dac`, default tt) runs the model bench (`benches/model.py`) in
  both modes: it simulates the register, the ladder and the buffer alone at that corner and the
  INL bench's deck on nominal devices (the INL table), fits the model to them, runs it on the
  settle bench's full-scale steps and on a 101.6 kHz sine, runs the settle bench's deck on the
  macro, and prints settle_model_ns, settle_tran_ns, settle_err_pct, sfdr_db (fast mode) and
  table_drift_pct, the largest difference between the committed table and this fit (a row keeps
  it at most 2%). `make model-params` runs the bench at all five corners and both modes (two runs
  at a time, about 10 CPU-minutes) and writes the tables with `scripts/model_params.py`; rerun it
  and commit the tables after any change to a block.

## Results

Every figure below is from **CI-5**: `.ci/run` (that is `make test`) on a clean clone of commit
18fcf60 with an empty HOME, 2026-12-25, 1231 s on 8 cores and 9,162 CPU-seconds,
ending `SIGNOFF PASS` for the core and `SIGNOFF OPEN` for the macro. CI-6 (commit 098c102,
documents only) and CI-7 (commit 8ca9fd0, where the ladder bench also refuses to print a
resistance unless the MSB leg sits at the selected reference) gave every figure the same, in
1260 s and 9,345 CPU-seconds, and 1247 s and 9,366 CPU-seconds. "Extracted" means the op-amp
core simulated from its layout's C-extracted netlist (552 fF of wiring), the other blocks from
their schematics. The tables below are generated (`make datasheet`) from `doc/figures.csv`, every
figure of one whole sign-off run (`make figures`), and give the same figures as the datasheet,
`doc/datasheet.md`. The corners are tt, ss_cold, ss_hot, ff_cold and ff_hot (1.7 to 1.9 V, -40
to 85 C, resistor and capacitor corners with the process).

<!-- figures: generated by scripts/datasheet.py from doc/figures.csv; do not edit -->
Sign-off run CI-7, commit 8ca9fd0 (doc/figures.csv; the same tables as doc/datasheet.md). min and
max over the five corners (and mismatch seeds), with the corner; typ at tt (for seeds, their mean at
tt). Source "extracted": the op-amp core from its extracted layout, the other blocks from their
schematics.

**Locked rows of the specification**

| row | setting | min | typ | max | unit | limit | source | run | state |
|---|---|---|---|---|---|---|---|---|---|
| settle_fast | fast | 98.43 (ff_cold) | 120.2 | 141.9 (ss_hot) | ns | <= 250 | extracted | CI-7 | met |
| settle_slow | slow | 269 (ff_cold) | 313.3 | 358 (ss_hot) | ns | <= 1500 | extracted | CI-7 | met |
| pm_fast | 10p, fast | 64.56 (ff_hot) | 68.03 | 70.94 (ss_cold) | deg | >= 55 | extracted | CI-7 | met |
| pm_slow | 10p, slow | 63.82 (ff_hot) | 67.13 | 69.47 (ss_cold) | deg | >= 55 | extracted | CI-7 | met |
| inl | slow | 0.1226 (ss_hot) | 0.1883 | 0.2517 (ff_cold) | LSB | <= 1 | extracted | CI-7 | met |
| inl | fast | 0.1189 (ss_hot) | 0.1865 | 0.247 (ff_cold) | LSB | <= 1 | extracted | CI-7 | met |
| dnl | slow | 0.08524 (ss_hot) | 0.1077 | 0.1737 (ss_cold) | LSB | <= 0.5 | extracted | CI-7 | met |
| dnl | fast | 0.08658 (ss_cold) | 0.1078 | 0.173 (ff_cold) | LSB | <= 0.5 | extracted | CI-7 | met |
| offset | slow | -5.102 (ff_hot) | 0.3224 | 5.802 (ss_cold) | mV | -12 to 12 (3sigma) | extracted | CI-7 | met |
| offset | fast | -4.869 (ff_hot) | 0.3502 | 5.639 (ss_cold) | mV | -12 to 12 (3sigma) | extracted | CI-7 | met |
| idd_fast | fast | 427.8 | 427.8 | 427.8 | uA | <= 800 | extracted | CI-7 | met |
| idd_slow | slow | 150.7 | 150.7 | 150.7 | uA | <= 250 | extracted | CI-7 | met |
| model_fast | | - | - | - | % | <= 15 | - | CI-7 | not measured: not built yet: the real-number model (model/wendac.sv) and its command bench come in a later step of the plan, so there is no bench "model" and the row has no figure |
| model_slow | | - | - | - | % | <= 15 | - | CI-7 | not measured: not built yet: as model_fast |
| sfdr | | - | - | - | dB | >= 48 | - | CI-7 | not measured (stretch): there is no [[bench]] named model yet |
| pm_fast_50p | 50p, fast | 40.65 (ff_hot) | 44.66 | 48.36 (ss_cold) | deg | >= 50 | extracted | CI-7 | missed (stretch) |
| pm_slow_50p | 50p, slow | 39.53 (ff_hot) | 43.12 | 46.03 (ss_cold) | deg | >= 50 | extracted | CI-7 | missed (stretch) |

**The project's own rows**

| row | setting | min | typ | max | unit | limit | source | run | state |
|---|---|---|---|---|---|---|---|---|---|
| settle_step | slow | 596.5 (ff_hot) | 596.6 | 596.7 (ss_cold) | mV | >= 590 | extracted | CI-7 | met |
| settle_step | fast | 596.9 (ff_hot) | 597 | 597.1 (ss_cold) | mV | >= 590 | extracted | CI-7 | met |
| mode_fast | fast | 1.8 | 1.8 | 1.8 | V | >= 1.6 | extracted | CI-7 | met |
| mode_slow | slow | -3.0e-09 | -3.0e-09 | -3.0e-09 | V | -0.1 to 0.2 | extracted | CI-7 | met |
| vgz_headroom | 10p, slow | 532.3 (ss_cold) | 781.3 | 1012 (ff_hot) | mV | >= 300 | extracted | CI-7 | met |
| vgz_headroom | 10p, fast | 441.6 (ss_cold) | 676.2 | 892.5 (ff_hot) | mV | >= 300 | extracted | CI-7 | met |
| dac_fast | fast | 3.3e-04 (ss_cold) | 6.3e-04 | 0.008199 (ff_hot) | LSB | <= 0.5 | extracted | CI-7 | met |
| dac_slow | slow | 1.3e-05 (tt) | 1.3e-05 | 3.2e-04 (ff_hot) | LSB | <= 0.5 | extracted | CI-7 | met |
| modechange_recover |  | 41.79 (ff_cold) | 101.1 | 166.7 (ss_hot) | ns | <= 1500 | extracted | CI-7 | met |
| pair_headroom | 10p, slow | 324.6 (ff_hot) | 411.6 | 501.3 (ss_cold) | mV | >= 50 | extracted | CI-7 | met |
| pair_headroom | 10p, fast | 253.4 (ff_hot) | 348.3 | 446.4 (ss_cold) | mV | >= 50 | extracted | CI-7 | met |
| msb_ron_h |  | 9.935 (ff_cold) | 19.12 | 41.03 (ss_hot) | Ohm | <= 90 | schematic | CI-7 | met |
| msb_ron_l |  | 13.61 (ff_cold) | 25.24 | 35.22 (ss_hot) | Ohm | <= 90 | schematic | CI-7 | met |
| inl_ref | fast, 0 Ohm references | 0.02524 (ff_cold) | 0.03 | 0.06783 (ss_cold) | LSB | <= 1 | extracted | CI-7 | met |
| dnl_ref | fast, 0 Ohm references | 0.02626 (ff_cold) | 0.03286 | 0.04265 (ss_hot) | LSB | <= 0.5 | extracted | CI-7 | met |
| settle_mode_fast | fast | 1.7 (ss_cold) | 1.8 | 1.9 (ff_cold) | V | >= 1.6 | extracted | CI-7 | met |
| settle_mode_slow | slow | -1.8e-08 (ff_cold) | 6.1e-09 | 6.2e-08 (ff_hot) | V | -0.1 to 0.2 | extracted | CI-7 | met |
| stab_mode_fast | 10p, fast | 1.7 (ss_cold) | 1.8 | 1.9 (ff_cold) | V | >= 1.6 | extracted | CI-7 | met |
| stab_mode_slow | 10p, slow | 3.1e-09 (ss_cold) | 4.7e-09 | 8.8e-08 (ff_hot) | V | -0.1 to 0.2 | extracted | CI-7 | met |
| inl_mode_fast | fast | 1.7 (ss_cold) | 1.8 | 1.9 (ff_cold) | V | >= 1.6 | extracted | CI-7 | met |
| inl_mode_slow | slow | 2.9e-09 (ss_cold) | 4.7e-09 | 1.5e-07 (ff_hot) | V | -0.1 to 0.2 | extracted | CI-7 | met |
| offset_mode_fast | fast | 1.7 (ss_cold) | 1.8 | 1.9 (ff_cold) | V | >= 1.6 | extracted | CI-7 | met |
| offset_mode_slow | slow | 2.9e-09 (ss_cold) | 4.7e-09 | 1.5e-07 (ff_hot) | V | -0.1 to 0.2 | extracted | CI-7 | met |

**The op-amp core alone**

| row | setting | min | typ | max | unit | limit | source | run | state |
|---|---|---|---|---|---|---|---|---|---|
| opamp_gain |  | 63.65 (ff_hot) | 64.41 | 65.05 (ss_cold) | dB | >= 56 | extracted | CI-7 | met |
<!-- end of figures -->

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
datasheet.

**The register** (not yet from CI: `signoff sim signoff/wendac.toml logic --corner tt` and
`... flow --corner tt`, on the branch that added them, with an empty HOME): the testbench checked
1,257 updates on the RTL and 1,257 at gate level with 0 failures each, and the committed SPICE
view equals the one generated (rows logic_failures, logic_gate_failures, logic_vectors,
logic_gate_vectors, ctrl_spice_current: met); the planted swap of D3 and D4 gives 1,162 failures
in each run (caught). The flow: setup slack 1.37 ns and hold slack 0.21 ns (the register's outputs
within 3 ns of the clock edge, and not before it), 0 DRC, router DRC and antenna violations, core
1,488.9 um^2 with 290 um^2 of cells (nine dfrtp_1, the clock tree and tap cells, 19%). About
2 CPU-seconds for the testbench and 57 for the flow.
register's bench and flow.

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
| `tb/wendac_ctrl_tb.sv`, `tb/run_logic.py` | the register's self-checking testbench and its runner (RTL and gate level) |
| `flow/config.mk`, `flow/constraint.sdc`, `flow/report.py` | the register's OpenROAD flow on sky130hd and the script that reads its reports |
| `model/wendac.sv`, `model/tb_settle.sv`, `model/tb_sfdr.sv` | the real-number model and its two test harnesses (the settle bench's steps; the sine for SFDR) |
| `benches/model.py`, `scripts/model_params.py`, `model/params/*.svh` | the model bench (a command bench of the sign-off), the tables' generator, the tables (generated) |
| `tests/faults/` | planted faults (patches applied to a copy by signoff's faults check) |
| `doc/datasheet.md`, `doc/datasheet.in.md`, `doc/figures.csv`, `doc/datasheet_*.png` | the datasheet (generated from its text and the figures), the figures of one sign-off run (generated), its plots (generated) |
| `scripts/figures.py`, `scripts/datasheet.py`, `scripts/plots.py` | their generators |
| `doc/design-notes.md`, `doc/review.md` | design failures with cause and fix; the review table (R1 to R11, S1, F1 to F8) |
