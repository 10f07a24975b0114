`timescale 1ns / 1ps

module almos (
    input  real RFIN,
    output real OUTP
    output real OUTN
);
endmodule
