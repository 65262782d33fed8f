// Self-checking bench of the test-mode counter around the real-number model.
`timescale 1ns/1ps
module counter_tb;

    // SLICE AND COUNTER
    logic win_e = 1'b0;
    logic strobe = 1'b0;
    logic test_en = 1'b0;
    logic [5:0] trim = 6'd32;
    logic long_count = 1'b0;
    logic sclk = 1'b0;
    logic rst_n = 1'b1;
    real vdet_early = 0.0;
    real vdet_late = 0.0;
    real vtest = 0.0;
    logic dout, sdo, done;

    whaslice_model model (
        .strobe(strobe), .test_en(test_en), .trim(trim),
        .vdet_early(vdet_early), .vdet_late(vdet_late), .vtest(vtest), .dout(dout)
    );

    whaslice_counter counter (
        .win_e(win_e), .dout(dout), .long_count(long_count), .sclk(sclk),
        .rst_n(rst_n), .sdo(sdo), .done(done)
    );

    // CHECKS
    int checks = 0;
    int failures = 0;

    task automatic check(input bit passed, input string what);
        checks++;
        if (!passed) begin
            failures++;
            $display("failed: %s", what);
        end
    endtask

    // REFERENCE COUNT
    // The bench takes DOUT at each WIN_E rise itself, as the counter does.
    int reference_ones;
    int rises;
    int length;
    int done_at;
    bit sdo_before_done;

    task automatic start_count(input bit long_pin, input bit pulse_reset);
        long_count = long_pin;
        length = long_pin ? 256 : 8;
        if (pulse_reset) begin
            rst_n = 1'b0;
            #2 rst_n = 1'b1;
            #1;
        end
        reference_ones = 0;
        rises = 0;
        done_at = 0;
        sdo_before_done = 1'b0;
    endtask

    // FRAME
    // An early SCLK pulse falls after the strobe, where a tester has its bus free.
    task automatic run_frame(input bit early_sclk);
        win_e = 1'b1;
        rises++;
        if (rises <= length)
            reference_ones += dout;

        #1.0 win_e = 1'b0;
        if (done === 1'b1 && done_at == 0)
            done_at = rises;
        if (done !== 1'b1 && sdo !== 1'b0)
            sdo_before_done = 1'b1;

        #1.2 strobe = 1'b1;
        #3.0 strobe = 1'b0;
        if (early_sclk) begin
            #0.8 sclk = 1'b1;
            #2.0 sclk = 1'b0;
            #2.0;
        end else
            #4.8;
    endtask

    task automatic run_frames(input int count, input int early_sclk_frames);
        for (int frame = 0; frame < count; frame++)
            run_frame(frame < early_sclk_frames);
    endtask

    // READ-OUT
    // SDO carries bit 8 once DONE is high, and each SCLK rise moves on one bit.
    task automatic read_count(output logic [8:0] value, output bit extra_low);
        value = 'x;
        extra_low = 1'b1;
        for (int bit_number = 8; bit_number >= 0; bit_number--) begin
            #2 value[bit_number] = sdo;
            #3 sclk = 1'b1;
            #5 sclk = 1'b0;
        end
        for (int pulse = 0; pulse < 3; pulse++) begin
            #2 if (sdo !== 1'b0)
                extra_low = 1'b0;
            #3 sclk = 1'b1;
            #5 sclk = 1'b0;
        end
        #2 if (sdo !== 1'b0)
            extra_low = 1'b0;
    endtask

    // LEVELS
    localparam int ZEROS = 0;
    localparam int MIXED = 1;
    localparam int ONES = 2;

    real normal_trip;
    real margin;

    task automatic set_level(input bit test_mode, input real early, input real late, input real test);
        test_en = test_mode;
        vdet_early = early;
        vdet_late = late;
        vtest = test;
    endtask

    // ONE COUNT
    // One frame at the new level goes ahead of the reset, so the first sample
    // already holds a decision at that level. Frames during the read-out run
    // at a level that gives zeros.
    task automatic count_case(input string name, input bit long_pin, input int expected,
                              input int early_sclk_frames, input bit frames_during_read,
                              input bit pulse_reset = 1'b1);
        logic [8:0] value;
        bit extra_low;
        string label;
        label = $sformatf("%s, LONG %0d", name, long_pin);

        if (pulse_reset)
            run_frame(1'b0);
        start_count(long_pin, pulse_reset);
        run_frames(length, early_sclk_frames);
        check(done_at == length, $sformatf("%s: DONE rose at WIN_E rise %0d, expected %0d",
                                           label, done_at, length));
        check(!sdo_before_done, $sformatf("%s: SDO high before DONE", label));

        if (frames_during_read) begin
            set_level(1'b0, normal_trip + margin, 0.0, 0.0);
            fork
                run_frames(40, 0);
                read_count(value, extra_low);
            join
        end else
            read_count(value, extra_low);

        check(value === 9'(reference_ones), $sformatf("%s: read %0d, bench counted %0d",
                                                       label, value, reference_ones));
        case (expected)
            ONES: check(reference_ones == length, $sformatf("%s: bench counted %0d ones, expected all %0d",
                                                             label, reference_ones, length));
            ZEROS: check(reference_ones == 0, $sformatf("%s: bench counted %0d ones, expected none",
                                                         label, reference_ones));
            default: if (long_pin)
                check(reference_ones > length / 4 && reference_ones < 3 * length / 4,
                      $sformatf("%s: bench counted %0d ones near the trip, expected about half",
                                label, reference_ones));
        endcase
        check(extra_low, $sformatf("%s: SDO not low after the ninth bit", label));
        check(done === 1'b1, $sformatf("%s: DONE fell during the read-out", label));
    endtask

    // RESET IN THE MIDDLE OF A COUNT
    // The fresh count runs at the opposite level with no other reset, so ones
    // kept from before the reset show up in it.
    task automatic reset_case();
        set_level(1'b0, normal_trip - margin, 0.0, 0.0);
        run_frame(1'b0);
        start_count(1'b1, 1'b1);
        run_frames(100, 0);

        #0.5 rst_n = 1'b0;
        #1 check(done === 1'b0 && sdo === 1'b0, "reset at frame 100: DONE or SDO not low in reset");
        set_level(1'b0, normal_trip + margin, 0.0, 0.0);
        run_frames(3, 3);
        check(done === 1'b0 && sdo === 1'b0, "reset at frame 100: DONE or SDO not low with clocks in reset");
        #2 rst_n = 1'b1;
        #3;

        count_case("fresh count after a reset at frame 100", 1'b0, ZEROS, 0, 1'b0, 1'b0);
    endtask

    // CASES
    initial begin
        real offset, gain_ratio, test_trip;

        #1;
        offset = model.offset;
        gain_ratio = model.gain_late / model.gain_early;
        margin = 6.0 * model.noise_rms;
        normal_trip = offset;
        test_trip = (offset + model.mode_shift) / model.path_test;
        if (!model.noise_on || model.noise_rms <= 0.0)
            $fatal(1, "counter_tb: mixed counts need the model's noise, give noise_rms and +seed");
        if (offset < margin && offset > -margin)
            $fatal(1, "counter_tb: offset %g V is within 6 sigma of zero, so zero input has no known count", offset);

        // zero input, known offset
        set_level(1'b0, 0.0, 0.0, 0.0);
        count_case("normal zero input", 1'b0, offset > 0.0 ? ONES : ZEROS, 0, 1'b0);
        count_case("normal zero input", 1'b1, offset > 0.0 ? ONES : ZEROS, 0, 1'b0);

        // normal mode, early and late window
        set_level(1'b0, normal_trip + margin, 0.0, 0.0);
        count_case("normal early above trip", 1'b0, ZEROS, 0, 1'b0);
        count_case("normal early above trip", 1'b1, ZEROS, 0, 1'b0);
        set_level(1'b0, normal_trip - margin, 0.0, 0.0);
        count_case("normal early below trip", 1'b1, ONES, 0, 1'b0);
        set_level(1'b0, 0.0, (margin - offset) / gain_ratio, 0.0);
        count_case("normal late above trip", 1'b0, ONES, 0, 1'b0);
        set_level(1'b0, normal_trip, 0.0, 0.0);
        count_case("normal at trip", 1'b0, MIXED, 0, 1'b0);
        count_case("normal at trip", 1'b1, MIXED, 0, 1'b0);

        // test mode
        set_level(1'b1, 0.0, 0.0, test_trip + margin / model.path_test);
        count_case("test above trip", 1'b0, ZEROS, 0, 1'b0);
        set_level(1'b1, 0.0, 0.0, test_trip - margin / model.path_test);
        count_case("test below trip", 1'b1, ONES, 0, 1'b0);
        set_level(1'b1, 0.0, 0.0, test_trip);
        count_case("test at trip", 1'b1, MIXED, 0, 1'b0);

        // WIN_E running after DONE, at the opposite level
        set_level(1'b0, normal_trip - margin, 0.0, 0.0);
        count_case("frames during read-out", 1'b0, ONES, 0, 1'b1);
        set_level(1'b0, normal_trip, 0.0, 0.0);
        count_case("frames during read-out", 1'b1, MIXED, 0, 1'b1);

        // SCLK before DONE
        set_level(1'b0, normal_trip - margin, 0.0, 0.0);
        count_case("SCLK before DONE", 1'b0, ONES, 5, 1'b0);
        set_level(1'b0, normal_trip, 0.0, 0.0);
        count_case("SCLK before DONE", 1'b1, MIXED, 200, 1'b0);

        // RST_N during a count
        reset_case();

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
