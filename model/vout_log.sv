// VOUT as "time_ns volts" lines to the bench's file fd: its last value at each time it changes,
// from start to stop, and its value at stop, which closes the file
`timescale 1ns/1ps
module vout_log (input real vout);
    integer f;
    reg  on = 1'b0;
    real tp, vp;
    always @(vout) if (on) begin
        if ($realtime > tp) $fwrite(f, "%.4f %.9e\n", tp, vp);
        tp = $realtime;
        vp = vout;
    end
    task start(input integer fd);
        f = fd;
        tp = $realtime;
        vp = vout;
        on = 1'b1;
    endtask
    task stop;
        on = 1'b0;
        $fwrite(f, "%.4f %.9e\n", tp, vp);
        if ($realtime > tp) $fwrite(f, "%.4f %.9e\n", $realtime, vout);
        $fclose(f);
    endtask
endmodule
