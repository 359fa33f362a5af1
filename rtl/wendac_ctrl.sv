// wendac_ctrl: input register of the wendac DAC macro.
//
// On each rising edge of CLK the enable EN is loaded into EQ, which powers the macro up (1) or
// down (0); MODE is loaded into MQ, which sets the buffer's bias (1: fast mode, 0: slow,
// low-current mode); and the code D[7:0] ANDed with EN, bit by bit, is loaded into B[7:0], which
// drives the R-2R ladder's switch drivers. The code at the ladder is so the register's code ANDed
// with EQ: a powered-down ladder sits at 8'h00. RST_N low clears B to 8'h00, MQ to 0 (slow mode)
// and EQ to 0 (off, as an MCU's DAC is after reset) at once, without waiting for CLK
// (asynchronous reset, synchronous release by the chip's reset logic).
// Ten reset flip-flops, with the AND taken at the B flops' D inputs and no gate after any flop,
// so every output changes together, one clock-to-Q after the edge, with no logic glitches on the
// ladder, also when EN and the code change at one edge.

module wendac_ctrl (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       MODE,
    input  logic       EN,
    input  logic [7:0] D,
    output logic [7:0] B,
    output logic       MQ,
    output logic       EQ
);

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      B  <= 8'h00;
      MQ <= 1'b0;
      EQ <= 1'b0;
    end else begin
      B  <= D & {8{EN}};
      MQ <= MODE;
      EQ <= EN;
    end
  end

endmodule
