//------------------------------------------------------------------------------
// notch_cal.sv  SAR controller for the notch capacitor code
//------------------------------------------------------------------------------
`timescale 1ns/1ps

module notch_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic [5:0] code,
    output logic       rep_rst,
    output logic       chop,
    output logic       inen,
    output logic       strobe,
    output logic       done
);

    typedef enum logic [1:0] {WAIT, RESOLVE, HOLD} state_t;

    state_t     state;
    logic [2:0] bit_index;
    logic [4:0] count;
    logic [1:0] reset_sync;
    logic       reset_n;

    // Reset synchroniser
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // Sequencer
    // The last wait edge is e0 of bit 5. In RESOLVE, count[1:0] is the index
    // of the edge last made, so e4 of one bit is e0 of the next.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            state     <= WAIT;
            bit_index <= 3'd5;
            count     <= '0;
            code      <= 6'b100000;
            rep_rst   <= 1'b1;
            inen      <= 1'b0;
            chop      <= 1'b0;
            strobe    <= 1'b0;
            done      <= 1'b0;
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
                            strobe          <= 1'b0;
                            chop            <= 1'b0;
                            rep_rst         <= 1'b1;
                            code[bit_index] <= cmp;
                            if (bit_index == 3'd0) begin
                                state <= HOLD;
                                done  <= 1'b1;
                            end else begin
                                code[bit_index - 3'd1] <= 1'b1;
                                bit_index              <= bit_index - 3'd1;
                            end
                        end
                    endcase
                end

                default: ;
            endcase
        end

endmodule
