`timescale 1ns / 1ps

module almos (
    input  real        RFIN,
    output real        OUTP,
    output real        OUTN,
    input  logic       TEST,
    input  logic       LAW,
    input  logic [5:0] CODE,
    input  real        VDD,
    input  real        VSS
);

    localparam real STEP = 4.0e-3;
    localparam real LAW_RISE = 4.0e-3;

    real vout;

    // reference pair current as cosh(u / SLOPE), u = VOUT / 2
    localparam real SLOPE = 35.0e-3;
    localparam real LAW_CURRENT = 2.0;

    real u;

    always @* begin
        vout = 0.0;
        if (TEST === 1'b1) begin
            u = STEP * CODE / 2.0;
            if (LAW === 1'b1)
                u = SLOPE * $acosh($cosh(u / SLOPE) + LAW_CURRENT);
            vout = 2.0 * u;
        end
    end

    assign OUTP = 0.45 + vout / 2.0;
    assign OUTN = 0.45 - vout / 2.0;

endmodule
