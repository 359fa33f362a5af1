* wendac_opamp: two-stage Miller op-amp core of the wendac buffer (unity gain: INN is tied to OUT
* by the level above).
* First stage: pfet_01v8_lvt pair M1/M2 on a PMOS tail; nfet_01v8_lvt mirror M3/M4. M1 (gate INN)
* drives the mirror diode M3, M2 (gate INP) drives N1, so INP -> OUT is non-inverting.
* Second stage: nfet_01v8_lvt common source M5 (gate N1) into the pfet source M6.
* Tail and M6 are copies of the bias unit (pfet_01v8 w=10 l=1, I_u = 12/4 uA fast/slow) on PB.
* Compensation (Mz + Cc from N1 to OUT) is wendac_comp; the gate of Mz comes from wendac_rzbias.
* Junction areas: each finger as one unfolded stripe, 0.29 um of diffusion beyond the gate on each
* side (ad = as = 0.29 W, pd = ps = 2 (W + 0.29)); a folded layout shares its inner diffusions, so
* this is the upper bound of the junction capacitance. The drawn core replaces it with its own.
.subckt wendac_opamp VDD VSS INP INN OUT N1 PB
* tail: 3 bias units, 36/12 uA: slew Itail/Cc = 12/4 V/us into Cc = 3 pF (10.1/3.3 V/us measured,
* rising, tt); matching not critical: m=3
xmt  TS  PB  VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 m=3 ad=2.9 as=2.9 pd=20.58 ps=20.58
* input pair: W*L = 100 um^2 each (>= 50 for offset: 10.9 mV*um gives 3 sigma 3.3 mV). W/L = 100
* keeps 18/6 uA near weak inversion (gm/Id about 15) for the unity-gain frequency, gm1/Cc.
* L = 1, not 0.5: the lvt pfet's Early voltage is about 1 V at L = 0.5 (first-stage gain 23 dB)
* and 3.5 V at L = 1 (31 dB), which holds the open-loop gain at 56 dB or more at tt (54 dB at
* ff_hot, slow, VOUT = 0.2 V). Body on VDD, not on TS: the body effect lifts |Vtp| most at the
* bottom of the range (source near 0.8 V at VOUT = 0.2 V), so M1/M2 keep Vsd of 0.36 V (tt) and
* 0.25 V (ff_hot) over V(N1) = VGS(M5) there (R3); at the top (source near VDD) it costs little
* headroom: VSG(M1) + Vds,sat(tail) = 0.89 V at ss_cold, VOUT = 0.8 V (budget 0.9 V).
* Separate instances (matched devices).
xm1  D1  INN TS  VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
xm2  N1  INP TS  VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
* mirror: W*L = 80 um^2 (>= 80, 5.5 mV*um) at the shortest allowed L = 2, so W/L = 20: the most
* gm3 for the gate capacitance on D1 puts the mirror's pole-zero doublet highest (L = 3 cost 2 to
* 3 deg of phase margin for 1.3 dB of gain). VGS(M3) sits about 30 mV below V(N1) = VGS(M5):
* systematic offset under 0.8 mV. Low VGS (lvt) keeps M1/M2 saturated at 0.2 V (R3).
* Separate instances (matched devices).
xm3  D1  D1  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm4  N1  D1  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
* second stage: 30 fingers of w=14 l=0.6, W/L = 700: Vds,sat 0.074 V at VOUT = 0.2 V (<= 0.10 V;
* 0.088 V at ss_hot). gm5 6.4-7.0 / 1.9-2.5 mS (fast/slow) puts the output pole well above the
* unity-gain frequency into 10 pF. L = 0.6, not 0.5, cuts gds5 at Vds = 0.2 V by about a fifth:
* the gain varies about 1 dB less over 0.2 to 0.8 V (5.2 dB fast at tt). One finger is the unit
* of the replicas in wendac_rzbias and of Mz. m= is fine here (matching not critical).
xm5  OUT N1  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=14 l=0.6 m=30 ad=4.06 as=4.06 pd=28.58 ps=28.58
* output source: 30 bias units, 360/120 uA, 3x the 40 uA that the 20 kOhm load takes at 0.8 V
xm6  OUT PB  VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 m=30 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends wendac_opamp
