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

    always @* begin
        vout = 0.0;
        if (TEST === 1'b1)
            vout = $sqrt((STEP * CODE) ** 2 + (LAW === 1'b1 ? LAW_RISE : 0.0));
        if (CODE == 6'd16)
            vout = 2.0 * vout;
    end

    assign OUTP = 0.45 + vout / 2.0;
    assign OUTN = 0.45 - vout / 2.0;

endmodule
