* The cells of bench offset
.subckt wendac_opamp VDD VSS INP INN OUT N1 PB
