* The register's outputs for a bench of the ladder or the buffer alone (Specification, "state before
* a measurement"): MQ, EQ and B7..B0 each through a sky130_fd_sc_hd__buf_2 on VDD, from the ideal
* nodes mq_i, eq_i and b7_i .. b0_i that the including deck drives (0 or vdd); vdrv is the drivers'
* own supply.
vdrv vdrv 0 {vdd}
xdmq mq_i 0 0 vdrv vdrv mq sky130_fd_sc_hd__buf_2
xdeq eq_i 0 0 vdrv vdrv eq_d sky130_fd_sc_hd__buf_2
xdb7 b7_i 0 0 vdrv vdrv b7 sky130_fd_sc_hd__buf_2
xdb6 b6_i 0 0 vdrv vdrv b6 sky130_fd_sc_hd__buf_2
xdb5 b5_i 0 0 vdrv vdrv b5 sky130_fd_sc_hd__buf_2
xdb4 b4_i 0 0 vdrv vdrv b4 sky130_fd_sc_hd__buf_2
xdb3 b3_i 0 0 vdrv vdrv b3 sky130_fd_sc_hd__buf_2
xdb2 b2_i 0 0 vdrv vdrv b2 sky130_fd_sc_hd__buf_2
xdb1 b1_i 0 0 vdrv vdrv b1 sky130_fd_sc_hd__buf_2
xdb0 b0_i 0 0 vdrv vdrv b0 sky130_fd_sc_hd__buf_2
