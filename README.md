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

RESULTS_TABLE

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
