// Reference-step bench of the model: reset for the first 100 ns; EN, MODE and code 0x80 clocked in
// on the CLK rising edge at T1 = 200 ns with both references at 0 V (the wake-up, over by TR1); at
// TR1 = T1 + TW the references
// step to 0.8 and 0.2 V, at TR2 = TR1 + TW VREFH steps to 0.74 V, and the run ends at TR2 + TW;
// TW = 1 us (fast) or 6 us (slow), as the settle bench's windows. The due level after each step is
// the model's: VREFL + (VREFH - VREFL) * (128 + inl) / 256 + vos, from the mode's table. VOUT is
// written to refstep.txt (time_ns volts, after a first line of event times and levels that starts
// with #) at each change and at the end; the same line and VOUT at the end of each window go to
// the log.
`timescale 1ns/1ps
module tb_refstep;
    parameter integer MODE_FAST = 1;
    parameter real STEP_NS = 0.1;
    parameter real TOL = 10.0e-6;
    localparam real TW = (MODE_FAST != 0) ? 1000.0 : 6000.0;
    localparam real T1 = 200.0;
    localparam real TR1 = T1 + TW;
    localparam real TR2 = TR1 + TW;
    localparam real LSB = 0.6 / 256.0;
    reg clk = 1'b0, rst_n = 1'b0, mode = (MODE_FAST != 0), en = 1'b1;
    reg [7:0] d = 8'h80;
    real vrefh = 0.0, vrefl = 0.0, vout, lev1, lev2;
    integer f, m;
    reg [8*160-1:0] head;
    wendac #(.STEP_NS(STEP_NS), .TOL(TOL)) dut (.CLK(clk), .RST_N(rst_n), .MODE(mode), .EN(en), .D(d),
                                                .VREFH(vrefh), .VREFL(vrefl), .VOUT(vout));
    function automatic real due(input real hi, input real lo);
        due = lo + (hi - lo) * (128.0 + dut.p_inl[256 * m + 128]) / 256.0 + dut.p_vos[m];
    endfunction
    initial begin
        m = (MODE_FAST != 0) ? 1 : 0;
        f = $fopen("refstep.txt", "w");
        #1;
        lev1 = due(0.8, 0.2);
        lev2 = due(0.74, 0.2);
        $sformat(head,
            "mode=%0d step_ns=%g t_code=%g t_ref1=%g t_ref2=%g t_end=%g level1=%.9f level2=%.9f",
            m, STEP_NS, T1, TR1, TR2, TR2 + TW, lev1, lev2);
        $fdisplay(f, "# %0s", head);
        $display("refstep %0s", head);
        log.start(f);
        #99 rst_n = 1'b1;
        #(T1 - 100.0) clk = 1'b1;
        #(TW / 2.0) clk = 1'b0;
        #(TW / 2.0);
        $display("refstep t=%g vout=%.9f (references at 0 V)", $realtime, vout);
        vrefh = 0.8;
        vrefl = 0.2;
        #(TW);
        $display("refstep t=%g vout=%.9f level1=%.9f err_lsb=%.4f", $realtime, vout, lev1,
                 (vout - lev1) / LSB);
        vrefh = 0.74;
        #(TW);
        $display("refstep t=%g vout=%.9f level2=%.9f err_lsb=%.4f", $realtime, vout, lev2,
                 (vout - lev2) / LSB);
        log.stop;
        $finish;
    end
    vout_log log (.vout(vout));
endmodule
