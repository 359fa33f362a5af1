// Hold bench of the model: reset for the first 100 ns, EN, MODE and CODE clocked in on the CLK
// rising edge at 200 ns (the wake-up), then CLK held for HOLD_US at the rated references. VOUT is written to
// hold.txt (time_ns volts) at each change and at the end; the run's CPU time is the model's cost
// over a held code.
`timescale 1ns/1ps
module tb_hold;
    parameter integer MODE_FAST = 1;
    parameter real STEP_NS = 0.1;
    parameter real TOL = 10.0e-6;
    parameter integer CODE = 128;
    parameter real HOLD_US = 100.0;
    reg clk = 1'b0, rst_n = 1'b0, mode = (MODE_FAST != 0), en = 1'b1;
    reg [7:0] d = CODE;
    real vrefh = 0.8, vrefl = 0.2, vout;
    integer f;
    wendac #(.STEP_NS(STEP_NS), .TOL(TOL)) dut (.CLK(clk), .RST_N(rst_n), .MODE(mode), .EN(en), .D(d),
                                                .VREFH(vrefh), .VREFL(vrefl), .VOUT(vout));
    initial begin
        f = $fopen("hold.txt", "w");
        log.start(f);
        #100 rst_n = 1'b1;
        #100 clk = 1'b1;
        #100 clk = 1'b0;
        #(HOLD_US * 1000.0 - 100.0);
        $display("hold mode=%0d step_ns=%g code=%0d hold_us=%g vout=%.9f", MODE_FAST, STEP_NS, CODE,
                 HOLD_US, vout);
        log.stop;
        $finish;
    end
    vout_log log (.vout(vout));
endmodule
