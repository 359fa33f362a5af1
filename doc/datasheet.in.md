# wendac datasheet

8-bit voltage-output DAC macro for SKY130, with a fast and a slow, low-current mode.

{{generated}}

## What it is

wendac turns an 8-bit code into a voltage between the chip's two references. On each rising edge
of CLK a register of ten reset flip-flops (sky130_fd_sc_hd) loads the code D7..D0, the mode bit
MODE and the enable EN; the code is ANDed with EN at the flops' inputs, so that a powered-down
ladder sits at 0x00. The code switches a voltage-mode R-2R ladder of res_high_po (unit R 30 kOhm) between
VREFL and VREFH; a two-stage Miller op-amp in unity gain (pfet_01v8_lvt input pair, NMOS
common-source second stage, compensation on cap_mim_m3_1) buffers the ladder onto VOUT. MODE high
selects the fast mode, MODE low the slow, low-current mode: the op-amp's bias currents scale by
about three between them. The Miller nulling resistor is a triode MOS whose gate comes from a
stacked replica of the output device, so that it tracks 1/gm of the output stage and the phase
margin holds in both modes.

Transfer: VOUT = VREFL + code x (VREFH - VREFL) / 256, straight binary. With the rated references
(0.8 V and 0.2 V) the full scale is 0.6 V and 1 LSB is 2.34375 mV. Three blocks are drawn and
checked (DRC, LVS): the op-amp core, the R-2R ladder with its switches and drivers, and the
compensation. Every figure of the analog macro below is simulated on their extracted netlists
(wiring capacitance; the ladder's and the compensation's with their parallel fingers merged);
the bias, the replica and the register are simulated from their schematics.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VDD | supply | 1.7 to 1.9 V | the one supply of the analog blocks and the register |
| VSS | supply | 0 V | ground |
| VREFH | analog input | 0.8 V, source impedance at most 30 Ohm | top reference of the ladder; the ladder's current comes from VREFH and returns into VREFL |
| VREFL | analog input | 0.2 V, source impedance at most 30 Ohm | bottom reference of the ladder |
| IBIAS | analog input (current) | 10 uA into the pin | bias of the op-amp and of the Rz replica, mirrored and scaled by the mode; the path opens when off, so the source must saturate at its supply |
| CLK | digital input | CMOS, VSS to VDD | a rising edge loads D7..D0, MODE and EN |
| RST_N | digital input | CMOS, VSS to VDD | low: code 0x00, slow mode and off at once (asynchronous clear) |
| MODE | digital input | CMOS, VSS to VDD | 1: fast mode; 0: slow, low-current mode; takes effect at the next CLK rising edge |
| EN | digital input | CMOS, VSS to VDD | 1: on; 0: powered down (every current off, VOUT high impedance, the ladder at 0x00); takes effect at the next CLK rising edge |
| D7..D0 | digital input | CMOS, VSS to VDD | the code, D7 the MSB, straight binary |
| VOUT | analog output | 0.2 to 0.8 V (VREFL to VREFH) | buffered ladder voltage, rated into 10 pF in parallel with 20 kOhm to VSS |

The digital inputs are characterised when driven by a sky130_fd_sc_hd__buf_2 on VDD, with D and
MODE changing at the falling edge of CLK. The register is laid out by its own OpenROAD flow at
the fast mode's 250 ns period (rows flow_setup_slack and flow_hold_slack, below).

## Operating conditions

| condition | range |
|---|---|
| supply VDD | 1.7 to 1.9 V (1.8 V typical) |
| temperature | -40 to 85 C (27 C typical) |
| process | the kit's tt, ss and ff corners, with resistors and capacitors at their typical, high and low corners |
| references | VREFH 0.8 V and VREFL 0.2 V, each with a source impedance of at most 30 Ohm, no added decoupling (the largest source impedance at which INL and DNL are rated) |
| bias | 10 uA from a current source into IBIAS that saturates at its supply when the macro opens the pin (the benches: an ideal 10 uA mirrored 1:1 by a pfet pair, W/L 100/4 um, on VDD) |
| load | 10 pF in parallel with 20 kOhm from VOUT to VSS (the stab bench also runs 50 pF) |
| update period | at least 250 ns in fast mode, at least 1.5 us in slow mode (the full-scale settling limits) |

Corners: tt (tt, 1.8 V, 27 C); ss_cold (ss, 1.7 V, -40 C, resistors and capacitors high);
ss_hot (ss, 1.7 V, 85 C, high); ff_cold (ff, 1.9 V, -40 C, low); ff_hot (ff, 1.9 V, 85 C, low).

## Modes and what they cost

The fast mode runs the op-amp at about three times the slow mode's bias currents: it buys about
three times the unity-gain frequency and slew rate, and settles a full-scale step in about a third
of the time, for about three times the supply current. Both modes hold the same phase margin,
since the nulling resistor follows the output stage's transconductance; static accuracy (INL,
DNL, offset) is the same in both. The mode changes at a CLK edge, with the code held, and VOUT
recovers as the table below gives (modechange). Figures at tt, with the least and greatest over
the five corners in brackets:

{{modes}}

## Power-down

EN low, clocked in, powers the macro down (and RST_N does, so the macro is off after reset): the
bias block opens the IBIAS path, grounds its mirror's gate line and pulls the op-amp's pfet gate
line PB to VDD, so the input stage's tail, the output source M6 and the replica's current stop;
the replica pulls the nulling MOS's gate low; the ladder sits at 0x00 and draws nothing from
VREFH. VOUT is then high impedance: into the rated load it decays to VSS with the load's own time
constant (about 200 ns), and forced through 1 MOhm it stays where it is forced. EN high, clocked
in, wakes it: the replica's current starts first and sets the level of N1, the output device's
gate, which is held there while a delay (a twentieth of the bias unit's current into about
1.1 pF, about twice as long in the slow mode) runs; then PB is let go and the loop slews VOUT
to the code's level with its output device already biased. Without that hold, VOUT overshot a
wake-up to 0x00 by 256 mV (a scratch run at ss_hot, fast; design notes, item 63). The wake-up is timed from the CLK edge that loads
EN = 1 until VOUT last leaves +/-1.2 mV of its settled level, waking from VSS to 0x00 and to 0xFF
(the settle bench's first and fifth edges). Figures at tt, with the least and greatest over the
five corners in brackets:

{{powerdown}}

The model (model/wendac.sv) has EN as the macro has it. Off, it holds the ladder at 0x00 and stops
every buffer current: VOUT decays into the rated 20 kOhm with the load's time constant (about
206 ns with 10 pF and the output node's own 0.3 pF), and the model takes no steps once VOUT has
decayed. VOUT is a real-number output into the model's own rated load, so the model cannot show
VOUT held by another driver while off (the off bench's 1 MOhm case is the transistors'). At wake-up it holds N1 at the replica's level while PB is held, lets PB
fall past the threshold of M6 and the tail after a dead time, lets N1 go after a second one, and
slews and settles VOUT from where it is; the dead times, PB's progress, N1's hold level and M6's
current come from the buffer's own wake-ups at the same corner. Its wake-up time with the
committed tables is within 6% of the transistors' at every corner and mode (row model_wake,
below).

## Rows of the sign-off

Every row of the specification (locked) and of the project, from one sign-off run, {{run}}.
"min" and "max" are the least and greatest over the five corners, with the corner where each
falls; for a row over mismatch seeds they are over every corner and seed, and "typ" is the mean
of the seeds at tt; for offset, a band of mean -/+ 3 sigma over 50 seeds, "min" is the lowest
mean - 3 sigma and "max" the highest mean + 3 sigma. "typ" is at tt (1.8 V, 27 C). A row split by
mode gives one line a mode. Source: **extracted: ...** names the drawn blocks that the row's runs
simulated from their layouts' C-extracted netlists (opamp: the op-amp core; ladder: the ladder;
comp: the compensation), every other block from its schematic; **schematic**, every block from
its schematic; **model**, the real-number model. State is the sign-off's verdict on the row; a row that gave no figure is "not
measured", with the reason from the project's list of open items or, failing that, the sign-off's.

**Locked rows of the specification**

{{rows:locked}}

**The project's own rows**

{{rows:project}}

**The op-amp core alone** (its own configuration: DRC, LVS, extraction and one row)

{{rows:core}}

{{core}}

**The ladder alone** (its own configuration: DRC, LVS, extraction and one row)

{{rows:ladder}}

{{ladder}}

**The compensation alone** (its own configuration: DRC, LVS, extraction and one row)

{{rows:comp}}

{{comp}}

## Figures that are not rows

Printed by the same run's benches, {{run}}; min and max over the five corners (and the seeds of
the inl bench), typ at tt (the mean of its seeds for the inl bench).

{{others}}

The carry glitch is the code change 0x7F to 0x80 and back, where every bit switches: the dac bench
runs it three times each way in its sequence, and prints the largest excursion of VOUT beyond the
two codes' settled levels; no row judges it (the rows dac_fast and dac_slow judge each update's
error before the next edge). On the ladder's output alone a scratch bench measured 61 to 70 mV
(design notes, item 16).

## Model parameters per corner

{{model}}

## Plots

The plots are made by `make datasheet` (scripts/plots.py), which runs the settle, stab and inl
benches itself through `signoff sim` at tt, one nominal run each, the drawn blocks extracted; the
figures in their titles are those runs' own. The sign-off run above does not keep waveforms.

![full-scale steps in each mode](datasheet_steps.png)

Full-scale steps 0x00 to 0xFF and back in each mode, from the CLK edge that loads the code, with
the settling times (dotted) and the limits (dashed). Where the configuration has the model bench,
its VOUT is drawn over the transistors' (dashed black).

![loop gain and phase in each mode](datasheet_loop.png)

Loop gain and phase of the unity-gain buffer into 10 pF || 20 kOhm at output levels 0.2, 0.5 and
0.8 V, each mode; the phase margin is 180 deg plus the phase where the gain crosses 0 dB.

![INL and DNL against code](datasheet_inl.png)

INL and DNL against code at tt, fast mode, nominal devices (no mismatch), references behind their
rated 30 Ohm: the systematic part of the rows inl and dnl, whose mismatch seeds add the rest.

![op-amp core layout](wendac_opamp_layout.png)

The op-amp core as drawn (layout/wendac_opamp.py; picture by scripts/layout_png.py): a
common-centroid input pair with dummies, the interdigitated mirror, the output device and its
current source in their own rows, guard rings.

![ladder layout](wendac_ladder_layout.png)

The ladder as drawn (layout/wendac_ladder.py, layout/lib/ladder_slice.py): on the left the nine
switch-and-driver slices (bit 7 at the bottom, next to the reference ports, the termination at
the top) under their VREFH and VREFL straps; in the middle the channel of the switch nodes; on the
right the array of 25 res_high_po units (2.85 x 262.13 um, 30 kOhm) and two dummies, in one row,
each 2R leg's two units symmetric about the centre and the series units placed so that a linear
gradient cancels at the bit-7 and bit-6 carries.

![compensation layout](wendac_comp_layout.png)

The compensation as drawn (layout/wendac_comp.py): Cc as two cap_mim_m3_1 units of 27.24 um on
one OUT plate, and Mz's 17 fingers with a dummy at each end in their p-tap ring.
