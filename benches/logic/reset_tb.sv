//------------------------------------------------------------------------------
// reset_tb.sv  Unknown and floating outputs of notch_cal after reset
//------------------------------------------------------------------------------
`timescale 1ns/1ps

module reset_tb;

    localparam real PERIOD = 50.0;
    localparam int  WIDTH  = 17;

    logic       clk      = 1'b0;
    logic       running  = 1'b0;
    logic       rst_n    = 1'bx;
    logic       cmp      = 1'bx;
    logic       track_en = 1'b1;
    logic       ovr_en   = 1'b0;
    logic [5:0] ovr_code = 6'd20;
    logic [5:0] core_code;
    logic [5:0] rep_code;
    logic       rep_rst;
    logic       chop;
    logic       inen;
    logic       strobe;
    logic       done;

    logic [WIDTH-1:0] outputs;
    logic [WIDTH-1:0] seen;
    logic             armed = 1'b0;
    logic [15:0]      lfsr  = 16'hace1;
    int               unknowns;

    notch_cal cal (.*);

    assign outputs = {core_code, rep_code, rep_rst, chop, inen, strobe, done};

    // Clock, stopped until released
    always begin
        #(PERIOD / 2);
        if (running) clk = !clk;
    end

    // Comparator latch
    // Its output is unknown until the first strobe, as the StrongARM latch
    // powers up in either state. Later answers come from a fixed-seed LFSR.
    always @(posedge strobe) begin
        #(PERIOD / 2);
        cmp  = lfsr[0];
        lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    end

    // Unknown output bits
    function automatic string bit_name(input int index);
        if (index >= 11) return $sformatf("core_code[%0d]", index - 11);
        if (index >= 5)  return $sformatf("rep_code[%0d]", index - 5);
        case (index)
            4:       return "rep_rst";
            3:       return "chop";
            2:       return "inen";
            1:       return "strobe";
            default: return "done";
        endcase
    endfunction

    task automatic check(input string where);
        for (int index = 0; index < WIDTH; index++)
            if ($isunknown(outputs[index]) && !seen[index]) begin
                seen[index] = 1'b1;
                $display("reset: %s is %b at %0t (%s)", bit_name(index), outputs[index],
                         $realtime, where);
            end
    endtask

    always @(outputs) if (armed) check("on change");
    always @(negedge clk) if (armed) check("mid-cycle");

    // Reset and mode sequence
    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);
        seen = '0;

        // power-up with the clock stopped
        #20 rst_n = 1'b0;
        #20 armed = 1'b1;
        check("reset, clock stopped");

        // release after four running cycles, off the clock edge
        #60 running = 1'b1;
        cycles(4);
        #7 rst_n = 1'b1;

        // start-up and tracking
        cycles(150);

        // reset inside tracking, then inside the SAR
        #13 rst_n = 1'b0;
        #1 check("reset inside tracking");
        cycles(2);
        #11 rst_n = 1'b1;
        cycles(45);
        #17 rst_n = 1'b0;
        #1 check("reset inside the SAR");
        cycles(3);
        #9 rst_n = 1'b1;
        cycles(120);

        // manual code and tracking off
        #5 ovr_en = 1'b1;
        cycles(10);
        #5 ovr_en = 1'b0;
        cycles(30);
        #5 track_en = 1'b0;
        cycles(10);
        #5 track_en = 1'b1;
        cycles(30);

        // reset with the clock stopped
        running = 1'b0;
        #100 rst_n = 1'b0;
        #1 check("reset, clock stopped again");
        #100;

        unknowns = 0;
        for (int index = 0; index < WIDTH; index++)
            unknowns += seen[index];
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
