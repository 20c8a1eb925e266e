//------------------------------------------------------------------------------
// notch_cal.sv  SAR and tracking controller for the notch capacitor codes
//------------------------------------------------------------------------------
`timescale 1ns/1ps

module notch_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    input  logic       track_en,
    input  logic       ovr_en,
    input  logic [5:0] ovr_code,
    output logic [5:0] core_code,
    output logic [5:0] rep_code,
    output logic       rep_rst,
    output logic       chop,
    output logic       inen,
    output logic       strobe,
    output logic       done
);

    typedef enum logic [1:0] {WAIT, RESOLVE, TRACK} state_t;

    state_t     state;
    logic [2:0] bit_index;
    logic [4:0] count;
    logic [1:0] reset_sync;
    logic       reset_n;
    logic [1:0] track_sync;
    logic [1:0] override_sync;
    logic       tracking;
    logic       override;
    logic       decide;
    logic       upper;
    logic       lower_small;
    logic       valid;
    logic [5:0] above;
    logic [5:0] core_next;
    logic       upper_next;
    logic       moved;

    // Reset synchroniser
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // Mode input synchronisers
    // ovr_code is sampled only while the synchronised ovr_en is high, so it
    // must settle before ovr_en rises and hold until it falls.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            track_sync    <= 2'b00;
            override_sync <= 2'b00;
        end else begin
            track_sync    <= {track_sync[0], track_en};
            override_sync <= {override_sync[0], ovr_en};
        end

    assign tracking = track_sync[1];
    assign override = override_sync[1];

    // Tracking decision
    // A decision counts only if the replica ran at the code that its half of
    // the pair expects, with no override. The first decision after any change
    // of the core code is void too, because the core arrays switching one
    // reset cycle before the window disturb the replica enough to flip a
    // decision next to the threshold. A void decision starts the pair again
    // at the lower code.
    assign decide = (count[1:0] == 2'd3);
    assign above  = (core_code == 6'd63) ? 6'd63 : core_code + 6'd1;
    assign valid  = !override && !moved && (rep_code == (upper ? above : core_code));

    // Next core code
    always_comb begin
        core_next  = core_code;
        upper_next = upper;
        if (override)
            core_next = ovr_code;
        else if (state == RESOLVE && decide && bit_index == 3'd0)
            core_next = {rep_code[5:1], cmp};
        else if (state == TRACK && decide && valid && upper) begin
            if (lower_small && cmp && core_code != 6'd63)
                core_next = core_code + 6'd1;
            else if (!lower_small && !cmp && core_code != 6'd0)
                core_next = core_code - 6'd1;
        end

        if (state != TRACK || !decide || !valid)
            upper_next = 1'b0;
        else
            upper_next = !upper;
    end

    // Core register
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) core_code <= 6'b100000;
        else          core_code <= core_next;

    // Core change since the last decision
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)                    moved <= 1'b0;
        else if (core_next != core_code) moved <= 1'b1;
        else if (decide)                 moved <= 1'b0;

    // Sequencer
    // The last wait edge is e0 of bit 5. count[1:0] is the index of the edge
    // last made, so e4 of one measurement is e0 of the next.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            state       <= WAIT;
            bit_index   <= 3'd5;
            count       <= '0;
            rep_code    <= 6'b100000;
            rep_rst     <= 1'b1;
            inen        <= 1'b0;
            chop        <= 1'b0;
            strobe      <= 1'b0;
            done        <= 1'b0;
            upper       <= 1'b0;
            lower_small <= 1'b0;
        end else begin
            case (state)
                WAIT: begin
                    count <= count + 5'd1;
                    if (count == 5'd31) begin
                        state   <= RESOLVE;
                        count   <= 5'd1;
                        rep_rst <= 1'b0;
                        inen    <= 1'b1;
                    end
                end

                RESOLVE: begin
                    count <= count + 5'd1;
                    case (count[1:0])
                        2'd0: begin
                            rep_rst <= 1'b0;
                            inen    <= 1'b1;
                        end
                        2'd1: chop <= 1'b1;
                        2'd2: begin
                            inen   <= 1'b0;
                            strobe <= 1'b1;
                        end
                        2'd3: begin
                            strobe  <= 1'b0;
                            chop    <= 1'b0;
                            rep_rst <= 1'b1;
                            if (bit_index == 3'd0) begin
                                state    <= TRACK;
                                done     <= 1'b1;
                                rep_code <= core_next;
                            end else begin
                                rep_code[bit_index]        <= cmp;
                                rep_code[bit_index - 3'd1] <= 1'b1;
                                bit_index                  <= bit_index - 3'd1;
                            end
                        end
                    endcase
                end

                TRACK: begin
                    case (count[1:0])
                        2'd0: begin
                            if (tracking) begin
                                count   <= count + 5'd1;
                                rep_rst <= 1'b0;
                                inen    <= 1'b1;
                            end else begin
                                upper    <= 1'b0;
                                rep_code <= core_next;
                            end
                        end
                        2'd1: begin
                            count <= count + 5'd1;
                            chop  <= 1'b1;
                        end
                        2'd2: begin
                            count  <= count + 5'd1;
                            inen   <= 1'b0;
                            strobe <= 1'b1;
                        end
                        2'd3: begin
                            count    <= count + 5'd1;
                            strobe   <= 1'b0;
                            chop     <= 1'b0;
                            rep_rst  <= 1'b1;
                            upper    <= upper_next;
                            rep_code <= upper_next
                                        ? ((core_next == 6'd63) ? 6'd63 : core_next + 6'd1)
                                        : core_next;
                            if (valid && !upper)
                                lower_small <= cmp;
                        end
                    endcase
                end

                default: ;
            endcase
        end

endmodule
