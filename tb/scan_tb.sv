// Test-pin scan of the model through the counter's serial read-out.
`timescale 1ns/1ps
module scan_tb;

    // FRAME TIMING
    localparam real FRAME = 10.0;
    localparam real STROBE_AT = 2.2;

    logic win_e = 1'b0;
    logic strobe = 1'b0;
    logic sclk = 1'b0;
    logic rst_n = 1'b1;
    logic long_count = 1'b1;
    logic [5:0] trim = 6'd32;
    real vtest = 0.0;
    logic dout;
    logic sdo;
    logic done;

    whaslice_model slice (.strobe, .test_en(1'b1), .trim, .vdet_early(0.0), .vdet_late(0.0),
                          .vtest, .dout);
    whaslice_counter counter (.win_e, .dout, .long_count, .sclk, .rst_n, .sdo, .done);

    task automatic frame();
        win_e = 1'b1;
        #1.0 win_e = 1'b0;
        #(STROBE_AT - 1.0) strobe = 1'b1;
        #3.0 strobe = 1'b0;
        #(FRAME - STROBE_AT - 3.0);
    endtask

    // READ-OUT
    // SDO holds the MSB once DONE is high, and each SCLK rise brings the next bit.
    task automatic read_count(output integer count);
        count = 0;
        for (int bit_number = 0; bit_number < 9; bit_number++) begin
            #20 count = (count << 1) | sdo;
            sclk = 1'b1;
            #20 sclk = 1'b0;
        end
    endtask

    initial begin
        real first;
        real step;
        integer levels;
        integer count;
        integer frames;
        if (!$value$plusargs("first=%f", first) || !$value$plusargs("step=%f", step)
            || !$value$plusargs("levels=%d", levels) || levels < 1)
            $fatal(1, "scan_tb: +first=V +step=V +levels=N");

        for (integer index = 0; index < levels; index++) begin
            vtest = first + index * step;
            rst_n = 1'b0;
            frame();
            #1 rst_n = 1'b1;
            frames = 0;
            while (!done) begin
                frame();
                frames++;
                if (frames > 300)
                    $fatal(1, "scan_tb: DONE did not rise after %0d frames", frames);
            end
            read_count(count);
            $display("count %.6e %0d", vtest, count);
        end
        $finish;
    end

endmodule
