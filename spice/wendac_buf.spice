* wendac_buf: the output buffer as wired, loop open (architecture, "Blocks and ports").
* Wiring only, no devices of its own (one marked wire load): the level that the stab and offset benches drive, with the
* inverting input INN as a port so that a bench can break the loop; the top ties INN to OUT.
* Included by the benches and by spice/wendac.spice, never listed as a cell.
.subckt wendac_buf VDD VSS IBIAS MQ EQ INP INN OUT
* IBIAS mirror scaled by MQ: PB for the tail and M6; its IREP output feeds the replica's diode
* node, which is VGZ
xbias VDD VSS IBIAS MQ EQ PB VGZ EQB HOLD wendac_bias
* stacked replica of M5 and Mz: VGZ, so that Rz tracks 1/gm5 in both modes
xrz VSS EQB HOLD N1 VGZ wendac_rzbias
* two-stage Miller op-amp: lvt pair M1/M2, lvt mirror M3/M4, lvt M5, pfet M6
xoa VDD VSS INP INN OUT N1 PB wendac_opamp
* Mz (triode, gate VGZ) in series with Cc from N1 to OUT, bottom plate on OUT
xcc VSS N1 OUT VGZ wendac_comp
* wire load, not a device: about 150 um of metal 2 from the ladder's MSB end to the edge of the
* drawn op-amp core; the core's own INP wiring (about 24 fF) is in its extracted netlist
cwire_inp INP VSS 20f
.ends wendac_buf
