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

    // TEST is decoded without a clock. Either input low leaves test mode and
    // clears the sequence at once, with no strobe.
    assign TEST = TEST_EN & RST_N;

    logic [2:0] step;

    // In simulation the clear acts on a falling edge of TEST, so a testbench
    // must take RST_N or TEST_EN low after time zero.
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
    // The default is reached only by an unknown step, and gives an unknown
    // code so that an unreset register shows at the outputs in simulation.
    always_comb begin
        case (step)
            3'd0, 3'd7: CODE = 6'd0;
            3'd1:    CODE = 6'd5;
            3'd2:    CODE = 6'd9;
            3'd3:    CODE = 6'd16;
            3'd4:    CODE = 6'd28;
            3'd5:    CODE = 6'd50;
            3'd6:    CODE = 6'd63;
            default: CODE = 6'bx;
        endcase
    end

    // law current at codes 28, 50 and 63
    assign LAW = TEST & LAW_EN & (step >= 3'd4);

endmodule
