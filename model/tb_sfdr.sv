// SFDR bench of the model (Specification, "SFDR"): a full-scale sine of M cycles in N updates at
// the fast mode's rate of 4 MHz (M prime, so the record is coherent and every code phase differs;
// N = 512, M = 13 gives 101.6 kHz), code(n) = round(127.5 + 127.5 sin(2 pi M n / N)), loaded on
// CLK rising, D changed at CLK falling edges, MODE and EN high (EN clocked in with the first code).
// After 16 updates (4 us, past the wake-up's bound of 1 us) for the model to leave its reset state, VOUT is written to sfdr.txt ("time_ns volts") at each change for N periods
// and at their end; the model bench takes its spectrum from 16 samples an update period.
`timescale 1ns/1ps
module tb_sfdr;
    parameter integer N = 512;
    parameter integer M = 13;
    parameter real STEP_NS = 0.2;
    parameter real TOL = 10.0e-6;
    localparam real TCLK = 250.0;
    localparam integer LEAD = 16;
    localparam integer OS = 16;
    reg clk = 1'b0, rst_n = 1'b0, mode = 1'b1, en = 1'b1;
    reg [7:0] d = 8'h00;
    real vrefh = 0.8, vrefl = 0.2, vout;
    integer f, k;
    wendac #(.STEP_NS(STEP_NS), .TOL(TOL)) dut (.CLK(clk), .RST_N(rst_n), .MODE(mode), .EN(en), .D(d),
                                                .VREFH(vrefh), .VREFL(vrefl), .VOUT(vout));
    function automatic [7:0] code(input integer n);
        real x;
        x = 127.5 + 127.5 * $sin(2.0 * 3.14159265358979323846 * M * n / N);
        code = $rtoi(x + 0.5);
    endfunction
    initial begin
        f = $fopen("sfdr.txt", "w");
        d = code(0);
        #100 rst_n = 1'b1;
        #100;
        for (k = 0; k < LEAD + N + 1; k = k + 1) begin
            clk = 1'b1;
            #(TCLK / 2.0) clk = 1'b0;
            d = code(k + 1);
            #(TCLK / 2.0);
        end
    end
    // the record: N update periods from the end of the lead
    initial begin
        #(200.0 + LEAD * TCLK);
        log.start(f);
        #(N * TCLK);
        log.stop;
        $finish;
    end
    vout_log log (.vout(vout));
endmodule
