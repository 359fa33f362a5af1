// the model on benches/glitch.sp's clocking: reset for the first 100 ns; EN, the other MODE and
// 0x7F clocked in at t1 = 200 ns (the wake-up, in the other mode: t2 is that mode's wake bound
// later, 3 us slow, 1 us fast), this MODE at t2 (the code held), 0x80 at t3 (carry up) and 0x7F at
// t4 (carry down); D and MODE change 100 ns after each CLK rising edge. VOUT to glitch.txt
// ("time_ns volts") at each change, and the edges on its first line. VH and VL: the references
// (the model bench's fit of dn1 holds both at 0.8 V, so only the mode change moves VOUT).
`timescale 1ns/1ps
module tb_glitch;
    parameter integer MODE_FAST = 1;
    parameter real STEP_NS = 0.1;
    parameter real TOL = 10.0e-6;
    parameter real VH = 0.8;
    parameter real VL = 0.2;
    localparam real WC = (MODE_FAST != 0) ? 400.0 : 600.0;
    localparam real WM = 600.0;
    localparam real WK = (MODE_FAST != 0) ? 3000.0 : 1000.0;
    localparam real T1 = 200.0;
    reg clk = 1'b0, rst_n = 1'b0, mode = (MODE_FAST == 0), en = 1'b1;
    reg [7:0] d = 8'h7f;
    real vrefh = VH, vrefl = VL, vout;
    integer f;
    wendac #(.STEP_NS(STEP_NS), .TOL(TOL)) dut (.CLK(clk), .RST_N(rst_n), .MODE(mode), .EN(en), .D(d),
                                                .VREFH(vrefh), .VREFL(vrefl), .VOUT(vout));
    task edge_at(input real t);
        #(t - $realtime) clk = 1'b1;
        #100.0 clk = 1'b0;
    endtask
    initial begin
        f = $fopen("glitch.txt", "w");
        $fwrite(f, "# tc1=%.4f tc2=%.4f tc3=%.4f tc4=%.4f t_end=%.4f\n", T1, T1 + WK, T1 + WK + WM,
                T1 + WK + WM + WC, T1 + WK + WM + 2.0 * WC);
        log.start(f);
        #100 rst_n = 1'b1;
        edge_at(T1);
        #1 mode = ~mode;
        edge_at(T1 + WK);
        #1 d = 8'h80;
        edge_at(T1 + WK + WM);
        #1 d = 8'h7f;
        edge_at(T1 + WK + WM + WC);
        #(T1 + WK + WM + 2.0 * WC - $realtime);
        log.stop;
        $finish;
    end
    vout_log log (.vout(vout));
endmodule
