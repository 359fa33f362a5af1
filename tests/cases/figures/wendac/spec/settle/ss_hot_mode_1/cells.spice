* The cells of bench settle
.subckt wendac_opamp VDD VSS INP INN OUT N1 PB
