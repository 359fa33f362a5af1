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
  prints the open items. `make unit` (`tests/run.py`, a few seconds) tests the project's own
  measurements (`benches/dac_post.py`, the model bench's `settle_rule` and `sfdr_of`,
  `flow/report.py`, `scripts/figures.py`) on signals and reports with known answers, worst picks
  in both orders and broken inputs; its inputs are in `tests/cases/` (written for the tests) and
  `tests/fixtures/` (trimmed real outputs, with the commands that made them), and
  `tests/misses` lists the cases that fail today, with the reason. It prints a line a case and
  last `N passed, N failed`, and fails on a failing case that is not listed or a listed one that
  passes.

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

Every figure below is from **CI-10**: `.ci/run` (that is `make test`) on a clean clone of commit
8485d7d with an empty HOME, 2026-12-25, 1115 s on 8 cores and 7,652 CPU-seconds (the plan's
budget: 9,000), ending `SIGNOFF PASS` for the core and `SIGNOFF OPEN` for the macro; CI-12
(commit d3cd7cd: these documents and one line of signoff/pending since) gave every row's figure
the same, in 1047 s and 7,577 CPU-seconds. The two runs
before it, CI-8 (commit 8b7dccd) and CI-9 (commit d44e60c), ended `SIGNOFF FAIL` on the rows
dac_fast and dac_slow at one ff corner each, a fault of the dac bench's stimulus and not of the
macro (design notes, item 36). "Extracted" means the op-amp core simulated from its layout's
C-extracted netlist (552 fF of wiring), the other blocks from their schematics; "model" the
real-number model with this corner's parameters. The tables below are generated
(`make datasheet`) from `doc/figures.csv`, every figure of that run (`make figures`), and give
the same figures as the datasheet, `doc/datasheet.md`. The corners are tt, ss_cold, ss_hot,
ff_cold and ff_hot (1.7 to 1.9 V, -40 to 85 C, resistor and capacitor corners with the process).

<!-- figures: generated by scripts/datasheet.py from doc/figures.csv; do not edit -->
Sign-off run CI-10, commit 8485d7d (doc/figures.csv; the same tables as doc/datasheet.md). min and
max over the five corners (and mismatch seeds), with the corner; typ at tt (for seeds, their mean at
tt). Source "extracted": the op-amp core from its extracted layout, the other blocks from their
schematics.

**Locked rows of the specification**

| row | setting | min | typ | max | unit | limit | source | run | state |
|---|---|---|---|---|---|---|---|---|---|
| settle_fast | fast | 98.43 (ff_cold) | 120.2 | 141.9 (ss_hot) | ns | <= 250 | extracted | CI-10 | met |
| settle_slow | slow | 269 (ff_cold) | 313.3 | 358 (ss_hot) | ns | <= 1500 | extracted | CI-10 | met |
| pm_fast | 10p, fast | 64.56 (ff_hot) | 68.03 | 70.94 (ss_cold) | deg | >= 55 | extracted | CI-10 | met |
| pm_slow | 10p, slow | 63.82 (ff_hot) | 67.13 | 69.47 (ss_cold) | deg | >= 55 | extracted | CI-10 | met |
| inl | slow | 0.1228 (ss_hot) | 0.1884 | 0.2515 (ff_cold) | LSB | <= 1 | extracted | CI-10 | met |
| inl | fast | 0.1186 (ss_hot) | 0.1855 | 0.2503 (ff_cold) | LSB | <= 1 | extracted | CI-10 | met |
| dnl | slow | 0.0853 (ss_cold) | 0.1078 | 0.1733 (ss_cold) | LSB | <= 0.5 | extracted | CI-10 | met |
| dnl | fast | 0.08542 (ss_cold) | 0.1077 | 0.1732 (ss_cold) | LSB | <= 0.5 | extracted | CI-10 | met |
| offset | slow | -5.102 (ff_hot) | 0.3224 | 5.802 (ss_cold) | mV | -12 to 12 (3sigma) | extracted | CI-10 | met |
| offset | fast | -4.869 (ff_hot) | 0.3502 | 5.639 (ss_cold) | mV | -12 to 12 (3sigma) | extracted | CI-10 | met |
| idd_fast | fast | 427.8 | 427.8 | 427.8 | uA | <= 800 | extracted | CI-10 | met |
| idd_slow | slow | 150.7 | 150.7 | 150.7 | uA | <= 250 | extracted | CI-10 | met |
| model_fast | fast | 1.665 (ss_cold) | 1.731 | 3.33 (ff_cold) | % | <= 15 | model | CI-10 | met |
| model_slow | slow | 1.049 (ss_cold) | 2.06 | 2.363 (ff_cold) | % | <= 15 | model | CI-10 | met |
| sfdr | fast | 63.15 (ff_hot) | 63.17 | 63.19 (ss_cold) | dB | >= 48 | model | CI-10 | met (stretch) |
| pm_fast_50p | 50p, fast | 40.65 (ff_hot) | 44.66 | 48.36 (ss_cold) | deg | >= 50 | extracted | CI-10 | missed (stretch) |
| pm_slow_50p | 50p, slow | 39.53 (ff_hot) | 43.12 | 46.03 (ss_cold) | deg | >= 50 | extracted | CI-10 | missed (stretch) |

**The project's own rows**

| row | setting | min | typ | max | unit | limit | source | run | state |
|---|---|---|---|---|---|---|---|---|---|
| settle_step | slow | 596.5 (ff_hot) | 596.6 | 596.7 (ss_cold) | mV | >= 590 | extracted | CI-10 | met |
| settle_step | fast | 596.9 (ff_hot) | 597 | 597.1 (ss_cold) | mV | >= 590 | extracted | CI-10 | met |
| mode_fast | fast | 1.8 | 1.8 | 1.8 | V | >= 1.6 | extracted | CI-10 | met |
| mode_slow | slow | -3.0e-09 | -3.0e-09 | -3.0e-09 | V | -0.1 to 0.2 | extracted | CI-10 | met |
| vgz_headroom | 10p, slow | 532.3 (ss_cold) | 781.3 | 1012 (ff_hot) | mV | >= 300 | extracted | CI-10 | met |
| vgz_headroom | 10p, fast | 441.6 (ss_cold) | 676.2 | 892.5 (ff_hot) | mV | >= 300 | extracted | CI-10 | met |
| dac_fast | fast | 3.3e-04 (ss_cold) | 6.3e-04 | 0.008199 (ff_hot) | LSB | <= 0.5 | extracted | CI-10 | met |
| dac_slow | slow | 1.3e-05 (tt) | 1.3e-05 | 3.2e-04 (ff_hot) | LSB | <= 0.5 | extracted | CI-10 | met |
| modechange_recover |  | 41.79 (ff_cold) | 101.1 | 166.7 (ss_hot) | ns | <= 1500 | extracted | CI-10 | met |
| pair_headroom | 10p, slow | 324.6 (ff_hot) | 411.6 | 501.3 (ss_cold) | mV | >= 50 | extracted | CI-10 | met |
| pair_headroom | 10p, fast | 253.4 (ff_hot) | 348.3 | 446.4 (ss_cold) | mV | >= 50 | extracted | CI-10 | met |
| msb_ron_h |  | 9.935 (ff_cold) | 19.12 | 41.03 (ss_hot) | Ohm | <= 90 | schematic | CI-10 | met |
| msb_ron_l |  | 13.61 (ff_cold) | 25.24 | 35.22 (ss_hot) | Ohm | <= 90 | schematic | CI-10 | met |
| inl_ref | fast, 0 Ohm references | 0.01924 (ff_cold) | 0.02766 | 0.06689 (ss_cold) | LSB | <= 1 | extracted | CI-10 | met |
| dnl_ref | fast, 0 Ohm references | 0.02299 (ff_cold) | 0.02914 | 0.03979 (ss_hot) | LSB | <= 0.5 | extracted | CI-10 | met |
| settle_mode_fast | fast | 1.7 (ss_cold) | 1.8 | 1.9 (ff_cold) | V | >= 1.6 | extracted | CI-10 | met |
| settle_mode_slow | slow | -1.8e-08 (ff_cold) | 6.1e-09 | 6.2e-08 (ff_hot) | V | -0.1 to 0.2 | extracted | CI-10 | met |
| stab_mode_fast | 10p, fast | 1.7 (ss_cold) | 1.8 | 1.9 (ff_cold) | V | >= 1.6 | extracted | CI-10 | met |
| stab_mode_slow | 10p, slow | 3.1e-09 (ss_cold) | 4.7e-09 | 8.8e-08 (ff_hot) | V | -0.1 to 0.2 | extracted | CI-10 | met |
| inl_mode_fast | fast | 1.7 (ss_cold) | 1.8 | 1.9 (ff_cold) | V | >= 1.6 | extracted | CI-10 | met |
| inl_mode_slow | slow | 2.9e-09 (ss_cold) | 4.7e-09 | 1.5e-07 (ff_hot) | V | -0.1 to 0.2 | extracted | CI-10 | met |
| offset_mode_fast | fast | 1.7 (ss_cold) | 1.8 | 1.9 (ff_cold) | V | >= 1.6 | extracted | CI-10 | met |
| offset_mode_slow | slow | 2.9e-09 (ss_cold) | 4.7e-09 | 1.5e-07 (ff_hot) | V | -0.1 to 0.2 | extracted | CI-10 | met |
| logic_failures |  | 0 | 0 | 0 |  | <= 0 | schematic | CI-10 | met |
| logic_vectors |  | 1257 | 1257 | 1257 |  | >= 1000 | schematic | CI-10 | met |
| logic_gate_failures |  | 0 | 0 | 0 |  | <= 0 | schematic | CI-10 | met |
| logic_gate_vectors |  | 1257 | 1257 | 1257 |  | >= 1000 | schematic | CI-10 | met |
| ctrl_spice_current |  | 0 | 0 | 0 |  | <= 0 | schematic | CI-10 | met |
| flow_setup_slack |  | 1.37 | 1.37 | 1.37 | ns | >= 0 | schematic | CI-10 | met |
| flow_hold_slack |  | 0.21 | 0.21 | 0.21 | ns | >= 0 | schematic | CI-10 | met |
| flow_drc |  | 0 | 0 | 0 |  | <= 0 | schematic | CI-10 | met |
| flow_route_drc |  | 0 | 0 | 0 |  | <= 0 | schematic | CI-10 | met |
| flow_antenna |  | 0 | 0 | 0 |  | <= 0 | schematic | CI-10 | met |
| model_table_drift | slow | 0 (tt) | 0 | 0 (tt) | % | <= 2 | model | CI-10 | met |
| model_table_drift | fast | 0 (tt) | 0 | 0 (tt) | % | <= 2 | model | CI-10 | met |
| model_mode_fast | fast | 1.7 (ss_cold) | 1.8 | 1.9 (ff_cold) | V | >= 1.6 | model | CI-10 | met |
| model_mode_slow | slow | -1.8e-08 (ff_cold) | 6.1e-09 | 6.2e-08 (ff_hot) | V | -0.1 to 0.2 | model | CI-10 | met |
| model_step | slow | 596.5 (ff_hot) | 596.6 | 596.7 (ss_cold) | mV | >= 590 | model | CI-10 | met |
| model_step | fast | 596.9 (ff_hot) | 597 | 597.1 (ss_cold) | mV | >= 590 | model | CI-10 | met |
| model_model_step | slow | 596.5 (ff_hot) | 596.6 | 596.7 (ss_cold) | mV | >= 590 | model | CI-10 | met |
| model_model_step | fast | 596.9 (ff_hot) | 597 | 597.1 (ss_cold) | mV | >= 590 | model | CI-10 | met |

**The op-amp core alone**

| row | setting | min | typ | max | unit | limit | source | run | state |
|---|---|---|---|---|---|---|---|---|---|
| opamp_gain |  | 63.65 (ff_hot) | 64.41 | 65.05 (ss_cold) | dB | >= 56 | extracted | CI-10 | met |
<!-- end of figures -->

The op-amp core alone (`signoff/wendac_opamp.toml`, CI-10): drawn 75.8 x 57.7 um
(4370.6 um^2), 78 transistors as drawn (dummies and fingers merged by LVS into the schematic's 7
devices), DRC clean in Magic's full rules and the kit's KLayout deck, LVS matched, 551.5 fF of
extracted wiring capacitance; open-loop gain with ideal bias and compensation into
10 pF || 20 kOhm at 0.5 V, fast mode: 63.7 dB at the least (ff_hot), against the plan's 56 dB.
A planted layout slip (finding G2), one finger of M1 with its gate on the INP track
(`tests/faults/pair_finger_gate_swap.patch`), leaves both DRC decks clean and the gain row met
(62.5 dB at ff_hot, a scratch run of the row on the patched layout) and is caught by LVS (the
faults check of `signoff run signoff/wendac_opamp.toml`).

![op-amp core layout](doc/wendac_opamp_layout.png)

Plots (`make datasheet`, its own runs at tt on commit 8485d7d): full-scale steps with the model
over the transistors, loop gain and phase, INL and DNL against code; in the datasheet.

Other figures (CI-10, extracted; the tables above list them by corner): loop gain 54.16 dB at the
least (ff_hot slow, 0.2 V), spread up to 8.16 dB (ff_hot fast); slew 9.61 V/us rising and
10.62 V/us falling (tt, fast); the carry glitch at VOUT over the 0x7F/0x80 updates 59.1 mV fast
and 33.1 mV slow at tt, 69.3 mV at the most (ss_cold fast); the mode change's glitch at most
40 mV. The INL bench integrates with Gear's rule (design notes, item 30): VOUT moved by at most
9.8 uV over the last quarter of any hold (hold_drift_uv, ss_hot slow). The dac rows' worst errors
(up to 8.2e-3 LSB) are the numerical floor of their 25 and 100 ns time steps.

The model (rows model_fast, model_slow, sfdr; CI-10): the model's settling is within 1.0 to 3.3%
of the transistors' at every corner and mode (worst ff_cold fast: 95.15 against 98.43 ns), and
the committed tables equal the run's fits (table_drift_pct 0). SFDR of the 101.6 kHz full-scale
sine at 4 MHz updates: 63.15 to 63.19 dB, about an ideal 8-bit quantiser's for this record.

The register (rows at tt; CI-10): the testbench checked 1,257 updates on the RTL and 1,257 at
gate level with 0 failures each, and the committed SPICE view equals the one generated; the
planted swap of D3 and D4 fails both rows (caught). The flow: setup slack 1.37 ns and hold slack
0.21 ns (outputs within 3 ns of the clock edge), 0 DRC, router DRC and antenna violations, core
1,488.9 um^2 with 290 um^2 of cells (nine dfrtp_1, the clock tree and tap cells, 19%).

Not met (signoff/pending, with the reasons): the plan's gain budget (56 dB and 6 dB of spread;
three recorded attempts, design notes item 21), and the planted fault of finding R3, not caught
because that failing case does not break this design (design notes, item 25). Stretch rows
missed as the review of the plan expected (R9): phase margin into 50 pF, 40.7 and 39.5 deg at
the least.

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
| `tests/run.py`, `tests/test_*.py`, `tests/cases/`, `tests/fixtures/`, `tests/misses` | the measurements' tests (`make unit`), their inputs and the list of known misses |
| `doc/datasheet.md`, `doc/datasheet.in.md`, `doc/figures.csv`, `doc/datasheet_*.png` | the datasheet (generated from its text and the figures), the figures of one sign-off run (generated), its plots (generated) |
| `scripts/figures.py`, `scripts/datasheet.py`, `scripts/plots.py` | their generators |
| `doc/design-notes.md`, `doc/review.md` | design failures with cause and fix; the review table (R1 to R11, S1, F1 to F8) |
