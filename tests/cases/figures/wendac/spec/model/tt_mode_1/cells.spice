* The cells of bench model
* wendac_opamp, extracted by Magic
.subckt wendac_opamp VDD VSS INP INN OUT N1 PB
