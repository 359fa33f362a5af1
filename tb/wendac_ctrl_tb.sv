// wendac_ctrl_tb: self-checking testbench of the input register wendac_ctrl.
//
// Reference behaviour (architecture, "Blocks and ports"): on CLK rising, B <= D and MQ <= MODE;
// RST_N low clears B to 8'h00 and MQ to 0 at once, without a clock edge. The bench drives the
// register as the macro's benches do (Specification, "Bench conditions"): the update clock at the
// fast mode's period of 250 ns, RST_N low for the first 100 ns, D and MODE changed at the CLK
// falling edge. Its sequence:
//   1. power-up reset, with D = 8'hFF and MODE = 1 waiting, checked before the first edge;
//   2. directed updates: 0x00, 0xFF, each D bit alone high and alone low (walking one and walking
//      zero, so that two bits swapped or tied show), 0x55, 0xAA, 0x7F to 0x80 and back, MODE
//      toggled on every other update;
//   3. resets in the middle: RST_N falling between edges (checked before the next edge), held
//      over clock edges with D and MODE moving, released at a falling edge; and RST_N falling at
//      a falling edge for one cycle;
//   4. a seeded random sequence of N_RANDOM updates, with a reset now and then.
// After each rising edge (and each fall of RST_N) the outputs are compared with the expected
// values TCHECK later; before each rising edge they are compared with the values they must hold.
// A monitor counts any change of the outputs that is not within TCHECK of a rising edge or of a
// fall of RST_N (a glitch, or D passing straight through). Every output must be seen both high
// and low after an update, or the bench did not exercise it.
//
// The same bench runs on the RTL and on the mapped netlist (defined GATE: the kit's cell models).
// It prints `vectors = N` and `failures = N` (with GATE: gate_vectors, gate_failures), then the
// line `wendac_ctrl_tb: done`; tb/run_logic.py fails a run that does not reach it.

`timescale 1ns / 1ps

module wendac_ctrl_tb;

  localparam real TCLK = 250.0;           // update clock, the fast mode's period (4 MHz)
  localparam real TCHECK = 20.0;          // outputs compared this long after an edge
  localparam real THOLD = 60.0;           // before a rising edge: outputs compared this long after the falling edge
  localparam int N_RANDOM = 1200;         // random updates (at least 1,000)
  localparam int SEED = 32'h0DAC_0008;    // fixed seed of the random sequence
  localparam int MAX_REPORTS = 20;        // failure messages printed, at most

  logic       CLK = 1'b0;
  logic       RST_N;                      // X until the first statement: its fall to 0 is an event
  logic       MODE = 1'b1;
  logic [7:0] D = 8'hFF;
  wire  [7:0] B;
  wire        MQ;

  wendac_ctrl dut (
      .CLK  (CLK),
      .RST_N(RST_N),
      .MODE (MODE),
      .D    (D),
      .B    (B),
      .MQ   (MQ)
  );

  // Clock: low for the first half period, rising at TCLK/2, 3 TCLK/2, ...
  always #(TCLK / 2.0) CLK = ~CLK;

  // Expected outputs, and the bookkeeping of the checks.
  logic [7:0] exp_b = 8'h00;
  logic       exp_mq = 1'b0;
  int         vectors = 0;
  int         failures = 0;
  int         seed = SEED;
  logic [8:0] seen_high = '0;             // {MQ, B7..B0} seen high after an update
  logic [8:0] seen_low = '0;              // and low

  task automatic fail(input string what);
    failures++;
    if (failures <= MAX_REPORTS)
      $display("FAIL at %0t ps: %s: B = %h MQ = %b, expected B = %h MQ = %b", $time, what, B, MQ,
               exp_b, exp_mq);
  endtask

  // Compares the outputs with the expected values; an update's check counts as a vector.
  task automatic check(input string what, input bit is_vector);
    if (B !== exp_b || MQ !== exp_mq) fail(what);
    if (is_vector) begin
      vectors++;
      seen_high |= {exp_mq, exp_b};
      seen_low  |= ~{exp_mq, exp_b};
    end
  endtask

  // One clock cycle: RST_N, D and MODE set at the falling edge, the outputs checked before the
  // rising edge (held, or cleared by RST_N) and after it (loaded, or still cleared).
  task automatic cycle(input logic rst_n, input logic [7:0] code, input logic mode);
    @(negedge CLK);
    RST_N = rst_n;
    D = code;
    MODE = mode;
    if (!rst_n) begin
      exp_b = 8'h00;
      exp_mq = 1'b0;
    end
    #(THOLD);
    check(rst_n ? "outputs before the next edge" : "RST_N low at the falling edge did not clear", 1'b0);
    @(posedge CLK);
    if (rst_n) begin
      exp_b = code;
      exp_mq = mode;
    end
    #(TCHECK);
    check(rst_n ? "update" : "update under reset", 1'b1);
  endtask

  task automatic update(input logic [7:0] code, input logic mode);
    cycle(1'b1, code, mode);
  endtask

  // RST_N falls between edges, delay_ns after a rising edge, and clears the outputs at once;
  // it stays low over `cycles` updates with D and MODE moving, and is released at a falling edge
  // together with the first update after it.
  task automatic reset_between_edges(input real delay_ns, input int cycles);
    @(posedge CLK);
    #(delay_ns);
    RST_N = 1'b0;
    exp_b = 8'h00;
    exp_mq = 1'b0;
    #(TCHECK);
    check("RST_N low between edges did not clear", 1'b1);
    repeat (cycles) cycle(1'b0, 8'($random(seed)), 1'($random(seed)));
  endtask

  // Monitor: the outputs may change only within TCHECK of a rising CLK or a falling RST_N.
  realtime t_clk = -1.0e9, t_rst = -1.0e9;
  always @(posedge CLK) t_clk = $realtime;
  always @(negedge RST_N) t_rst = $realtime;
  always @(B or MQ) begin
    if ($realtime - t_clk > TCHECK && $realtime - t_rst > TCHECK) fail("output changed away from an edge");
  end

  initial begin : stimulus
    int i;
    logic [7:0] code;

    // 1. Power-up: RST_N low for the first 100 ns, with 8'hFF and fast mode waiting on the inputs;
    //    the outputs are cleared before the first rising edge (at 125 ns). RST_N falls 10 ps
    //    after time 0, so that every process already waits for the edge.
    #(0.01);
    RST_N = 1'b0;
    #(50.0);
    check("power-up reset did not clear", 1'b1);
    #(50.0 - 0.01);
    RST_N = 1'b1;
    @(posedge CLK);
    exp_b = 8'hFF;
    exp_mq = 1'b1;
    #(TCHECK);
    check("first update after power-up", 1'b1);

    // 2. Directed updates.
    update(8'h00, 1'b0);
    update(8'hFF, 1'b1);
    update(8'h00, 1'b1);
    update(8'hFF, 1'b0);
    for (i = 0; i < 8; i++) update(8'h01 << i, i[0]);      // walking one
    for (i = 0; i < 8; i++) update(~(8'h01 << i), ~i[0]);  // walking zero
    update(8'h55, 1'b0);
    update(8'hAA, 1'b1);
    update(8'h7F, 1'b0);
    update(8'h80, 1'b1);
    update(8'h7F, 1'b1);
    update(8'h80, 1'b0);

    // 3. Resets in the middle of the sequence.
    update(8'hFF, 1'b1);
    reset_between_edges(60.0, 3);           // cleared from 0xFF/fast, held over three edges
    update(8'hC3, 1'b1);                    // released at the falling edge, loads at the next
    update(8'hA5, 1'b0);
    cycle(1'b0, 8'h5A, 1'b1);               // RST_N low at a falling edge, for one cycle
    update(8'h3C, 1'b1);

    // 4. Seeded random updates, with RST_N low at a falling edge about one update in 64 and
    //    falling between edges about one in 64.
    for (i = 0; i < N_RANDOM; i++) begin
      code = 8'($random(seed));
      case ($unsigned($random(seed)) % 64)
        0: cycle(1'b0, code, 1'($random(seed)));
        1: reset_between_edges(1.0 + ($unsigned($random(seed)) % 200), 1);
        default: update(code, 1'($random(seed)));
      endcase
    end
    update(8'h00, 1'b0);

    // Every output seen high and low after an update.
    for (i = 0; i < 9; i++)
      if (!(seen_high[i] && seen_low[i])) begin
        failures++;
        if (i == 8) $display("FAIL: output MQ never %s after an update", seen_high[i] ? "low" : "high");
        else $display("FAIL: output B%0d never %s after an update", i, seen_high[i] ? "low" : "high");
      end

`ifdef GATE
    $display("gate_vectors = %0d", vectors);
    $display("gate_failures = %0d", failures);
`else
    $display("vectors = %0d", vectors);
    $display("failures = %0d", failures);
`endif
    $display("wendac_ctrl_tb: done");
    $finish;
  end

endmodule
