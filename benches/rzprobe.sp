wendac rzprobe: Rz x gm5 at the buffer's operating points, from device probes (schematic only)
* The nulling resistor's tracking (finding R2): Rz = 1/gds of Mz (wendac_comp) at its operating
* point, times gm of M5 (wendac_opamp), in unity gain with the ladder at INP, references at the
* output level (0.2, 0.5, 0.8 V) as in the stab bench. It reads devices of the op-amp core, whose
* extracted netlist renumbers them, so it runs only on the schematics:
*   signoff sim signoff/wendac.toml rzprobe --schematic --corner CORNER   (make rzprobe)
* and no row reads it. State: prints v_mq and v_eq.
.param mode=1
.param en=1
.include ../spice/wendac_buf.spice
.include inc/level.inc
xbuf vdd 0 ibias mq eq_d vlad out out wendac_buf
cl out 0 10p
rl out 0 20k
.control
foreach lev 0.2 0.5 0.8
  alter vlev_h dc = $lev
  alter vlev_l dc = $lev
  op
  let rzg = @m.xbuf.xoa.xm5.msky130_fd_pr__nfet_01v8_lvt[gm] / @m.xbuf.xcc.xmz.msky130_fd_pr__nfet_01v8_lvt[gds]
  let vq = v(mq)
  let ve = v(eq_d)
  echo "level $lev V: Rz*gm5 $&rzg"
  echo "rz_gm5 = $&rzg"
end
echo "v_mq = $&vq"
echo "v_eq = $&ve"
.endc
.end
