* The cells of bench settle
* wendac_opamp, extracted by Magic
.subckt wendac_opamp VDD VSS INP INN OUT N1 PB
* wendac_comp, extracted by the project
.subckt wendac_comp VSS N1 OUT VGZ
.ends
* wendac_ladder, extracted by the project
.subckt wendac_ladder VDD VSS VREFH VREFL B7 B6 B5 B4 B3 B2 B1 B0 VLAD
.ends
