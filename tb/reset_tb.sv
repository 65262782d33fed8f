// Reset test of the test-mode counter, counting unknown outputs.
`timescale 1ns/1ps
module reset_tb;

    // COUNTER
    // RST_N starts undriven and falls at 1 ns, as at power-up.
    logic win_e = 1'b0;
    logic dout = 1'b1;
    logic long_count = 1'b0;
    logic sclk = 1'b0;
    logic rst_n;
    logic sdo, done;

    whaslice_counter counter (
        .win_e(win_e), .dout(dout), .long_count(long_count), .sclk(sclk),
        .rst_n(rst_n), .sdo(sdo), .done(done)
    );

    // SAMPLES
    int unknown_outputs = 0;
    int samples = 0;

    task automatic sample(input string when);
        samples++;
        if ($isunknown(sdo)) begin
            unknown_outputs++;
            $display("unknown: SDO is %b %s", sdo, when);
        end
        if ($isunknown(done)) begin
            unknown_outputs++;
            $display("unknown: DONE is %b %s", done, when);
        end
    endtask

    // CLOCKS
    // One frame of WIN_E with an SCLK pulse in its second half, DOUT alternating.
    task automatic run_frames(input int count, input string when);
        for (int frame = 0; frame < count; frame++) begin
            win_e = 1'b1;
            #1 win_e = 1'b0;
            #1 sample($sformatf("%s, after WIN_E rise %0d", when, frame + 1));
            #3 sclk = 1'b1;
            dout = ~dout;
            #1 sample($sformatf("%s, after SCLK rise %0d", when, frame + 1));
            #1 sclk = 1'b0;
            #3;
        end
    endtask

    task automatic pulse_sclk(input int count, input string when);
        for (int pulse = 0; pulse < count; pulse++) begin
            #2 sclk = 1'b1;
            #1 sample($sformatf("%s, after SCLK rise %0d", when, pulse + 1));
            #2 sclk = 1'b0;
        end
    endtask

    initial begin
        // power-up reset, clocks idle
        #1 rst_n = 1'b0;
        #1 sample("in reset, clocks idle");
        #20 sample("in reset, clocks idle");

        // reset held, clocks toggling
        run_frames(4, "in reset, clocks toggling");

        // release, then 8 strobes and the read-out
        #5 rst_n = 1'b1;
        #1 sample("after release, before any clock");
        #10 sample("after release, before any clock");
        run_frames(10, "after release, LONG 0");
        pulse_sclk(12, "after DONE, LONG 0");

        // reset in a 256-strobe count with clocks toggling
        long_count = 1'b1;
        dout = 1'b0;
        #5 rst_n = 1'b0;
        #1 sample("in reset, LONG 1");
        run_frames(4, "in reset, LONG 1, clocks toggling");
        #4 rst_n = 1'b1;
        #1 sample("after release, LONG 1, before any clock");
        run_frames(100, "after release, LONG 1");

        // reset with WIN_E toggling, released between its edges
        fork
            run_frames(10, "reset during frames, LONG 1");
            begin
                #23.5 rst_n = 1'b0;
                #1 sample("reset during frames, in reset");
                #30 rst_n = 1'b1;
                #0.5 sample("reset during frames, just after release");
            end
        join
        run_frames(260, "after reset during frames, LONG 1");
        pulse_sclk(12, "after DONE, LONG 1");

        // reset after DONE
        #5 rst_n = 1'b0;
        #1 sample("reset after DONE");
        #5 rst_n = 1'b1;
        #1 sample("after release from DONE, before any clock");

        $display("reset_samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
