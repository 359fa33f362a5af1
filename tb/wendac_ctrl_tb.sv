// wendac_ctrl_tb: self-checking testbench of the input register wendac_ctrl.
//
// Reference behaviour (architecture, "Blocks and ports" and "Modes beyond the specification":
// power-down): on CLK rising, EQ <= EN, MQ <= MODE and B <= D AND EN (each bit), so that B is
// 8'h00 whenever EQ is 0; RST_N low clears B to 8'h00, MQ to 0 and EQ to 0 (off) at once, without
// a clock edge. The bench drives the register as the macro's benches do (Specification, "Bench
// conditions"): the update clock at the fast mode's period of 250 ns, RST_N low for the first
// 100 ns, D, MODE and EN changed at the CLK falling edge. Its sequence:
//   1. power-up reset, with D = 8'hFF, MODE = 1 and EN = 1 waiting, checked before the first edge;
//   2. directed updates, EN high: 0x00, 0xFF, each D bit alone high and alone low (walking one
//      and walking zero, so that two bits swapped or tied show), 0x55, 0xAA, 0x7F to 0x80 and
//      back, MODE toggled on every other update;
//   3. resets in the middle: RST_N falling between edges (checked before the next edge), held
//      over clock edges with D, MODE and EN moving, released at a falling edge; RST_N falling at
//      a falling edge for one cycle; and reset with EN high: RST_N low over clock edges with
//      D = 8'hFF, MODE = 1 and EN = 1 waiting (EQ and B stay 0), the first edge after the
//      release loading them;
//   4. EN and MODE changed together at one edge, in all four directions (EN up with MODE up and
//      with MODE down, EN down with either), with the code at 8'hFF and with the code changing;
//   5. EN toggled while the codes change: on every update, every other, and held low over
//      several updates (B must stay 8'h00 while EQ is 0);
//   6. a seeded random sequence of N_RANDOM updates, EN low about one update in four, with a
//      reset now and then.
// After each rising edge (and each fall of RST_N) the outputs are compared with the expected
// values TCHECK later; before each rising edge they are compared with the values they must hold.
// Monitors count as failures: any change of the outputs that is not within TCHECK of a rising
// edge or of a fall of RST_N (D or EN passing straight through); an output changing twice after
// one edge (a glitch, as a gate after the flops could make when EN and the code change at one
// edge); and B not 8'h00 while EQ is 0, TINV after any change of either (so that outputs
// switching in one time step are not caught half-way). Every output must be seen both high and
// low after an update, or the bench did not exercise it.
//
// The same bench runs on the RTL and on the mapped netlist (defined GATE: the kit's cell models).
// It prints `vectors = N` and `failures = N` (with GATE: gate_vectors, gate_failures), then the
// line `wendac_ctrl_tb: done`; tb/run_logic.py fails a run that does not reach it.

`timescale 1ns / 1ps

module wendac_ctrl_tb;

  localparam real TCLK = 250.0;           // update clock, the fast mode's period (4 MHz)
  localparam real TCHECK = 20.0;          // outputs compared this long after an edge
  localparam real THOLD = 60.0;           // before a rising edge: outputs compared this long after the falling edge
  localparam real TINV = 0.1;             // B = 0 while EQ = 0, checked this long after a change
  localparam int N_RANDOM = 1200;         // random updates (at least 1,000)
  localparam int SEED = 32'h0DAC_0008;    // fixed seed of the random sequence
  localparam int MAX_REPORTS = 20;        // failure messages printed, at most

  logic       CLK = 1'b0;
  logic       RST_N;                      // X until the first statement: its fall to 0 is an event
  logic       MODE = 1'b1;
  logic       EN = 1'b1;
  logic [7:0] D = 8'hFF;
  wire  [7:0] B;
  wire        MQ;
  wire        EQ;

  wendac_ctrl dut (
      .CLK  (CLK),
      .RST_N(RST_N),
      .MODE (MODE),
      .EN   (EN),
      .D    (D),
      .B    (B),
      .MQ   (MQ),
      .EQ   (EQ)
  );

  // Clock: low for the first half period, rising at TCLK/2, 3 TCLK/2, ...
  always #(TCLK / 2.0) CLK = ~CLK;

  // Expected outputs, and the bookkeeping of the checks.
  logic [7:0] exp_b = 8'h00;
  logic       exp_mq = 1'b0;
  logic       exp_eq = 1'b0;
  int         vectors = 0;
  int         failures = 0;
  int         seed = SEED;
  logic [9:0] seen_high = '0;             // {EQ, MQ, B7..B0} seen high after an update
  logic [9:0] seen_low = '0;              // and low

  task automatic fail(input string what);
    failures++;
    if (failures <= MAX_REPORTS)
      $display("FAIL at %0t ps: %s: B = %h MQ = %b EQ = %b, expected B = %h MQ = %b EQ = %b",
               $time, what, B, MQ, EQ, exp_b, exp_mq, exp_eq);
  endtask

  // Compares the outputs with the expected values; an update's check counts as a vector.
  task automatic check(input string what, input bit is_vector);
    if (B !== exp_b || MQ !== exp_mq || EQ !== exp_eq) fail(what);
    if (is_vector) begin
      vectors++;
      seen_high |= {exp_eq, exp_mq, exp_b};
      seen_low  |= ~{exp_eq, exp_mq, exp_b};
    end
  endtask

  // The reference model of one rising edge with RST_N high.
  task automatic load(input logic [7:0] code, input logic mode, input logic en);
    exp_b = code & {8{en}};
    exp_mq = mode;
    exp_eq = en;
  endtask

  task automatic clear;
    exp_b = 8'h00;
    exp_mq = 1'b0;
    exp_eq = 1'b0;
  endtask

  // One clock cycle: RST_N, D, MODE and EN set at the falling edge, the outputs checked before the
  // rising edge (held, or cleared by RST_N) and after it (loaded, or still cleared).
  task automatic cycle(input logic rst_n, input logic [7:0] code, input logic mode, input logic en);
    @(negedge CLK);
    RST_N = rst_n;
    D = code;
    MODE = mode;
    EN = en;
    if (!rst_n) clear();
    #(THOLD);
    check(rst_n ? "outputs before the next edge" : "RST_N low at the falling edge did not clear", 1'b0);
    @(posedge CLK);
    if (rst_n) load(code, mode, en);
    #(TCHECK);
    check(rst_n ? "update" : "update under reset", 1'b1);
  endtask

  task automatic update(input logic [7:0] code, input logic mode, input logic en);
    cycle(1'b1, code, mode, en);
  endtask

  // RST_N falls between edges, delay_ns after a rising edge, and clears the outputs at once;
  // it stays low over `cycles` updates with D and MODE moving and EN random (or held high with
  // en_high), and is released at a falling edge together with the first update after it.
  task automatic reset_between_edges(input real delay_ns, input int cycles, input bit en_high);
    @(posedge CLK);
    #(delay_ns);
    RST_N = 1'b0;
    clear();
    #(TCHECK);
    check("RST_N low between edges did not clear", 1'b1);
    repeat (cycles)
      cycle(1'b0, 8'($random(seed)), 1'($random(seed)), en_high ? 1'b1 : 1'($random(seed)));
  endtask

  // Monitor: the outputs may change only within TCHECK of a rising CLK or a falling RST_N.
  realtime t_clk = -1.0e9, t_rst = -1.0e9;
  always @(posedge CLK) t_clk = $realtime;
  always @(negedge RST_N) t_rst = $realtime;
  always @(B or MQ or EQ) begin
    if ($realtime - t_clk > TCHECK && $realtime - t_rst > TCHECK) fail("output changed away from an edge");
  end

  function automatic string out_name(input int k);
    if (k == 9) return "EQ";
    if (k == 8) return "MQ";
    return $sformatf("B%0d", k);
  endfunction

  // Monitor: each output changes at most once after a rising CLK or a falling RST_N (no glitch).
  logic [9:0] out_last = 'x;
  logic [9:0] out_changed = '0;
  always @(posedge CLK or negedge RST_N) out_changed = '0;
  always @(B or MQ or EQ) begin : glitch
    logic [9:0] now;
    now = {EQ, MQ, B};
    for (int k = 0; k < 10; k++)
      if (now[k] !== out_last[k]) begin
        if (out_changed[k]) fail($sformatf("output %s changed twice after one edge (a glitch)",
                                           out_name(k)));
        out_changed[k] = 1'b1;
      end
    out_last = now;
  end

  // Monitor: B is 8'h00 whenever EQ is 0, read TINV after any change of either.
  always @(B or EQ) begin
    #(TINV);
    if (EQ === 1'b0 && B !== 8'h00) fail("B not 8'h00 while EQ is 0");
  end

  initial begin : stimulus
    int i;
    logic [7:0] code;

    // 1. Power-up: RST_N low for the first 100 ns, with 8'hFF, fast mode and EN high waiting on
    //    the inputs; the outputs are cleared before the first rising edge (at 125 ns). RST_N falls
    //    10 ps after time 0, so that every process already waits for the edge.
    #(0.01);
    RST_N = 1'b0;
    #(50.0);
    check("power-up reset did not clear", 1'b1);
    #(50.0 - 0.01);
    RST_N = 1'b1;
    @(posedge CLK);
    load(8'hFF, 1'b1, 1'b1);
    #(TCHECK);
    check("first update after power-up", 1'b1);

    // 2. Directed updates, EN high.
    update(8'h00, 1'b0, 1'b1);
    update(8'hFF, 1'b1, 1'b1);
    update(8'h00, 1'b1, 1'b1);
    update(8'hFF, 1'b0, 1'b1);
    for (i = 0; i < 8; i++) update(8'h01 << i, i[0], 1'b1);      // walking one
    for (i = 0; i < 8; i++) update(~(8'h01 << i), ~i[0], 1'b1);  // walking zero
    update(8'h55, 1'b0, 1'b1);
    update(8'hAA, 1'b1, 1'b1);
    update(8'h7F, 1'b0, 1'b1);
    update(8'h80, 1'b1, 1'b1);
    update(8'h7F, 1'b1, 1'b1);
    update(8'h80, 1'b0, 1'b1);

    // 3. Resets in the middle of the sequence.
    update(8'hFF, 1'b1, 1'b1);
    reset_between_edges(60.0, 3, 1'b0);     // cleared from 0xFF/fast/on, held over three edges
    update(8'hC3, 1'b1, 1'b1);              // released at the falling edge, loads at the next
    update(8'hA5, 1'b0, 1'b1);
    cycle(1'b0, 8'h5A, 1'b1, 1'b1);         // RST_N low at a falling edge, for one cycle
    update(8'h3C, 1'b1, 1'b1);
    // Reset with EN high: EQ and B stay 0 over the edges while RST_N is low, with 0xFF, fast
    // mode and EN high waiting; the first edge after the release loads them.
    cycle(1'b0, 8'hFF, 1'b1, 1'b1);
    cycle(1'b0, 8'hFF, 1'b1, 1'b1);
    cycle(1'b0, 8'hFF, 1'b1, 1'b1);
    update(8'hFF, 1'b1, 1'b1);
    reset_between_edges(60.0, 2, 1'b1);     // from 0xFF/fast/on, held over two edges, EN high
    update(8'hE7, 1'b0, 1'b1);
    update(8'h18, 1'b1, 1'b0);              // and off again

    // 4. EN and MODE changed together at one edge, in both directions of each.
    update(8'hFF, 1'b0, 1'b0);              // off, slow
    update(8'hFF, 1'b1, 1'b1);              // EN up, MODE up: B 0x00 to 0xFF
    update(8'hFF, 1'b0, 1'b0);              // EN down, MODE down: B 0xFF to 0x00
    update(8'hFF, 1'b1, 1'b0);              // off, fast
    update(8'hFF, 1'b0, 1'b1);              // EN up, MODE down
    update(8'hFF, 1'b1, 1'b0);              // EN down, MODE up
    update(8'h00, 1'b0, 1'b0);
    update(8'hA5, 1'b1, 1'b1);              // EN and MODE up, code changing
    update(8'h5A, 1'b0, 1'b0);              // EN and MODE down, code changing
    update(8'h0F, 1'b1, 1'b0);
    update(8'hF0, 1'b0, 1'b1);              // EN up, MODE down, code changing
    update(8'h3C, 1'b1, 1'b0);              // EN down, MODE up, code changing

    // 5. EN toggled while the codes change: every update, every other update, then held low
    //    over several updates.
    for (i = 0; i < 16; i++) update(8'($random(seed)), 1'($random(seed)), i[0]);
    for (i = 0; i < 8; i++) update(8'h01 << i, i[0], i[1]);
    for (i = 0; i < 8; i++) update(~(8'h01 << i), i[1], ~i[1]);
    for (i = 0; i < 6; i++) update(8'($random(seed)), 1'($random(seed)), 1'b0);
    update(8'hFF, 1'b1, 1'b1);

    // 6. Seeded random updates, EN low about one update in four, with RST_N low at a falling
    //    edge about one update in 64 and falling between edges about one in 64.
    for (i = 0; i < N_RANDOM; i++) begin
      code = 8'($random(seed));
      case ($unsigned($random(seed)) % 64)
        0: cycle(1'b0, code, 1'($random(seed)), 1'($random(seed)));
        1: reset_between_edges(1.0 + ($unsigned($random(seed)) % 200), 1, 1'b0);
        default: update(code, 1'($random(seed)), ($unsigned($random(seed)) % 4) != 0);
      endcase
    end
    update(8'h00, 1'b0, 1'b0);

    // Every output seen high and low after an update.
    for (i = 0; i < 10; i++)
      if (!(seen_high[i] && seen_low[i])) begin
        failures++;
        $display("FAIL: output %s never %s after an update", out_name(i), seen_high[i] ? "low" : "high");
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
