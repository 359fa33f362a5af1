* wendac_ladder: 8-bit voltage-mode R-2R ladder between VREFL (0.2 V) and VREFH (0.8 V)
*
* Ladder: unit R = 30 kOhm of sky130_fd_pr__res_high_po_2p85, W = 2.85 um, L = 262.13 um, as drawn
*   and extracted (Magic and the kit draw res_high_po only 0.35, 0.69, 1.41, 2.85 or 5.73 um wide).
*   W*L = 747 um^2: body sigma 2.06%/sqrt(W*L) = 0.075%, against the plan's 0.07% (the DNL budget of
*   the top bits and of everything behind them, so every unit is the same). 2R is two units in
*   series; every unit is its own instance (no m=), so each draws its own mismatch. Bodies to VSS.
*   The unit measures 30.0 kOhm and 80 fF of poly-to-substrate capacitance at tt (95 fF in the kit's hh
*   section, 65 fF in ll): 2.0 pF spread over the 25 units.
* Leg k (k = 7 the MSB, at VLAD): node nk -- 2R -- sk; sk to VREFH through a transmission gate
*   (nfet_01v8_lvt + pfet_01v8_lvt: at 0.8 V, ss, -40 C, 1.7 V the regular nfet has almost no drive)
*   or to VREFL through an nfet_01v8. Series R between nk and nk-1. The LSB end n0 is terminated by
*   2R to VREFL through an always-on nfet (gate at VDD), the copy of bit 0's VREFL switch.
* Switch widths are binary-scaled from the MSB down to bit 3: with Ron(k-1) = 2 Ron(k) every leg
*   looks into the same impedance and the ladder stays balanced whatever Ron is. Bits 2..0 and the
*   termination keep bit 3's switches: the full law would give the LSB legs Ron up to 128 Ron7
*   (3 kOhm, 5% of 2R), which multiplies the code-dependent VREFH/VREFL Ron difference (DNL of 0.05
*   LSB at the bit-3 carries at ss_cold); equal low legs leave a smaller fixed imbalance instead.
* MSB switches: Ron <= 90 Ohm (0.15% of 2R) at ss_cold on both sides; sized to about 37 Ohm
*   (VREFH) and 25 Ohm (VREFL) there, so that the VREFH/VREFL difference (19 vs 25 Ohm at tt,
*   15 vs 27 at ff_hot) stays near 12 Ohm (0.02% of 2R) at every corner.
* Drivers: one break-before-make cell a bit (wendac_ladder_bbm) on VDD/VSS, from the B level of a
*   sky130_fd_sc_hd__buf_2. CMOS only: no static current. The ladder's only DC path is VREFH to VREFL.
* Wide switches are drawn folded; ad/as/pd/ps are those of one unfolded stripe (0.29 um diffusion).

* Break-before-make driver. GH/GHB drive the VREFH gate (on: GH high, GHB low); GL the VREFL nfet.
* Feed-forward non-overlap: BD is B delayed by four inverters (three of them long), the VREFH gate
* is AND(B, BD) and the VREFL gate NOR(B, BD). Each side turns on only after BD has followed B and
* turns off as soon as B moves, so the gap is the delay of the chain less the turn-off path (about
* one slow inverter more than the other side's turn-off). No loop: every operating point is plain
* logic (a cross-fed pair of NORs, the first cut, made most of the INL sweep's operating points
* fall back to gmin stepping in the kit's hsa mode).
.subckt wendac_ladder_bbm VDD VSS B GH GHB GL
* nfet widths: every nfet here is 0.42 or 0.5 um a finger (two fingers where 0.84 or 1 um is
* meant). The kit's nfet_01v8 bins at W = 0.84 and 1 um converge badly at ff, -40 C: a ladder
* transient there took 11 Newton iterations a time point against 4.6 with these fingers, the same
* drive (design notes, item 22).
* input inverter: bb = not B (minimum, loads the buf_2 lightly)
xi0n bb B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xi0p bb B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
* delay chain bb -> d1 -> d2 -> BD: L = 1 um slows each stage to about half a ns, so the
* chain outlasts the other side's turn-off (NOR or NAND plus two inverters) at every corner
xd1n d1 bb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1
xd1p d1 bb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1
xd2n d2 d1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1
xd2p d2 d1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1
xd3n BD d2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1
xd3p BD d2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1
* nh = NAND(B, BD): low only when B and its delayed copy are both high (series nfets 2x)
xn1a nh B x1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2
xn1b x1 BD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2
xp1a nh B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xp1b nh BD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
* VREFH gate: GH = not nh drives the MSB nfet (100/0.15, about 0.18 pF), GHB = not GH the MSB
* pfet (40/0.35, about 0.13 pF): edges near 1 ns at the MSB; the same cell serves every bit
xi1n GH nh VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=2
xi1p GH nh VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
xi2n GHB GH VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=2
xi2p GHB GH VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
* al = NOR(B, BD): high only when B and its delayed copy are both low (series pfets 4x)
xn2a al B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xn2b al BD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xp2a p2 B VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
xp2b al BD p2 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
* VREFL gate: two inverters, the last drives the MSB nfet (34/0.15, about 0.06 pF)
xi3n alb al VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xi3p alb al VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xi4n GL alb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=2
xi4p GL alb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
.ends wendac_ladder_bbm

.subckt wendac_ladder VDD VSS VREFH VREFL B7 B6 B5 B4 B3 B2 B1 B0 VLAD

* ---- bit 7 (MSB): switches sized for Ron <= 90 Ohm at ss_cold (37 Ohm VREFH, 25 Ohm VREFL)
xdrv7 VDD VSS B7 gh7 ghb7 gl7 wendac_ladder_bbm
* VREFH nfet: carries about 95% of the leg current at 0.8 V; sets Ron at VREFH
xsnh7 VREFH gh7 s7 VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 ad=29 as=29 pd=200.6 ps=200.6
* VREFH pfet: the complement; W*L near the nfet's so their gate charges roughly cancel
xsph7 VREFH ghb7 s7 VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.6 ps=80.6
* VREFL nfet: 1.3-1.5 V of drive; Ron near the middle of the VREFH side's range over corners
xsnl7 VREFL gl7 s7 VSS sky130_fd_pr__nfet_01v8 w=34 l=0.15 ad=9.86 as=9.86 pd=68.6 ps=68.6
* 2R leg (two units) and the series R to the next node
xr7a s7 m7 VSS sky130_fd_pr__res_high_po_2p85 l=262.13
xr7b m7 VLAD VSS sky130_fd_pr__res_high_po_2p85 l=262.13
xr7s VLAD n6 VSS sky130_fd_pr__res_high_po_2p85 l=262.13

* ---- bit 6: switches half of bit 7's
xdrv6 VDD VSS B6 gh6 ghb6 gl6 wendac_ladder_bbm
xsnh6 VREFH gh6 s6 VSS sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 ad=14.5 as=14.5 pd=100.6 ps=100.6
xsph6 VREFH ghb6 s6 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.6 ps=40.6
xsnl6 VREFL gl6 s6 VSS sky130_fd_pr__nfet_01v8 w=17 l=0.15 ad=4.93 as=4.93 pd=34.6 ps=34.6
xr6a s6 m6 VSS sky130_fd_pr__res_high_po_2p85 l=262.13
xr6b m6 n6 VSS sky130_fd_pr__res_high_po_2p85 l=262.13
xr6s n6 n5 VSS sky130_fd_pr__res_high_po_2p85 l=262.13

* ---- bit 5: a quarter
xdrv5 VDD VSS B5 gh5 ghb5 gl5 wendac_ladder_bbm
xsnh5 VREFH gh5 s5 VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=0.15 ad=7.25 as=7.25 pd=50.6 ps=50.6
xsph5 VREFH ghb5 s5 VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.6 ps=20.6
xsnl5 VREFL gl5 s5 VSS sky130_fd_pr__nfet_01v8 w=8.5 l=0.15 ad=2.465 as=2.465 pd=17.6 ps=17.6
xr5a s5 m5 VSS sky130_fd_pr__res_high_po_2p85 l=262.13
xr5b m5 n5 VSS sky130_fd_pr__res_high_po_2p85 l=262.13
xr5s n5 n4 VSS sky130_fd_pr__res_high_po_2p85 l=262.13

* ---- bit 4: an eighth
xdrv4 VDD VSS B4 gh4 ghb4 gl4 wendac_ladder_bbm
xsnh4 VREFH gh4 s4 VSS sky130_fd_pr__nfet_01v8_lvt w=12.5 l=0.15 ad=3.625 as=3.625 pd=25.6 ps=25.6
xsph4 VREFH ghb4 s4 VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.6 ps=10.6
xsnl4 VREFL gl4 s4 VSS sky130_fd_pr__nfet_01v8 w=4.25 l=0.15 ad=1.233 as=1.233 pd=9.08 ps=9.08
xr4a s4 m4 VSS sky130_fd_pr__res_high_po_2p85 l=262.13
xr4b m4 n4 VSS sky130_fd_pr__res_high_po_2p85 l=262.13
xr4s n4 n3 VSS sky130_fd_pr__res_high_po_2p85 l=262.13

* ---- bit 3: a sixteenth, the floor of the scaling (Ron about 16 Ron7, 0.5-1% of 2R)
xdrv3 VDD VSS B3 gh3 ghb3 gl3 wendac_ladder_bbm
xsnh3 VREFH gh3 s3 VSS sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.15 ad=1.813 as=1.813 pd=13.08 ps=13.08
xsph3 VREFH ghb3 s3 VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsnl3 VREFL gl3 s3 VSS sky130_fd_pr__nfet_01v8 w=2.125 l=0.15 ad=0.616 as=0.616 pd=4.83 ps=4.83
xr3a s3 m3 VSS sky130_fd_pr__res_high_po_2p85 l=262.13
xr3b m3 n3 VSS sky130_fd_pr__res_high_po_2p85 l=262.13
xr3s n3 n2 VSS sky130_fd_pr__res_high_po_2p85 l=262.13

* ---- bit 2: bit 3's switches
xdrv2 VDD VSS B2 gh2 ghb2 gl2 wendac_ladder_bbm
xsnh2 VREFH gh2 s2 VSS sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.15 ad=1.813 as=1.813 pd=13.08 ps=13.08
xsph2 VREFH ghb2 s2 VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsnl2 VREFL gl2 s2 VSS sky130_fd_pr__nfet_01v8 w=2.125 l=0.15 ad=0.616 as=0.616 pd=4.83 ps=4.83
xr2a s2 m2 VSS sky130_fd_pr__res_high_po_2p85 l=262.13
xr2b m2 n2 VSS sky130_fd_pr__res_high_po_2p85 l=262.13
xr2s n2 n1 VSS sky130_fd_pr__res_high_po_2p85 l=262.13

* ---- bit 1: bit 3's switches
xdrv1 VDD VSS B1 gh1 ghb1 gl1 wendac_ladder_bbm
xsnh1 VREFH gh1 s1 VSS sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.15 ad=1.813 as=1.813 pd=13.08 ps=13.08
xsph1 VREFH ghb1 s1 VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsnl1 VREFL gl1 s1 VSS sky130_fd_pr__nfet_01v8 w=2.125 l=0.15 ad=0.616 as=0.616 pd=4.83 ps=4.83
xr1a s1 m1 VSS sky130_fd_pr__res_high_po_2p85 l=262.13
xr1b m1 n1 VSS sky130_fd_pr__res_high_po_2p85 l=262.13
xr1s n1 n0 VSS sky130_fd_pr__res_high_po_2p85 l=262.13

* ---- bit 0 (LSB): bit 3's switches
xdrv0 VDD VSS B0 gh0 ghb0 gl0 wendac_ladder_bbm
xsnh0 VREFH gh0 s0 VSS sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.15 ad=1.813 as=1.813 pd=13.08 ps=13.08
xsph0 VREFH ghb0 s0 VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsnl0 VREFL gl0 s0 VSS sky130_fd_pr__nfet_01v8 w=2.125 l=0.15 ad=0.616 as=0.616 pd=4.83 ps=4.83
xr0a s0 m0 VSS sky130_fd_pr__res_high_po_2p85 l=262.13
xr0b m0 n0 VSS sky130_fd_pr__res_high_po_2p85 l=262.13

* ---- termination: 2R to VREFL through an always-on copy of bit 0's VREFL switch, so the
* termination leg carries the LSB leg's switch resistance
xsnt VREFL VDD st VSS sky130_fd_pr__nfet_01v8 w=2.125 l=0.15 ad=0.616 as=0.616 pd=4.83 ps=4.83
xrta st mt VSS sky130_fd_pr__res_high_po_2p85 l=262.13
xrtb mt n0 VSS sky130_fd_pr__res_high_po_2p85 l=262.13

.ends wendac_ladder
