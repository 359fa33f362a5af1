// Settle bench of the model: the settle bench's edges (benches/settle.sp) on the model. Reset for
// the first 100 ns with EN high; EN, MODE and 0x00 clocked in on the first CLK rising edge at
// t1 = 200 ns (the wake-up to 0x00); 0x00 -> 0xFF on the second edge and 0xFF -> 0x00 on the
// third; EN low on the fourth (off); EN high and 0xFF on the fifth (the wake-up to 0xFF); D and EN
// change at CLK falling edges; each window tw = 1 us (fast) or 6 us (slow), the run ends at
// t1 + 5 tw. VOUT is written to vout.txt (time in ns, volts) at each change, the model's steps
// (linear between them), and at the end; the model bench applies the settle bench's rules to it.
`timescale 1ns/1ps
module tb_settle;
    parameter integer MODE_FAST = 1;
    parameter real STEP_NS = 0.1;
    parameter real TOL = 10.0e-6;
    localparam real TW = (MODE_FAST != 0) ? 1000.0 : 6000.0;
    localparam real T1 = 200.0;
    reg clk = 1'b0, rst_n = 1'b0, mode = (MODE_FAST != 0), en = 1'b1;
    reg [7:0] d = 8'h00;
    real vrefh = 0.8, vrefl = 0.2, vout;
    integer f, k;
    wendac #(.STEP_NS(STEP_NS), .TOL(TOL)) dut (.CLK(clk), .RST_N(rst_n), .MODE(mode), .EN(en), .D(d),
                                                .VREFH(vrefh), .VREFL(vrefl), .VOUT(vout));
    initial begin
        f = $fopen("vout.txt", "w");
        log.start(f);
        #100 rst_n = 1'b1;
        #(T1 - 100.0);
        for (k = 1; k <= 5; k = k + 1) begin
            clk = 1'b1;
            #(TW / 2.0) clk = 1'b0;
            case (k)
                1: d = 8'hff;
                2: d = 8'h00;
                3: en = 1'b0;
                4: begin en = 1'b1; d = 8'hff; end
            endcase
            #(TW / 2.0);
        end
        log.stop;
        $display("settle mode=%0d tol=%g step_ns=%g: model steps=%0d rejected=%0d cut=%0d derivs=%0d jacobians=%0d",
                 MODE_FAST, TOL, STEP_NS, dut.n_step, dut.n_rej, dut.n_cut, dut.n_der, dut.n_jac);
        $finish;
    end
    vout_log log (.vout(vout));
endmodule
