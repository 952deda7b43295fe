// MODEL PARAMETERS
// Read at time zero from a file of "name = value" lines that the model bench writes. Every name must
// appear exactly once, and an unknown name stops the run.
real ctia_gain, out_start, dark_current;
real coupling_gain, clamp_step, reference, buffer_level, buffer_gain, buffer_curvature, buffer_cubic;
real buffer_lag, hold_step, hold_step_slope, hold_step_curvature;
real follower_level, follower_gain, follower_curvature, follower_cubic;
real offset_v, offset_slope, round_v, noise_v;
real weight_v [0:5];

localparam int PARAMETER_COUNT = 28;

task automatic read_parameters(input string path);
    integer file, count, found, index;
    logic [PARAMETER_COUNT-1:0] seen;
    reg [8*32:1] name;
    real value;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open the parameter file %0s", path);
    found = 0;
    seen = 0;
    while (!$feof(file)) begin
        count = $fscanf(file, " %s = %f\n", name, value);
        if (count == 2) begin
            case (name)
                "ctia_gain":           begin ctia_gain = value; index = 0; end
                "out_start":           begin out_start = value; index = 1; end
                "dark_current":        begin dark_current = value; index = 2; end
                "coupling_gain":       begin coupling_gain = value; index = 3; end
                "clamp_step":          begin clamp_step = value; index = 4; end
                "reference":           begin reference = value; index = 5; end
                "buffer_level":        begin buffer_level = value; index = 6; end
                "buffer_gain":         begin buffer_gain = value; index = 7; end
                "buffer_curvature":    begin buffer_curvature = value; index = 8; end
                "buffer_cubic":        begin buffer_cubic = value; index = 9; end
                "buffer_lag":          begin buffer_lag = value; index = 10; end
                "hold_step":           begin hold_step = value; index = 11; end
                "hold_step_slope":     begin hold_step_slope = value; index = 12; end
                "hold_step_curvature": begin hold_step_curvature = value; index = 13; end
                "follower_level":      begin follower_level = value; index = 14; end
                "follower_gain":       begin follower_gain = value; index = 15; end
                "follower_curvature":  begin follower_curvature = value; index = 16; end
                "follower_cubic":      begin follower_cubic = value; index = 17; end
                "offset_v":            begin offset_v = value; index = 18; end
                "offset_slope":        begin offset_slope = value; index = 19; end
                "weight_0":            begin weight_v[0] = value; index = 20; end
                "weight_1":            begin weight_v[1] = value; index = 21; end
                "weight_2":            begin weight_v[2] = value; index = 22; end
                "weight_3":            begin weight_v[3] = value; index = 23; end
                "weight_4":            begin weight_v[4] = value; index = 24; end
                "weight_5":            begin weight_v[5] = value; index = 25; end
                "round_v":             begin round_v = value; index = 26; end
                "noise_v":             begin noise_v = value; index = 27; end
                default:               $fatal(1, "unknown parameter %0s in %0s", name, path);
            endcase
            if (seen[index]) $fatal(1, "%0s is given twice in %0s", name, path);
            seen[index] = 1'b1;
            found = found + 1;
        end else if (count != -1) begin
            $fatal(1, "unreadable line in %0s after %0d parameters", path, found);
        end
    end
    $fclose(file);
    if (found != PARAMETER_COUNT) $fatal(1, "%0s holds %0d parameters, not %0d", path, found, PARAMETER_COUNT);
endtask
