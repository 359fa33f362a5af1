wendac comp_cap: Cc of wendac_comp from its current (architecture, budgets: Cc = 3 pF)
* wendac_comp alone, Mz fully on (VGZ at vdd), N1 and OUT at 0.5 V; an AC source on N1, OUT at AC
* ground. With Z = v(n1)/i(vout) at 100 kHz, Cc = -1/(w Im Z) exactly; Re Z is Rz (1 + Cx/Cc),
* Cx the load of X to ground, with 1/(w Cc) near 530 kOhm against Rz of tens of Ohm (Mz fully on).
* Prints cc_pf and rz_ohm (state); none if the analysis fails.
vvdd vdd 0 {vdd}
vvgz vgz 0 {vdd}
vn1 n1 0 dc 0.5 ac 1
vout out 0 dc 0.5
xc 0 n1 out vgz wendac_comp
.control
* made before the analysis, so that they outlive its plot
let ok = 0
let cc_pf = 0
let rz_ohm = 0
ac lin 1 100k 100k
let ok = length(frequency) eq 1
if ok
  let z = v(n1) / i(vout)
  let cc_pf = -1e12 / (2 * pi * real(frequency) * imag(z))
  let rz_ohm = real(z)
  echo "cc_pf = $&cc_pf"
  echo "rz_ohm = $&rz_ohm"
else
  echo "comp_cap: no AC analysis; no figure printed"
end
.endc
.end
