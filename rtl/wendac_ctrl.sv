// wendac_ctrl: input register of the wendac DAC macro.
//
// On each rising edge of CLK the code D[7:0] is loaded into B[7:0], which drives the R-2R
// ladder's switch drivers, and MODE is loaded into MQ, which sets the buffer's bias (1: fast
// mode, 0: slow, low-current mode). RST_N low clears B to 8'h00 and MQ to 0 (slow mode) at once,
// without waiting for CLK (asynchronous reset, synchronous release by the chip's reset logic).
// Nine reset flip-flops and nothing else, so every output changes together, one clock-to-Q
// after the edge, with no logic glitches on the ladder.

module wendac_ctrl (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       MODE,
    input  logic [7:0] D,
    output logic [7:0] B,
    output logic       MQ
);

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      B  <= 8'h00;
      MQ <= 1'b0;
    end else begin
      B  <= D;
      MQ <= MODE;
    end
  end

endmodule
