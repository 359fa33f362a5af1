* The whole macro under the specification's bench conditions (Specification, "Bench conditions and
* definitions"): VDD from the corner; VREFH 0.8 V and VREFL 0.2 V, each an ideal source behind its
* rated 30 Ohm; IBIAS 10 uA mirrored into the pin (ibias.inc); CLK, RST_N, MODE, EN and D7..D0
* each through a sky130_fd_sc_hd__buf_2 on VDD; load 10 pF || 20 kOhm from VOUT to VSS.
* The drivers and the IBIAS source have their own copies of VDD (vdrv, vibr), so that i(vvdd) is
* the macro's own supply current. The including deck drives the ideal nodes
* clk_i rst_i mode_i en_i d7_i .. d0_i (0 or vdd).
.include ../../spice/wendac.spice
vvdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vrefh_src refh_s 0 0.8
rrefh refh_s vrefh 30
vrefl_src refl_s 0 0.2
rrefl refl_s vrefl 30
.include ibias.inc
xdut vdd 0 vrefh vrefl ibias clk rst_n mode en d7 d6 d5 d4 d3 d2 d1 d0 vout wendac
cload vout 0 10p
rload vout 0 20k
xdclk clk_i 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_2
xdrst rst_i 0 0 vdrv vdrv rst_n sky130_fd_sc_hd__buf_2
xdmode mode_i 0 0 vdrv vdrv mode sky130_fd_sc_hd__buf_2
xden en_i 0 0 vdrv vdrv en sky130_fd_sc_hd__buf_2
xdd7 d7_i 0 0 vdrv vdrv d7 sky130_fd_sc_hd__buf_2
xdd6 d6_i 0 0 vdrv vdrv d6 sky130_fd_sc_hd__buf_2
xdd5 d5_i 0 0 vdrv vdrv d5 sky130_fd_sc_hd__buf_2
xdd4 d4_i 0 0 vdrv vdrv d4 sky130_fd_sc_hd__buf_2
xdd3 d3_i 0 0 vdrv vdrv d3 sky130_fd_sc_hd__buf_2
xdd2 d2_i 0 0 vdrv vdrv d2 sky130_fd_sc_hd__buf_2
xdd1 d1_i 0 0 vdrv vdrv d1 sky130_fd_sc_hd__buf_2
xdd0 d0_i 0 0 vdrv vdrv d0 sky130_fd_sc_hd__buf_2
