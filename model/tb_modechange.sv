// Mode-change bench of the model, as benches/modechange.sp: reset for the first 100 ns; EN, code
// 0x80 and MODE high clocked in at t1 = 200 ns (the wake-up, over within 1 us); MODE low clocked in at t2 = t1 + tw (fast to slow),
// high again at t3 = t1 + 2 tw (slow to fast), tw = 6 us; D and MODE change at CLK falling edges.
// VOUT is written to modechange.txt ("time_ns volts") at each change and at the end.
`timescale 1ns/1ps
module tb_modechange;
    parameter real STEP_NS = 0.1;
    parameter real TOL = 10.0e-6;
    localparam real TW = 6000.0;
    localparam real T1 = 200.0;
    reg clk = 1'b0, rst_n = 1'b0, mode = 1'b1, en = 1'b1;
    reg [7:0] d = 8'h80;
    real vrefh = 0.8, vrefl = 0.2, vout;
    integer f;
    wendac #(.STEP_NS(STEP_NS), .TOL(TOL)) dut (.CLK(clk), .RST_N(rst_n), .MODE(mode), .EN(en), .D(d),
                                                .VREFH(vrefh), .VREFL(vrefl), .VOUT(vout));
    initial begin
        f = $fopen("modechange.txt", "w");
        log.start(f);
        #100 rst_n = 1'b1;
        #(T1 - 100.0);
        repeat (3) begin
            clk = 1'b1;
            #(TW / 2.0) clk = 1'b0;
            mode = ~mode;
            #(TW / 2.0);
        end
        log.stop;
        $finish;
    end
    vout_log log (.vout(vout));
endmodule
