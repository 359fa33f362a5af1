* wendac_bias: bias mirror of the wendac DAC buffer, scaled by MQ.
*
* IBIAS (10 uA from the chip) goes into an nfet diode of five units. Two units mirror it always
* (4 uA); four more units (8 uA) join through an nfet switch gated by MQ. Their sum, I_u = 4 uA
* (MQ low, slow) or 12 uA (MQ high, fast), k = 3, flows from the PB diode, one pfet unit
* (pfet_01v8 w=10 l=1, fixed for the macro). PB is the gate line of every pfet source of the
* op-amp (3 units of tail, 30 units of M6) and of one more unit here that gives IREP = I_u to the
* replica block wendac_rzbias.
* Supply: 10 uA (IBIAS) + I_u (PB diode) + I_u (IREP) = 34 uA fast, 18 uA slow.
* Measured at tt (scratch bench bias_dc): 30 units 358.9 / 120.9 uA, 3 units 35.1 / 11.8 uA,
* IREP 11.8 / 3.97 uA, block supply with IBIAS 33.7 / 18.0 uA (fast / slow), k = 2.97.
* Over ss_cold and ff_hot the 30-unit current moves -3.0% / +2.2% (348 / 367 uA fast).
*
* The switch sits in the drain of the switched leg, so both legs' gates and sources stay on the
* diode's node and VSS and the ratio is set by the units alone; the switch is short and on hard so
* its drop (a few mV at 8 uA) leaves the leg's Vds close to that of the always-on leg.
*
* Settling of PB after MQ changes: PB carries about 35 unit gates, about 1.7 pF (cgg 47 fF a unit
* at tt; ~3 pF with wiring and drains is the budget). Its pole is gm(PB diode)/C_PB: gm 56 uS
* slow, 118 uS fast at tt, tau about 29 ns and 14 ns. The 30-unit (M6) current is within 1% of
* its final value 71 ns after MQ rises (slow to fast) and 134 ns after MQ falls (fast to slow) at
* tt; 63/122 ns at ss_cold, 75/146 ns at ff_hot (scratch bench bias_tran). A full-scale step on
* the M6 drain kicks PB by at most 3.5 mV through the units' gate-drain capacitance.
*
* Power-down and wake-up (architecture, section 6; review finding M3): EQ low opens the IBIAS
* path, grounds the mirror's gate line NG and pulls the diode line PBI and the op-amp's PB to VDD.
* At wake-up IREP starts first, from PBI, and sets up the replica; HOLD keeps N1 on the replica's
* M5 node and PB at VDD until a delay has passed, so that M5 is biased before M6 carries current.
*
* Ports: VDD VSS supply; IBIAS bias current in (10 uA pushed in); MQ logic level, VDD = fast;
* EQ logic level, VDD = on; PB pfet gate line out; IREP I_u out, into wendac_rzbias (that node
* sits at 0.9 to 1.2 V); EQB and HOLD logic levels out, into wendac_rzbias.

.subckt wendac_bias VDD VSS IBIAS MQ EQ PB IREP EQB HOLD

* --- power-down switches
* IBIAS path: lvt, since its source sits at VGS of the diode (0.73 V at ss_cold): a regular nfet
* there had 0.97 V of gate drive against a threshold lifted by the body and dropped 0.87 V
XIS IBIAS EQ NG VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* NG to VSS when off: minimum, it only discharges NG's 0.4 pF
XNG NG EQB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* PBI to VDD when off, with the legs off: minimum
XPU PBI EQ VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* EQB, into this block and wendac_rzbias: minimum inverter
XIP EQB EQ VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIN EQB EQ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* --- IBIAS diode: five separate units (one mismatch draw each), 2 uA each.
* nfet_01v8 w=2 l=2: L >= 1 um for output resistance; W/L = 1 at 2 uA puts the units in
* moderate inversion, VGS 0.68 V at tt (0.74 V ss_cold, 0.64 V ff_hot), so the mirror drains,
* on PB (0.41 V at ss_cold fast, the lowest), keep Vds 0.31 V or more above Vds,sat.
* Separate instances, so that each unit draws its own mismatch: sigma(I_u) 2.3 to 2.9% at tt
* (10 seeds; the nfet legs and the single PB diode together).
XD1 NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD2 NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD3 NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD4 NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD5 NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* --- Always-on leg: two units, 2/5 of IBIAS = 4 uA, drain on PB.
XA1 PBI NG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XA2 PBI NG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* --- Switched leg: four units, 4/5 of IBIAS = 8 uA, into node NS.
XS1 NS NG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2 NS NG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS3 NS NG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS4 NS NG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* --- Mode switch in the drain of the switched leg, gate MQ. w=2 l=0.15: drop 6 mV at 8 uA at
* tt (4.5 mV ss_cold, 8 mV ff_hot), so the two legs' Vds differ by under 1%; small enough that
* its channel charge (a few fF.V) moves the PB line by at most a few mV when MQ falls.
* With MQ low NS sits at VSS (leg in triode, no current); its charge, shared onto PB when MQ
* rises, pulls PBI the way it has to go.
XSW PBI MQ NS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* --- PB diode: THE pfet unit of the macro, pfet_01v8 w=10 l=1, source and body on VDD.
* VSG 1.19 V fast at tt, 1.29 V at ss_cold (PB 0.41 V), 1.09 V at ff_hot; gm 118 / 56 uS.
XP0 PBI PBI VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* --- IREP source: one more unit, gate PBI (the diode line), I_u into wendac_rzbias. With IREP from 0.9 to 1.2 V
* the current moves 1.1% (11.83 to 11.70 uA fast, tt); 0.35 V from Vsd,sat at ss_cold, 1.2 V.
XP1 IREP PBI VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* --- wake-up delay: XPD, a twentieth of a unit (0.6 / 0.2 uA fast / slow), charges CD from VSS
* once PBI has fallen; HOLD stays high until DLY passes the inverter's threshold, about 500 /
* 1,050 ns after EQ rises at tt, when the replica, N1 and Cc have settled (N1 within 8 mV of its
* level in slow mode, where IREP charges them at a third of the rate). 0.2 pF released N1 a tenth
* of a volt early and VOUT overshot by 87 mV waking to 0x00 (tt, fast); 0.7 pF left N1 96 mV
* short in slow mode, which the loop made up (5 mV of overshoot) but the model did not follow.
XPD DLY PBI VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
* DLY to VSS when off: minimum
XDR DLY EQB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* CD: pfet gate on DLY, channel on VDD, inverted over the whole ramp (an nfet on VSS is in
* depletion below its threshold, and its first 0.4 V came in 15 ns): about 1.1 pF
XCD VDD DLY VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
* HOLD and HOLDB: minimum inverters
XHP HOLD DLY VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XHN HOLD DLY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKP HOLDB HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XKN HOLDB HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* --- PB: joined to PBI by XPS once the replica is set up, held at VDD by XPH before. XPS w=20,
* a few tens of Ohm: the slew's kick on PB returns to the diode through it, and w=2 (about
* 0.4 kOhm) slowed the fast rising step by 1 ns at ss_hot; w=10 gave it back
XPS PB HOLDB PBI VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
* XPH: minimum; holds PB's 3 pF at VDD while HOLD is high, with no current to fight
XPH PB HOLDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

.ends wendac_bias
