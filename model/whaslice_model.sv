// Real-number model of the slice, one decision a frame.
`timescale 1ns/1ps
module whaslice_model (
    input  logic       strobe,      // decision at each rise
    input  logic       test_en,
    input  logic [5:0] trim,
    input  real        vdet_early,  // VDET level over the early window, against VREP (V)
    input  real        vdet_late,   // VDET level over the late window (V)
    input  real        vtest,       // VTEST against VREP (V)
    output logic       dout
);

    // PARAMETERS
    // Read at time zero from the file named by +params=FILE, written by the
    // block benches of model/params.tcl. Offsets and weights are in V,
    // referred to a level in the early window on VDET.
    real gain_early;      // integrator difference per V, early window
    real gain_late;       // integrator difference per V, late window
    real path_test;       // VTEST against VDET in the early window
    real offset;          // untrimmed offset at code 32, normal mode
    real mode_shift;      // test mode against normal mode at zero input
    real weight [6];      // trim step of each bit
    real noise_rms;       // window difference noise from the .noise estimate
    integer seed;
    bit noise_on;

    localparam logic [5:0] MID_CODE = 6'd32;

    // WINDOW DIFFERENCE
    // Late against early, so DOUT is high when the late window holds more.
    function automatic real trim_step(input logic [5:0] code);
        real step = 0.0;
        for (int bit_number = 0; bit_number < 6; bit_number++)
            step += weight[bit_number] * (real'(code[bit_number]) - real'(MID_CODE[bit_number]));
        return step;
    endfunction

    function automatic real difference(input logic test_mode, input logic [5:0] code,
                                       input real early, input real late, input real test);
        real level_early = test_mode ? path_test * test : early;
        real level_late = test_mode ? 0.0 : late;
        return gain_late / gain_early * level_late - level_early
               + offset + (test_mode ? mode_shift : 0.0) + trim_step(code);
    endfunction

    function automatic real gaussian();
        return $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    always @(posedge strobe) begin : decide
        real sample;
        sample = difference(test_en, trim, vdet_early, vdet_late, vtest);
        if (noise_on)
            sample += noise_rms * gaussian();
        dout <= sample > 0.0;
    end

    // PARAMETER FILE
    task automatic read_parameters(input string path);
        integer file;
        logic [8*32-1:0] name;  // %s reads right-aligned, as string literals compare
        real value;
        bit [10:0] seen;
        seen = '0;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "whaslice_model: cannot open %s", path);
        while ($fscanf(file, "%s %f\n", name, value) == 2) begin
            case (name)
                "gain_early": begin gain_early = value; seen[0] = 1; end
                "gain_late": begin gain_late = value; seen[1] = 1; end
                "path_test": begin path_test = value; seen[2] = 1; end
                "offset": begin offset = value; seen[3] = 1; end
                "mode_shift": begin mode_shift = value; seen[4] = 1; end
                "weight0": begin weight[0] = value; seen[5] = 1; end
                "weight1": begin weight[1] = value; seen[6] = 1; end
                "weight2": begin weight[2] = value; seen[7] = 1; end
                "weight3": begin weight[3] = value; seen[8] = 1; end
                "weight4": begin weight[4] = value; seen[9] = 1; end
                "weight5": begin weight[5] = value; seen[10] = 1; end
                "noise_rms": noise_rms = value;
                default: $fatal(1, "whaslice_model: unknown parameter '%0s' in %s", name, path);
            endcase
        end
        if (!$feof(file))
            $fatal(1, "whaslice_model: unreadable line in %s", path);
        $fclose(file);
        if (seen != '1)
            $fatal(1, "whaslice_model: %s lacks parameters (mask %b)", path, seen);
        if (gain_early <= 0.0 || gain_late <= 0.0 || path_test <= 0.0)
            $fatal(1, "whaslice_model: gains in %s must be positive", path);
    endtask

    initial begin
        string path;
        dout = 1'b0;
        noise_rms = -1.0;
        if (!$value$plusargs("params=%s", path))
            $fatal(1, "whaslice_model: no +params=FILE");
        read_parameters(path);
        noise_on = !$test$plusargs("noise_off");
        if (noise_on) begin
            if (noise_rms < 0.0)
                $fatal(1, "whaslice_model: %s gives no noise_rms, run with +noise_off", path);
            if (!$value$plusargs("seed=%d", seed))
                $fatal(1, "whaslice_model: noise needs +seed=N");
        end
    end

endmodule
