* wendac_comp: Miller compensation of the wendac op-amp, N1 -> Mz -> X -> Cc -> OUT.
* Mz is a nfet_01v8_lvt in triode (Vds = 0 at DC) whose gate VGZ comes from wendac_rzbias, so
* that Rz = m/gm5 with m about 1.3 (slow) to 2.0 (fast) at VOUT = 0.5 V: it removes the
* right-half-plane zero gm5/Cc in both modes.
.subckt wendac_comp VSS N1 OUT VGZ
* Mz: k = 17 fingers of M5's finger (w=14 l=0.6), the size of the replica Mzr, at Mzr's VGS (its
* source sits at V(N1) = V(M5R), so body effects match). At M5's current density its channel
* conductance is about k*n*gm(Mzr), so Rz*gm5 ~ (I5/IREP)/(n*k): k = 17 sets m near 2.0 fast and
* 1.3 slow at mid-range. m moves 0.8 to 2.5 over modes, 0.2 to 0.8 V and corners: M5 carries
* I6 less the load current, the replica I6/30, so m falls with VOUT. m= is fine here.
* Junction areas of one unfolded stripe a finger (0.29 um of diffusion): about 0.1 pF on N1 and on X;
* the drawn block shares its strips (63 um^2 a side, extracted)
xmz  N1  VGZ X   VSS sky130_fd_pr__nfet_01v8_lvt w=14 l=0.6 m=17 ad=4.06 as=4.06 pd=28.58 ps=28.58
* Cc = 3.0 pF (budget, one capacitor for both modes) as two units of 27.24 x 27.24 um, within the
* kit's 30 um a side: its model gives 2 fF/um^2 over (w + 0.15 um)^2 (the edge in the 0.15 um),
* 1.500 pF a unit at tt; bottom plates (c1, second port) on the low-impedance OUT, top plates on X
xcc1 X   OUT sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
xcc2 X   OUT sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
.ends wendac_comp
