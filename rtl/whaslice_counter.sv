// Test-mode counter of DOUT ones over 8 or 256 frames, read out serially.
module whaslice_counter (
    input  logic win_e,      // frame clock, DOUT sampled on its rise
    input  logic dout,
    input  logic long_count, // LONG pin, 0: 8 strobes, 1: 256 strobes
    input  logic sclk,       // read-out clock
    input  logic rst_n,      // asynchronous reset
    output logic sdo,        // count, MSB first
    output logic done
);

    logic [8:0] ones;
    logic [8:0] strobes;
    logic [3:0] bit_index;
    logic [8:0] length;

    assign length = long_count ? 9'd256 : 9'd8;

    // COUNT
    always_ff @(posedge win_e or negedge rst_n) begin
        if (!rst_n) begin
            ones <= '0;
            strobes <= '0;
            done <= 1'b0;
        end else if (!done) begin
            if (dout)
                ones <= ones + 9'd1;
            strobes <= strobes + 9'd1;
            done <= (strobes + 9'd1 == length);
        end
    end

    // READ-OUT
    // The count is frozen while DONE is high, so SCLK needs no synchroniser.
    // The tester starts SCLK only once it has seen DONE high, because a rise
    // close to the DONE rise may skip the MSB.
    always_ff @(posedge sclk or negedge rst_n) begin
        if (!rst_n)
            bit_index <= '0;
        else if (done && bit_index != 4'd9)
            bit_index <= bit_index + 4'd1;
    end

    assign sdo = done && bit_index != 4'd9 && ones[4'd8 - bit_index];

endmodule
