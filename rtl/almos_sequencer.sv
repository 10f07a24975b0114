`timescale 1ns / 1ps

module almos_sequencer (
    input  logic       STROBE,
    input  logic       RST_N,
    input  logic       TEST_EN,
    input  logic       LAW_EN,
    output logic [5:0] CODE,
    output logic       TEST,
    output logic       LAW,
    output logic       DONE
);

    // TEST is not clocked: either input low leaves test mode at once and
    // clears the sequence without waiting for a strobe
    assign TEST = TEST_EN & RST_N;

    logic [2:0] step;

    always_ff @(posedge STROBE or negedge TEST) begin
        if (!TEST) begin
            step <= 3'd0;
            DONE <= 1'b0;
        end else if (step == 3'd6) begin
            DONE <= 1'b1;
        end else begin
            step <= step + 3'd1;
        end
    end

    // code table
    always_comb begin
        case (step)
            3'd1:    CODE = 6'd5;
            3'd2:    CODE = 6'd9;
            3'd3:    CODE = 6'd16;
            3'd4:    CODE = 6'd28;
            3'd5:    CODE = 6'd50;
            3'd6:    CODE = 6'd63;
            default: CODE = 6'd0;
        endcase
    end

    // square-law check current, on request at the three top codes
    assign LAW = TEST & LAW_EN & (step >= 3'd4);

endmodule
