//------------------------------------------------------------------------------
// logic_tb.sv  Self-checking bench of notch_cal around the model
//------------------------------------------------------------------------------
`timescale 1ns/1ps

module logic_tb;

    localparam real PERIOD     = 50.0;
    localparam int  CAL_CYCLES = 57;
    localparam int  CAL_LIMIT  = 100;
    localparam int  STEP_EDGES = 12;
    localparam int  SWEEP      = 35;
    localparam real GM_LOW     = 0.65;
    localparam real GM_HIGH    = 1.5;
    localparam int  SHOWN      = 40;

    //--------------------------------------------------------------------------
    // Controller and model
    //--------------------------------------------------------------------------
    logic       clk      = 1'b0;
    logic       rst_n    = 1'b1;
    logic       track_en = 1'b0;
    logic       ovr_en   = 1'b0;
    logic [5:0] ovr_code = 6'd0;
    logic       cmp;
    logic [5:0] core_code;
    logic [5:0] rep_code;
    logic       rep_rst;
    logic       chop;
    logic       inen;
    logic       strobe;
    logic       done;

    notch_cal cal (.*);

    notch_model model (
        .core_code (core_code),
        .rep_code  (rep_code),
        .rep_rst   (rep_rst),
        .chop      (chop),
        .inen      (inen),
        .strobe    (strobe),
        .cmp       (cmp)
    );

    // Reference replica
    // A second model instance, driven by the bench alone with the
    // controller's window, gives the answer at every code.
    logic [5:0] ref_core   = 6'd32;
    logic [5:0] ref_code   = 6'd32;
    logic       ref_rst    = 1'b1;
    logic       ref_chop   = 1'b0;
    logic       ref_inen   = 1'b0;
    logic       ref_strobe = 1'b0;
    logic       ref_cmp;

    notch_model reference (
        .core_code (ref_core),
        .rep_code  (ref_code),
        .rep_rst   (ref_rst),
        .chop      (ref_chop),
        .inen      (ref_inen),
        .strobe    (ref_strobe),
        .cmp       (ref_cmp)
    );

    always #(PERIOD / 2) clk = !clk;

    //--------------------------------------------------------------------------
    // Failures
    //--------------------------------------------------------------------------
    int failures = 0;
    int checks   = 0;

    task automatic fail(input string message);
        failures++;
        if (failures <= SHOWN)
            $display("fail: %s (at %0t)", message, $realtime);
        else if (failures == SHOWN + 1)
            $display("fail: further failures counted but not shown");
    endtask

    task automatic expect_code(input string what, input int found, input int wanted);
        checks++;
        if (found != wanted)
            fail($sformatf("%s: code %0d, expected %0d", what, found, wanted));
    endtask

    //--------------------------------------------------------------------------
    // Sequence checker
    //--------------------------------------------------------------------------
    // Outputs are sampled at each falling clock edge, so one sample follows
    // each rising edge. Every window must open with the replica code of the
    // reset cycle before it, take chop one edge later, strobe and close the
    // input on the next, and return to reset on the edge after that.
    int          edge_index = 0;
    int          age        = -1;
    logic [5:0]  window_code;
    logic [5:0]  last_core;
    logic [5:0]  last_rep;
    logic        last_rst   = 1'b1;
    logic        last_done  = 1'b0;
    logic        sequence_on = 1'b0;
    int          ovr_edges  = 0;
    int          windows    = 0;
    int          step_edge[$];
    int          step_from[$];
    int          step_to[$];

    always @(posedge clk) begin
        edge_index <= edge_index + 1;
        ovr_edges  <= ovr_en ? ovr_edges + 1 : 0;
    end

    always @(negedge clk) begin
        if (!rst_n) begin
            age = -1;
        end else if (sequence_on) begin
            // window
            if (last_rst && !rep_rst) begin
                age = 0;
                windows++;
                window_code = rep_code;
                if (rep_code != last_rep)
                    fail($sformatf("window opened at code %0d with no reset cycle at that code",
                                   rep_code));
                if (!inen || chop || strobe)
                    fail("window opened without inen alone");
            end else if (age >= 0) begin
                age++;
                if (age < 3 && rep_code != window_code)
                    fail($sformatf("replica code moved from %0d to %0d inside a window",
                                   window_code, rep_code));
                case (age)
                    1: if (rep_rst || !inen || !chop || strobe)
                           fail("second window edge: expected chop with inen, no strobe");
                    2: if (rep_rst || inen || !chop || !strobe)
                           fail("third window edge: expected strobe with chop, inen low");
                    default: begin
                        if (!rep_rst || inen || chop || strobe)
                            fail("decision edge: expected reset with every window line low");
                        age = -1;
                    end
                endcase
            end else if (!rep_rst || inen || chop || strobe) begin
                fail("window line active outside a window");
            end

            // core code
            if (core_code != last_core) begin
                if (ovr_edges >= 2 && core_code == ovr_code) begin
                    // manual code
                end else if (!(rep_rst && !last_rst && age == -1) && !(done && !last_done)) begin
                    fail($sformatf("core code moved from %0d to %0d off a decision edge",
                                   last_core, core_code));
                end else if (last_done && ovr_edges == 0
                             && (core_code - last_core != 1 && last_core - core_code != 1)) begin
                    fail($sformatf("tracking moved the core from %0d to %0d", last_core,
                                   core_code));
                end
                step_edge.push_back(edge_index);
                step_from.push_back(last_core);
                step_to.push_back(core_code);
            end

            if (last_done && !done)
                fail("done fell without a reset");
        end
        last_core = core_code;
        last_rep  = rep_code;
        last_rst  = rep_rst;
        last_done = done;
    end

    task automatic clear_steps();
        step_edge.delete();
        step_from.delete();
        step_to.delete();
    endtask

    //--------------------------------------------------------------------------
    // Reference answers and the rounding code
    //--------------------------------------------------------------------------
    // Entered on a clock edge with the reference in reset; leaves it in reset
    // on the decision edge, with the answer.
    task automatic measure(input int code, input real gm, input real offset,
                           output logic answer);
        reference.gm_scale   = gm;
        reference.cmp_offset = offset;
        ref_code <= code[5:0];
        @(posedge clk);
        ref_rst  <= 1'b0;
        ref_inen <= 1'b1;
        @(posedge clk);
        ref_chop <= 1'b1;
        @(posedge clk);
        ref_inen   <= 1'b0;
        ref_strobe <= 1'b1;
        @(posedge clk);
        answer = ref_cmp;
        ref_strobe <= 1'b0;
        ref_chop   <= 1'b0;
        ref_rst    <= 1'b1;
    endtask

    // Rounding code as the replica sees it. The core arrays carry half a unit
    // more than the replica, so the last code at which the replica still
    // reads C too small is the code that rounds the core's, and the SAR must
    // land on it exactly. Code 0 is never tried by the SAR.
    task automatic replica_code(input real gm, input real offset, output int code);
        logic answer;
        logic answers[64];
        int   turns;

        @(posedge clk);
        for (int trial = 0; trial < 64; trial++) begin
            measure(trial, gm, offset, answer);
            answers[trial] = answer;
        end

        code  = 0;
        turns = 0;
        for (int trial = 1; trial < 64; trial++) begin
            if (answers[trial] === 1'b1) code = trial;
            if (answers[trial] !== answers[trial - 1]) turns++;
            if ($isunknown(answers[trial]))
                fail($sformatf("model answer unknown at code %0d, gm %.4f", trial, gm));
        end
        if (turns > 1 || (turns == 1 && answers[0] !== 1'b1))
            fail($sformatf("model answers not monotonic in code at gm %.4f", gm));
    endtask

    // gm at which the answer at one code turns from 0 to 1
    task automatic turning_gm(input int code, output real gm);
        real  low  = 0.3;
        real  high = 3.0;
        logic answer;

        @(posedge clk);
        repeat (24) begin
            gm = 0.5 * (low + high);
            measure(code, gm, 0.0, answer);
            if (answer) high = gm;
            else        low  = gm;
        end
        gm = 0.5 * (low + high);
    endtask

    //--------------------------------------------------------------------------
    // Controller runs
    //--------------------------------------------------------------------------
    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic check_reset_state(input string where);
        checks++;
        if (core_code !== 6'd32 || rep_code !== 6'd32 || rep_rst !== 1'b1 || chop !== 1'b0
            || inen !== 1'b0 || strobe !== 1'b0 || done !== 1'b0)
            fail($sformatf("%s: outputs in reset are core %0d, replica %0d, %b%b%b%b%b", where,
                           core_code, rep_code, rep_rst, chop, inen, strobe, done));
    endtask

    // Reset, start-up SAR and done; returns the code and the edges taken
    task automatic calibrate(input real gm, input real offset, input logic tracking,
                             output int code, output int edges);
        model.gm_scale   = gm;
        model.cmp_offset = offset;
        track_en         = tracking;

        #(PERIOD * 0.3) rst_n = 1'b0;
        sequence_on = 1'b1;
        cycles(3);
        #(PERIOD * 0.6);
        check_reset_state("reset");
        rst_n = 1'b1;

        edges   = 0;
        windows = 0;
        clear_steps();
        while (!done && edges < CAL_LIMIT) begin
            @(posedge clk);
            edges++;
            #1;
        end
        code = core_code;

        checks++;
        if (!done)
            fail($sformatf("no done within %0d cycles at gm %.4f", CAL_LIMIT, gm));
        else if (edges != CAL_CYCLES)
            fail($sformatf("done after %0d cycles, expected %0d", edges, CAL_CYCLES));
        if (windows != 6)
            fail($sformatf("start-up made %0d windows, expected 6", windows));
        if (rep_code != core_code)
            fail($sformatf("replica at %0d and core at %0d after start-up", rep_code, core_code));

        // let the checker log the start-up load before any test clears the steps
        @(negedge clk);
        #1;
    endtask

    // Wait for the next decision edge, so a change lands between windows
    task automatic at_decision();
        @(posedge rep_rst);
        #1;
    endtask

    // One-unit steps toward a target, STEP_EDGES apart, ending on it
    task automatic check_walk(input string what, input int start, input int target);
        int direction = (target > start) ? 1 : -1;
        int position  = start;

        checks++;
        if (step_to.size() != ((target > start) ? target - start : start - target))
            fail($sformatf("%s: %0d steps from %0d to %0d", what, step_to.size(), start, target));
        for (int index = 0; index < step_to.size(); index++) begin
            if (step_from[index] != position || step_to[index] != position + direction)
                fail($sformatf("%s: step %0d went from %0d to %0d", what, index,
                               step_from[index], step_to[index]));
            if (index > 0 && step_edge[index] - step_edge[index - 1] != STEP_EDGES)
                fail($sformatf("%s: step %0d came %0d edges after the last", what, index,
                               step_edge[index] - step_edge[index - 1]));
            position = step_to[index];
        end
        expect_code({what, ", end of walk"}, core_code, target);
    endtask

    task automatic check_hold(input string what, input int measurements);
        clear_steps();
        cycles(4 * measurements);
        checks++;
        if (step_to.size() != 0)
            fail($sformatf("%s: %0d core steps at constant gm, first from %0d to %0d", what,
                           step_to.size(), step_from[0], step_to[0]));
    endtask

    //--------------------------------------------------------------------------
    // Tests
    //--------------------------------------------------------------------------
    string  parameters;
    int     code;
    int     edges;
    int     wanted;
    int     target;
    int     worst_edges;
    int     points;
    int     centre;
    int     rounding;
    int     rounded = 0;
    real    position;
    real    distance;
    real    worst_distance = 0.0;
    real    worst_gm;
    int     seed = 7;
    real    gm;
    real    gm_next;
    real    offsets[3] = '{0.0, 2e-3, -2e-3};
    real    factors[4] = '{1.07, 1.0 / 1.07, 0.93, 1.0 / 0.93};
    real    turn_low;
    real    turn_high;
    real    lsb;

    initial begin
        $timeformat(-9, 1, " ns", 0);
        if ($value$plusargs("params=%s", parameters)) begin
            model.load(parameters);
            reference.load(parameters);
        end

        // Start-up over the tuning range, with the comparator offsets
        worst_edges = 0;
        points      = 0;
        for (int point = 0; point < SWEEP + 2; point++) begin
            if (point < SWEEP) gm = GM_LOW + (GM_HIGH - GM_LOW) * point / (SWEEP - 1);
            else               gm = (point == SWEEP) ? 0.55 : 1.7;
            for (int which = 0; which < 3; which++) begin
                if (which > 0 && point % 5 != 2) continue;
                reference.gm_scale = gm;
                position = reference.code_for_hz(10e6);
                replica_code(gm, offsets[which], wanted);
                calibrate(gm, offsets[which], 1'b0, code, edges);
                points++;
                expect_code($sformatf("start-up at gm %.4f, offset %.1f mV", gm,
                                      offsets[which] * 1e3), code, wanted);

                // Distance from the core's own 10 MHz point, shown but not
                // counted: it measures the replica's match to the core arrays,
                // which the controller can't change.
                rounding = (position < 0.0) ? 0 : ((position > 63.0) ? 63 : $rtoi(position + 0.5));
                distance = (position < 0.0 || position > 63.0) ? 0.0 : $abs(code - position);
                if (code == rounding) rounded++;
                if (distance > worst_distance) begin
                    worst_distance = distance;
                    worst_gm       = gm;
                end
                if (edges > worst_edges) worst_edges = edges;
                if (point == SWEEP)     expect_code("start-up below the range", code, 0);
                if (point == SWEEP + 1) expect_code("start-up above the range", code, 63);
            end
        end
        $display("start-up: %0d runs, all checked against the replica's code, longest %0d cycles",
                 points, worst_edges);
        $display("core: %0d runs at the core's rounding code, worst %.2f LSB from its 10 MHz code at gm %.4f",
                 rounded, worst_distance, worst_gm);

        // Hold at constant gm, tracking on
        for (int which = 0; which < 3; which++) begin
            gm = (which == 0) ? 1.0 : ((which == 1) ? GM_LOW : GM_HIGH);
            calibrate(gm, 0.0, 1'b1, code, edges);
            check_hold($sformatf("hold at gm %.4f", gm), 60);
        end

        // Hold with the threshold a hair above and below one code
        replica_code(1.0, 0.0, centre);
        turning_gm(centre, turn_low);
        turning_gm(centre + 1, turn_high);
        lsb = turn_high - turn_low;
        for (int which = 0; which < 3; which++) begin
            case (which)
                0:       gm = turn_low * (1.0 + 1e-5);
                1:       gm = turn_high * (1.0 - 1e-5);
                default: gm = 0.5 * (turn_low + turn_high);
            endcase
            replica_code(gm, 0.0, wanted);
            calibrate(gm, 0.0, 1'b1, code, edges);
            expect_code($sformatf("start-up at gm %.6f", gm), code, wanted);
            check_hold($sformatf("hold at gm %.6f", gm), 40);
        end

        // Dead band: gm dithered by up to 0.4 of a unit each window
        gm = 0.5 * (turn_low + turn_high);
        calibrate(gm, 0.0, 1'b1, code, edges);
        clear_steps();
        repeat (60) begin
            at_decision();
            model.gm_scale = gm + lsb * 0.4 * $dist_uniform(seed, -1000, 1000) / 1000.0;
        end
        checks++;
        if (step_to.size() != 0)
            fail($sformatf("dead band: %0d steps with gm dithered inside one unit", step_to.size()));

        // Dither centred on a turning point: the core stays within one unit
        gm = turn_low;
        calibrate(gm, 0.0, 1'b1, code, edges);
        checks++;
        if (code < centre - 1 || code > centre)
            fail($sformatf("start-up at a turning point: code %0d, expected %0d or %0d", code,
                           centre - 1, centre));
        clear_steps();
        repeat (80) begin
            at_decision();
            model.gm_scale = gm + lsb * 0.4 * $dist_uniform(seed, -1000, 1000) / 1000.0;
        end
        for (int index = 0; index < step_to.size(); index++) begin
            checks++;
            if (step_to[index] < centre - 1 || step_to[index] > centre)
                fail($sformatf("dead band at a turning point: core at %0d, turning code %0d",
                               step_to[index], centre));
        end
        $display("dead band: one unit is %.5f of gm at code %0d, %0d steps at its turning point",
                 lsb, centre, step_to.size());

        // Tracking walks up and down
        gm = 1.0;
        calibrate(gm, 0.0, 1'b1, code, edges);
        for (int leg = 0; leg < 4; leg++) begin
            gm_next = gm * factors[leg];
            replica_code(gm_next, 0.0, target);
            code = core_code;
            at_decision();
            clear_steps();
            model.gm_scale = gm_next;
            cycles(STEP_EDGES * ((target > code) ? target - code : code - target) + 3 * STEP_EDGES);
            check_walk($sformatf("walk from %0d at gm %.4f", code, gm_next), code, target);
            check_hold($sformatf("hold after the walk to %0d", target), 30);
            gm = gm_next;
        end

        // Manual code, released into tracking
        wanted = centre;
        calibrate(1.0, 0.0, 1'b1, code, edges);
        for (int which = 0; which < 3; which++) begin
            ovr_code = (which == 0) ? 6'd0 : ((which == 1) ? 6'd63 : 6'(wanted + 5));
            #(PERIOD * 0.4) ovr_en = 1'b1;
            cycles(3);
            #1 expect_code("manual code after three edges", core_code, ovr_code);
            @(negedge clk);
            #1 clear_steps();
            cycles(40);
            checks++;
            if (step_to.size() != 0 || core_code != ovr_code)
                fail($sformatf("manual code %0d not held, core at %0d", ovr_code, core_code));
            at_decision();
            ovr_en = 1'b0;
            clear_steps();
            cycles(STEP_EDGES * ((wanted > ovr_code) ? wanted - ovr_code : ovr_code - wanted)
                   + 3 * STEP_EDGES);
            check_walk($sformatf("walk from manual code %0d", ovr_code), ovr_code, wanted);
        end

        // Manual code released with tracking off, then tracking on
        ovr_code = 6'(wanted - 3);
        track_en = 1'b0;
        #(PERIOD * 0.4) ovr_en = 1'b1;
        cycles(10);
        ovr_en = 1'b0;
        clear_steps();
        cycles(200);
        expect_code("manual code kept with tracking off", core_code, ovr_code);
        checks++;
        if (step_to.size() != 0)
            fail("core moved with tracking off");
        code = core_code;
        #(PERIOD * 0.4) track_en = 1'b1;
        clear_steps();
        cycles(STEP_EDGES * 3 + 3 * STEP_EDGES);
        check_walk("walk after tracking is enabled", code, wanted);

        // Manual code held through start-up
        ovr_code = 6'd17;
        ovr_en   = 1'b1;
        calibrate(1.0, 0.0, 1'b1, code, edges);
        expect_code("manual code through start-up", code, 17);
        cycles(40);
        expect_code("manual code held after start-up", core_code, 17);
        at_decision();
        ovr_en = 1'b0;
        clear_steps();
        cycles(STEP_EDGES * ((wanted > 17) ? wanted - 17 : 17 - wanted) + 3 * STEP_EDGES);
        check_walk("walk from the manual code held through start-up", 17, wanted);

        // Tracking off: windows stop and the core holds against a new gm
        #(PERIOD * 0.4) track_en = 1'b0;
        cycles(8);
        model.gm_scale = 1.1;
        windows = 0;
        clear_steps();
        cycles(200);
        checks++;
        if (windows != 0 || step_to.size() != 0 || rep_code != core_code)
            fail($sformatf("tracking off: %0d windows, %0d steps, replica %0d, core %0d",
                           windows, step_to.size(), rep_code, core_code));

        $display("checks made: %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // Bench time limit
    initial begin
        #50_000_000;
        fail("bench time limit reached");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
