// Trip points of the model with its noise off, bisected on the level.
`timescale 1ns/1ps
module trip_tb;

    logic strobe = 1'b0;
    logic test_en;
    logic [5:0] trim;
    real vdet_early = 0.0;
    real vdet_late = 0.0;
    real vtest = 0.0;
    logic dout;

    whaslice_model slice (.strobe, .test_en, .trim, .vdet_early, .vdet_late, .vtest, .dout);

    localparam real SPAN = 0.1;         // bracket of +-50 mV
    localparam real RESOLUTION = 1e-7;

    task automatic decide(input real level, output logic decision);
        if (test_en)
            vtest = level;
        else
            vdet_early = level;
        #1 strobe = 1'b1;
        #1 strobe = 1'b0;
        #1 decision = dout;
    endtask

    // DOUT is high below the trip, where the early window holds less
    task automatic bisect(output real trip);
        real low = -SPAN / 2;
        real high = SPAN / 2;
        logic decision;
        decide(low, decision);
        if (decision !== 1'b1)
            $fatal(1, "trip_tb: DOUT is low at %g V, below the bracket", low);
        decide(high, decision);
        if (decision !== 1'b0)
            $fatal(1, "trip_tb: DOUT is high at %g V, above the bracket", high);
        while (high - low > RESOLUTION) begin
            decide((low + high) / 2, decision);
            if (decision)
                low = (low + high) / 2;
            else
                high = (low + high) / 2;
        end
        trip = (low + high) / 2;
    endtask

    initial begin
        string mode;
        integer code;
        integer first;
        integer last;
        real trip;
        if (!$value$plusargs("mode=%s", mode) || !(mode == "test" || mode == "normal"))
            $fatal(1, "trip_tb: +mode=test or +mode=normal");
        test_en = mode == "test";
        first = 0;
        last = 63;
        if ($value$plusargs("code=%d", code)) begin
            first = code;
            last = code;
        end
        #1;
        for (code = first; code <= last; code++) begin
            trim = code[5:0];
            bisect(trip);
            $display("trip %0d %.9e", code, trip);
        end
        $finish;
    end

endmodule
