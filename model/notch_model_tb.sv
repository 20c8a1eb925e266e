//------------------------------------------------------------------------------
// notch_model_tb.sv  Calibration and tone sweeps through the model
//------------------------------------------------------------------------------
`timescale 1ns/1fs

module notch_model_tb;

    localparam int  STEPS_PER_PERIOD = 1000;
    localparam int  SETTLE_PERIODS   = 3;
    localparam int  MEASURE_PERIODS  = 3;
    localparam real AMPLITUDE        = 0.1;
    localparam real PI               = 3.14159265358979;
    localparam int  HOLD_DECISIONS   = 48;

    //--------------------------------------------------------------------------
    // Controller and model
    //--------------------------------------------------------------------------
    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       track_en = 1'b1;
    logic       ovr_en = 1'b0;
    logic [5:0] ovr_code = 6'd0;
    logic [5:0] cal_code;
    logic [5:0] tone_code = 6'd0;
    logic       tone_mode = 1'b0;
    logic [5:0] core_code;
    logic [5:0] rep_code;
    logic       rep_rst, chop, inen, strobe, done, cmp;

    assign core_code = tone_mode ? tone_code : cal_code;

    notch_cal cal (
        .clk, .rst_n, .cmp, .track_en, .ovr_en, .ovr_code,
        .core_code (cal_code),
        .rep_code, .rep_rst, .chop, .inen, .strobe, .done
    );

    notch_model model (
        .core_code, .rep_code, .rep_rst, .chop, .inen, .strobe, .cmp
    );

    real period_ns = 50.0;

    always #(period_ns / 2.0) clk = ~clk;

    //--------------------------------------------------------------------------
    // Results file
    //--------------------------------------------------------------------------
    int out;

    //--------------------------------------------------------------------------
    // Start-up calibration, then tracking at constant parameters
    //--------------------------------------------------------------------------
    task automatic calibrate(output int code);
        realtime released, finished;
        int      steps;
        logic [5:0] last;

        rst_n = 1'b0;
        repeat (4) @(posedge clk);
        #(period_ns / 4.0) rst_n = 1'b1;
        released = $realtime;
        fork
            wait (done === 1'b1);
            #(200.0 * period_ns) $fatal(1, "notch_model_tb: no done within 200 cycles");
        join_any
        disable fork;
        finished = $realtime;
        code = cal_code;
        $fdisplay(out, "cal_code = %0d", code);
        $fdisplay(out, "cal_cycles = %0d", $rtoi((finished - released) / period_ns + 0.5));

        // core code changes while the parameters stand still
        steps = 0;
        last = cal_code;
        repeat (HOLD_DECISIONS * 4) begin
            @(posedge clk);
            #1;
            if (cal_code !== last)
                steps++;
            last = cal_code;
        end
        $fdisplay(out, "hold_steps = %0d", steps);
    endtask

    //--------------------------------------------------------------------------
    // Tone through the filter
    //--------------------------------------------------------------------------
    // The bench steps the model itself, with no simulated time, and takes the
    // response at the tone from whole periods after the poles have settled.
    real cos_table [STEPS_PER_PERIOD];
    real sin_table [STEPS_PER_PERIOD];

    initial
        for (int k = 0; k < STEPS_PER_PERIOD; k++) begin
            cos_table[k] = $cos(2.0 * PI * k / STEPS_PER_PERIOD);
            sin_table[k] = $sin(2.0 * PI * k / STEPS_PER_PERIOD);
        end

    task automatic tone(input int code, input real frequency, output real re, output real im);
        real dt, mid;
        int  next;

        tone_mode = 1'b1;
        tone_code = code;
        #1;
        model.filter_step_ns = 0.0;
        dt = 1.0 / (frequency * STEPS_PER_PERIOD);
        mid = $cos(PI / STEPS_PER_PERIOD);
        model.vin = 0.0;
        model.reset_filter();
        re = 0.0;
        im = 0.0;
        for (int period = 0; period < SETTLE_PERIODS + MEASURE_PERIODS; period++)
            for (int k = 0; k < STEPS_PER_PERIOD; k++) begin
                // input at the middle of the step
                next = (k + 1) % STEPS_PER_PERIOD;
                model.vin = AMPLITUDE * (cos_table[k] + cos_table[next]) / (2.0 * mid);
                model.advance(dt);
                if (period >= SETTLE_PERIODS) begin
                    re += model.vout * cos_table[next];
                    im -= model.vout * sin_table[next];
                end
            end
        re = re * 2.0 / (AMPLITUDE * MEASURE_PERIODS * STEPS_PER_PERIOD);
        im = im * 2.0 / (AMPLITUDE * MEASURE_PERIODS * STEPS_PER_PERIOD);
        model.vin = 0.0;
        model.reset_filter();
        tone_mode = 1'b0;
    endtask

    // Tones around the notch of the node equations at one code
    task automatic sweep(input string tag, input int code, input real span, input int points);
        real centre, frequency, re, im;

        tone_mode = 1'b1;
        tone_code = code;
        #1;
        centre = model.notch_hz();
        $fdisplay(out, "%s_zero %0d %.9e", tag, code, centre);
        for (int n = 0; n < points; n++) begin
            frequency = centre * (1.0 + span * (2.0 * n / (points - 1) - 1.0));
            tone(code, frequency, re, im);
            $fdisplay(out, "%s_response %0d %.9e %.9e %.9e", tag, code, frequency, re, im);
        end
        tone_mode = 1'b0;
    endtask

    // Tones at the frequencies that a file lists, one "code frequency" a line
    task automatic tones_from(input string path);
        int    fd, code, line_number;
        real   frequency, re, im;
        string line;

        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "notch_model_tb: can't open %s", path);
        line_number = 0;
        while ($fgets(line, fd) > 0) begin
            line_number++;
            if ($sscanf(line, "%d %g", code, frequency) != 2 || code < 0 || code > 63 || frequency <= 0.0)
                $fatal(1, "notch_model_tb: %s:%0d: expected code and frequency", path, line_number);
            tone(code, frequency, re, im);
            $fdisplay(out, "grid_response %0d %.9e %.9e %.9e", code, frequency, re, im);
        end
        $fclose(fd);
    endtask

    //--------------------------------------------------------------------------
    // Run
    //--------------------------------------------------------------------------
    initial begin
        string params, result, codes, grid;
        real   fclk, span;
        int    code, points, position, found;

        if (!$value$plusargs("out=%s", result))
            $fatal(1, "notch_model_tb: +out=FILE is needed");
        out = $fopen(result, "w");
        if (out == 0)
            $fatal(1, "notch_model_tb: can't write %s", result);
        if ($value$plusargs("params=%s", params))
            model.load(params);
        if ($value$plusargs("fclk=%g", fclk))
            period_ns = 1e9 / fclk;
        if (!$value$plusargs("span=%g", span))
            span = 0.006;
        if (!$value$plusargs("points=%d", points))
            points = 5;

        if ($test$plusargs("calibrate")) begin
            calibrate(found);
            sweep("cal", found, span, points);
        end

        // +codes=8,24,40 sweeps around the notch at each code
        if ($value$plusargs("codes=%s", codes)) begin
            position = 0;
            while (position < codes.len()) begin
                if ($sscanf(codes.substr(position, codes.len() - 1), "%d", code) != 1 || code < 0 || code > 63)
                    $fatal(1, "notch_model_tb: +codes=%s is not a list of codes", codes);
                sweep("code", code, span, points);
                while (position < codes.len() && codes[position] != ",")
                    position++;
                position++;
            end
        end

        if ($value$plusargs("grid=%s", grid))
            tones_from(grid);

        $fclose(out);
        $finish;
    end

endmodule
