* wendac: the whole macro (architecture, "Block diagram"). Wiring only: the register clocks the code
* and the mode in, the ladder turns the code into VLAD, the buffer drives VOUT in unity gain (INN
* tied to VOUT here). Included by the benches of the whole macro, never listed as a cell.
.include wendac_buf.spice
.subckt wendac VDD VSS VREFH VREFL IBIAS CLK RST_N MODE EN D7 D6 D5 D4 D3 D2 D1 D0 VOUT
* on CLK rising B <= D, MQ <= MODE; RST_N low clears both (slow mode, code 0x00)
xctrl VDD VSS CLK RST_N MODE EN D7 D6 D5 D4 D3 D2 D1 D0 B7 B6 B5 B4 B3 B2 B1 B0 MQ EQ wendac_ctrl
* R-2R ladder with its switches and break-before-make drivers; only DC path VREFH to VREFL
xlad VDD VSS VREFH VREFL B7 B6 B5 B4 B3 B2 B1 B0 VLAD wendac_ladder
* unity-gain buffer: INN and OUT both on VOUT
xbuf VDD VSS IBIAS MQ EQ VLAD VOUT VOUT wendac_buf
.ends wendac
