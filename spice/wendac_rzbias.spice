* wendac_rzbias: gate bias VGZ of the nulling MOS Mz (wendac_comp). IREP (one bias unit, 12/4 uA
* fast/slow) runs down a diode-connected replica of Mz (Mzr) stacked on a diode-connected replica
* of M5 (M5r): VGZ = VGS(M5r) + VGS(Mzr). V(M5R) follows V(N1) = VGS(M5), so Mz sees Mzr's gate
* drive; IREP and I5 both scale with the mode, so Rz = m/gm5 holds in both modes.
* All nfet_01v8_lvt: VGZ is 1.12/1.02 V (fast/slow) at tt; VDD - VGZ is 0.44 V at ss_cold, fast
* (budget >= 0.3 V, R2).
* One port carries both: IREP (from wendac_bias) flows into VGZ, which is the diode node itself.
* No device sits on VDD.
* Junction areas of one unfolded stripe (0.29 um of diffusion), as in the devices they copy.
* Power-down: EQB pulls VGZ to VSS (Mz off, Cc left on OUT). Wake-up: HOLD ties N1 to M5R, so that
* M5 is biased at the replica's current before M6 carries any (wendac_bias holds PB at VDD until
* HOLD falls; review finding M3).
.subckt wendac_rzbias VSS EQB HOLD N1 VGZ
* Mzr: one finger of Mz, which is M5's finger (w=14 l=0.6): at IREP it runs near M5's current
* density, so Mz's channel conductance tracks gm5 in weak and moderate inversion alike.
* Source on M5R (~ V(N1)), so its body effect matches Mz's.
xmzr VGZ  VGZ  M5R VSS sky130_fd_pr__nfet_01v8_lvt w=14 l=0.6 ad=4.06 as=4.06 pd=28.58 ps=28.58
* M5r: M5/26 (w=16.15 against M5's 30 x 14, same L): M5 carries I6 less the load's 25 uA at
* mid-range, 28 (fast) and 24 (slow) times IREP, so 26 keeps V(M5R) within about 5 mV of V(N1)
* in both modes
xm5r M5R  M5R  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16.15 l=0.6 ad=4.68 as=4.68 pd=32.88 ps=32.88
* VGZ to VSS when off, so that Mz is off too: minimum
xoff VGZ  EQB  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* N1 held on M5R while HOLD is high, so that M5 runs at 26 replica currents when PB is let go:
* about 1 kOhm, well under 1/gm of M5r; without it VOUT overshot by 256 mV waking to 0x00
* (ss_hot, fast)
xhold N1  HOLD M5R VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends wendac_rzbias
