# wendac

wendac is an 8-bit voltage-output DAC macro for a SKY130 microcontroller. An update clock loads a
code into a register; a voltage-mode R-2R ladder of res_high_po between the chip's 0.2 V and 0.8 V
references turns it into a voltage, and a two-stage Miller op-amp in unity gain drives VOUT into
10 pF || 20 kOhm. MODE selects a fast mode (full-scale settling to +/-1.2 mV in 250 ns) or a slow,
low-current mode (1.5 us). The op-amp's Miller nulling resistor is a triode MOS whose gate comes
from a stacked replica of the output device, so Rz tracks 1/gm5 in both modes. Full scale is 0.6 V
and 1 LSB 2.34 mV. This is the first cut: every block in transistors of the kit, working at the
typical corner, with every transistor row of the specification measured; corners, mismatch and
layout are closed in the next steps.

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
besides ngspice, Yosys and the sky130A kit under `$PDK_ROOT`. `signoff run signoff/wendac.toml`
judges every row of the locked specification (`signoff/wendac.limits.toml`, an equal copy of the
lock) and the project's own rows, benches and planted faults in `signoff/wendac.toml`. **Only its
last line `SIGNOFF PASS` signs the IP off.** Today it ends `SIGNOFF OPEN`: what is not met or not
built yet is listed, with its reason, in `signoff/pending`, which CI prints.

## Use

Set-up: a chip machine (ngspice 45, Yosys, `signoff`, the kit in `$PDK_ROOT`); nothing to build.

- The main job, the whole macro on its 100-update code sequence at the typical corner:
  `make dac` (also `make dac CORNER=ss TEMP=-40 MODE=slow`, `make settle MODE=slow`, `make stab`,
  `make inl SEEDS=16`; `make ctrl` regenerates the register's netlist from its RTL).
- The tests, the whole sign-off and then the open items: `make test` (what `.ci/run` calls).

`make layout`, `lvs`, `pex` and `model-check` are not built yet and say so.

## Results

Every figure below is from **CI-2**: the whole sign-off (`make test`, that is `signoff run
signoff/wendac.toml`) through `.ci/run` on a clean clone of commit bfed73c with an empty HOME,
2026-12-25, 1799 s on 8 cores, ending `SIGNOFF OPEN`; the planted fault was caught. CI-1 (commit c303c7f, 1080 s, the same
benches without the INL bench's 0 Ohm pass) gave every row the same figure to the last digit, and so did CI-3 (commit 02afa0d, 2317 s: the INL bench
then prints no figure if a transient stops before the last code). All
blocks are simulated from their schematics (no layout yet). "tt" columns
give the typical corner (1.8 V, 27 C); rows with mismatch give the worst of their seeds (inl, dnl:
16) or the mean -/+ 3 sigma (offset: 50). "Worst corner" is over tt, ss_cold, ss_hot, ff_cold and
ff_hot (1.7 to 1.9 V, -40 to 85 C, resistor and capacitor corners with the process).

**Locked rows of the specification**

| row | limit | tt, fast | tt, slow | worst corner | state |
|---|---|---|---|---|---|
| settle_fast | <= 250 ns | 114.4 ns | - | 129.5 ns, ss_hot | met on the schematic at every corner; the specification takes it extracted (pending: opamp_layout) |
| settle_slow | <= 1500 ns | - | 299.4 ns | 338.5 ns, ss_hot | met on the schematic at every corner; as settle_fast |
| pm_fast | >= 55 deg | 69.7 deg | - | 66.3 deg, ff_hot | met at every corner |
| pm_slow | >= 55 deg | - | 68.9 deg | 65.6 deg, ff_hot | met at every corner |
| inl | <= 1 LSB | 0.203 LSB | 0.207 LSB | 0.242 LSB, ff_cold slow | met at every corner, mode and seed |
| dnl | <= 0.5 LSB | 0.179 LSB | 0.178 LSB | 0.181 LSB, ff_hot fast | met at every corner, mode and seed |
| offset | -12 to 12 mV (3 sigma) | -5.24 to 6.45 mV | -5.46 to 6.64 mV | -5.68 to 6.91 mV, ff_hot / ss_cold slow | met at every corner and mode |
| idd_fast | <= 800 uA (tt) | 427.8 uA | - | (tt only) | met |
| idd_slow | <= 250 uA (tt) | - | 150.7 uA | (tt only) | met |
| model_fast | <= 15 % | no figure | - | - | pending: the model is not built yet |
| model_slow | <= 15 % | - | no figure | - | pending: the model is not built yet |
| sfdr (stretch) | >= 48 dB | no figure | - | - | not measured: it comes from the model (not built yet) |
| pm_fast_50p (stretch) | >= 50 deg | 46.3 deg | - | 42.2 deg, ff_hot | missed (49.96 deg at ss_cold, below 50 at every corner); stretch rows gate nothing, and the review of the plan expected this (R9) |
| pm_slow_50p (stretch) | >= 50 deg | - | 44.6 deg | 40.9 deg, ff_hot | missed at every corner; as pm_fast_50p |

**The project's own rows** (signoff/wendac.toml)

| row | limit | tt, fast | tt, slow | worst corner | state |
|---|---|---|---|---|---|
| settle_step (finding R4) | >= 590 mV | 597.0 mV | 596.6 mV | 596.5 mV, ff_hot slow | met |
| mode_fast, mode_slow (finding R4) | MQ >= 1.6 V / <= 0.2 V | 1.8 V | 0.0 V | (tt only) | met; the planted fault (MQ held low) fails mode_fast: caught |
| vgz_headroom (finding R2) | >= 300 mV | 676 mV | 781 mV | 442 mV, ss_cold fast | met |
| dac_fast, dac_slow | <= 0.5 LSB (tt) | 1.2e-5 LSB | 6.8e-7 LSB | (tt only: corners come next) | met |
| modechange_recover | <= 1500 ns (tt) | 63 and 138 ns (the two changes) | | (tt only) | met; glitch 21 and 32 mV |

Other figures the benches print (CI-2): loop gain 54.2 dB at the least (ff_hot slow, 0.2 V) to
61.8 dB; unity-gain frequency 11.8 MHz fast and 4.4 MHz slow at tt (9.6 MHz fast at ss_hot);
Rz x gm5 0.82 to 2.49 over levels, modes and corners; MSB switch on-resistance 8.7 to 40.3 Ohm
(ron_h) and 9.9 to 31.7 Ohm (ron_l); with 0 Ohm references (finding R1) INL at most 0.142 LSB
and DNL at most 0.180 LSB (0.105 and 0.178 at tt); VOUT settled to 24 uV or better at the end of
each INL hold (hold_drift_uv); slew 9.9 V/us rising, 10.6 V/us falling (tt, fast).

## Files

| path | what |
|---|---|
| `spice/wendac_ladder.spice`, `wendac_bias`, `wendac_rzbias`, `wendac_opamp`, `wendac_comp` | the five analog blocks, hand-written subcircuits with the reason for each size |
| `spice/wendac_buf.spice`, `spice/wendac.spice` | the two wiring levels (buffer with its loop open; the top) |
| `rtl/wendac_ctrl.sv`, `synth/wendac_ctrl.ys`, `scripts/ctrl_netlist.py` | the register and its generator; `spice/wendac_ctrl.spice` is generated (`make ctrl`) |
| `benches/*.sp` | plain ngspice benches: settle, stab, inl, offset, supply, dac, modechange |
| `scripts/dac_sequence.py`, `benches/dac_stim.inc`, `benches/dac_post.py` | the dac bench's code sequence, its generated stimulus and its after-run figures |
| `signoff/` | the configuration, the locked limits, `pending` |
| `tests/faults/` | planted faults (patches applied to a copy by signoff's faults check) |
| `doc/design-notes.md`, `doc/review.md` | design failures with cause and fix; the review table (R1 to R11, S1) |
