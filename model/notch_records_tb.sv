//------------------------------------------------------------------------------
// notch_records_tb.sv  Long calibration and tracking records through the model
//------------------------------------------------------------------------------
`timescale 1ns/1fs

module notch_records_tb;

    localparam int  SWEEP_STEPS   = 200;
    localparam real SCALE_LOW     = 0.65;
    localparam real SCALE_HIGH    = 1.5;
    localparam real OFFSET        = 2e-3;
    localparam int  NAMES         = 99;
    localparam real TEMP_COLD     = -40.0;
    localparam real TEMP_TYPICAL  = 27.0;
    localparam real TEMP_HOT      = 85.0;

    // ramp schedule, microseconds
    localparam real HOLD_US       = 100.0;
    localparam real RAMP_US       = 250.0;
    localparam real UPDATE_US     = 0.5;

    //--------------------------------------------------------------------------
    // Controller and model
    //--------------------------------------------------------------------------
    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       track_en = 1'b1;
    logic       ovr_en = 1'b0;
    logic [5:0] ovr_code = 6'd0;
    logic [5:0] core_code, rep_code;
    logic       rep_rst, chop, inen, strobe, done, cmp;

    notch_cal cal (
        .clk, .rst_n, .cmp, .track_en, .ovr_en, .ovr_code,
        .core_code, .rep_code, .rep_rst, .chop, .inen, .strobe, .done
    );

    notch_model model (
        .core_code, .rep_code, .rep_rst, .chop, .inen, .strobe, .cmp
    );

    real period_ns = 50.0;

    always #(period_ns / 2.0) clk = ~clk;

    int out;

    //--------------------------------------------------------------------------
    // Start-up calibration from reset
    //--------------------------------------------------------------------------
    task automatic start_up();
        rst_n = 1'b0;
        repeat (4) @(posedge clk);
        #(period_ns / 4.0) rst_n = 1'b1;
        fork
            wait (done === 1'b1);
            #(200.0 * period_ns) $fatal(1, "notch_records_tb: no done within 200 cycles");
        join_any
        disable fork;
    endtask

    //--------------------------------------------------------------------------
    // Calibration over the tuning range
    //--------------------------------------------------------------------------
    // gm_scale moves gm/C over the range; each point starts from reset. The
    // comparator offset is 0, +OFFSET and -OFFSET in turn.
    task automatic sweep();
        real scale, offset, target;

        target = 1e9 / (2.0 * period_ns);
        for (int side = 0; side < 3; side++) begin
            offset = (side == 0) ? 0.0 : (side == 1) ? OFFSET : -OFFSET;
            for (int n = 0; n <= SWEEP_STEPS; n++) begin
                scale = SCALE_LOW + (SCALE_HIGH - SCALE_LOW) * n / SWEEP_STEPS;
                model.gm_scale = scale;
                model.cmp_offset = offset;
                start_up();
                $fdisplay(out, "sweep %.6f %.6e %0d %.6f", scale, offset, core_code, model.code_for_hz(target));
            end
        end
        model.gm_scale = 1.0;
        model.cmp_offset = 0.0;
    endtask

    //--------------------------------------------------------------------------
    // Parameters at three temperatures
    //--------------------------------------------------------------------------
    string names [NAMES];
    real   values [3][NAMES];

    task automatic read_set(input string path, input int index);
        int    fd, count;
        string line, name, equals;
        real   value;

        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "notch_records_tb: can't open %s", path);
        count = 0;
        while ($fgets(line, fd) > 0) begin
            if ($sscanf(line, "%s %s %g", name, equals, value) != 3 || equals != "=")
                $fatal(1, "notch_records_tb: %s: expected name = value", path);
            if (count >= NAMES || (index > 0 && names[count] != name))
                $fatal(1, "notch_records_tb: %s does not list the parameters of the first file", path);
            names[count] = name;
            values[index][count] = value;
            count++;
        end
        $fclose(fd);
        if (count != NAMES)
            $fatal(1, "notch_records_tb: %s gives %0d parameters", path, count);
    endtask

    // Quadratic through the three temperatures
    task automatic set_temperature(input real temp);
        real weight [3];
        real t [3];

        t[0] = TEMP_COLD;
        t[1] = TEMP_TYPICAL;
        t[2] = TEMP_HOT;
        for (int k = 0; k < 3; k++) begin
            weight[k] = 1.0;
            for (int m = 0; m < 3; m++)
                if (m != k)
                    weight[k] *= (temp - t[m]) / (t[k] - t[m]);
        end
        for (int n = 0; n < NAMES; n++)
            model.set(names[n], weight[0] * values[0][n] + weight[1] * values[1][n] + weight[2] * values[2][n]);
    endtask

    //--------------------------------------------------------------------------
    // Tracking through a temperature ramp
    //--------------------------------------------------------------------------
    string      phase = "start";
    real        temp_now = TEMP_COLD;
    bit         logging = 1'b0;
    logic [5:0] code_before = 6'd0;

    // every core step, as it happens
    always @(core_code) begin
        if (logging)
            $fdisplay(out, "step %s %.4f %.3f %0d %0d", phase, $realtime / 1000.0, temp_now, code_before, core_code);
        code_before = core_code;
    end

    task automatic segment(input string name, input real from, input real to, input real length_us);
        int updates;

        phase = name;
        updates = $rtoi(length_us / UPDATE_US + 0.5);
        for (int n = 1; n <= updates; n++) begin
            temp_now = from + (to - from) * n / updates;
            set_temperature(temp_now);
            #(UPDATE_US * 1000.0);
            $fdisplay(out, "ramp %s %.4f %.3f %0d %.6e", name, $realtime / 1000.0, temp_now, core_code,
                      model.notch_hz());
        end
    endtask

    task automatic ramp();
        temp_now = TEMP_COLD;
        set_temperature(TEMP_COLD);
        start_up();
        code_before = core_code;
        logging = 1'b1;
        $fdisplay(out, "ramp start %.4f %.3f %0d %.6e", $realtime / 1000.0, TEMP_COLD, core_code, model.notch_hz());
        segment("hold", TEMP_COLD, TEMP_COLD, HOLD_US);
        segment("rise", TEMP_COLD, TEMP_HOT, RAMP_US);
        segment("hold", TEMP_HOT, TEMP_HOT, HOLD_US);
        segment("fall", TEMP_HOT, TEMP_COLD, RAMP_US);
        segment("hold", TEMP_COLD, TEMP_COLD, HOLD_US);
    endtask

    //--------------------------------------------------------------------------
    // Run
    //--------------------------------------------------------------------------
    initial begin
        string result, params, cold, typical, hot;
        real   fclk;

        if (!$value$plusargs("out=%s", result))
            $fatal(1, "notch_records_tb: +out=FILE is needed");
        out = $fopen(result, "w");
        if (out == 0)
            $fatal(1, "notch_records_tb: can't write %s", result);
        if ($value$plusargs("fclk=%g", fclk))
            period_ns = 1e9 / fclk;
        $fdisplay(out, "target %.6e", 1e9 / (2.0 * period_ns));

        if ($value$plusargs("params=%s", params)) begin
            model.load(params);
            sweep();
        end

        if ($value$plusargs("cold=%s", cold) && $value$plusargs("typical=%s", typical)
                && $value$plusargs("hot=%s", hot)) begin
            read_set(cold, 0);
            read_set(typical, 1);
            read_set(hot, 2);
            ramp();
        end

        $fclose(out);
        $finish;
    end

endmodule
