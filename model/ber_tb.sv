// Bit error rate of the model on random PPM bits.
`timescale 1ns/1ps
module ber_tb;

    logic strobe = 1'b0;
    logic test_en = 1'b0;
    logic [5:0] trim = 6'd32;
    real vdet_early = 0.0;
    real vdet_late = 0.0;
    real vtest = 0.0;
    logic dout;

    whaslice_model slice (.strobe, .test_en, .trim, .vdet_early, .vdet_late, .vtest, .dout);

    // A pulse of 537 ps at its amplitude, held over a 1 ns window
    localparam real PULSE_WORTH = 0.537;

    initial begin
        integer frames;
        integer bit_seed;
        integer errors;
        real amplitude;
        logic bit_value;
        if (!$value$plusargs("frames=%d", frames) || frames <= 0)
            $fatal(1, "ber_tb: +frames=N");
        if (!$value$plusargs("amplitude=%f", amplitude) || amplitude <= 0.0)
            $fatal(1, "ber_tb: +amplitude=V");
        if (!$value$plusargs("bit_seed=%d", bit_seed))
            $fatal(1, "ber_tb: +bit_seed=N");
        errors = 0;
        #1;

        // Bit 1 puts the pulse in the late window
        for (integer frame = 0; frame < frames; frame++) begin
            bit_value = $random(bit_seed) & 1;
            vdet_early = bit_value ? 0.0 : PULSE_WORTH * amplitude;
            vdet_late = bit_value ? PULSE_WORTH * amplitude : 0.0;
            #1 strobe = 1'b1;
            #1 strobe = 1'b0;
            #1 if (dout !== bit_value)
                errors++;
        end
        $display("frames %0d", frames);
        $display("errors %0d", errors);
        $finish;
    end

endmodule
