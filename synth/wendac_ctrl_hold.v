// wendac_ctrl as mapped: the register of rtl/wendac_ctrl.sv (read under the name wendac_ctrl_reg
// by synth/wendac_ctrl.ys) behind one delay cell on each D bit and on MODE. Hand-written
// structure, read by the synthesis script only; the testbench's RTL run uses rtl/wendac_ctrl.sv.
//
// Why the delay cells: D and MODE change at the CLK falling edge (Specification, "Bench
// conditions"; a chip's bus updates them there). CLK fans out to nine flops and each D bit to one,
// so at the flops' pins D moves slightly ahead of CLK. At ff, -40 C the kit's dfrtp_1 then let
// the new D run through its master and its still-open slave at the falling edge, and B took the
// next code half a period early (the dac bench at ff_cold, both modes; design notes, item 36).
// sky130_fd_sc_hd__dlygate4sd3_1, the kit's hold-fix delay cell, holds D back by about 0.35 ns at
// ff, -40 C, 1.95 V and 0.5 ns at tt (the kit's Liberty, lightest load), more than that race,
// and far less than the half period (125 ns in fast mode) that D has before the rising edge that
// loads it.
module wendac_ctrl (
    input  CLK,
    input  RST_N,
    input  MODE,
    input  [7:0] D,
    output [7:0] B,
    output MQ
);
  wire [7:0] d_dly;
  wire       mode_dly;

  sky130_fd_sc_hd__dlygate4sd3_1 dly_d0   (.A(D[0]), .X(d_dly[0]));
  sky130_fd_sc_hd__dlygate4sd3_1 dly_d1   (.A(D[1]), .X(d_dly[1]));
  sky130_fd_sc_hd__dlygate4sd3_1 dly_d2   (.A(D[2]), .X(d_dly[2]));
  sky130_fd_sc_hd__dlygate4sd3_1 dly_d3   (.A(D[3]), .X(d_dly[3]));
  sky130_fd_sc_hd__dlygate4sd3_1 dly_d4   (.A(D[4]), .X(d_dly[4]));
  sky130_fd_sc_hd__dlygate4sd3_1 dly_d5   (.A(D[5]), .X(d_dly[5]));
  sky130_fd_sc_hd__dlygate4sd3_1 dly_d6   (.A(D[6]), .X(d_dly[6]));
  sky130_fd_sc_hd__dlygate4sd3_1 dly_d7   (.A(D[7]), .X(d_dly[7]));
  sky130_fd_sc_hd__dlygate4sd3_1 dly_mode (.A(MODE), .X(mode_dly));

  wendac_ctrl_reg u_reg (
      .CLK  (CLK),
      .RST_N(RST_N),
      .MODE (mode_dly),
      .D    (d_dly),
      .B    (B),
      .MQ   (MQ)
  );
endmodule
