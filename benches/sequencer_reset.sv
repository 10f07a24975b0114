`timescale 1ns / 1ps

module sequencer_reset;

    // one sequencer cleared by RST_N, one by TEST_EN
    logic       strobe[2];
    logic       rst_n[2];
    logic       test_en[2];
    logic       law_en[2];
    logic [5:0] code[2];
    logic       test[2];
    logic       law[2];
    logic       done[2];

    for (genvar i = 0; i < 2; i++) begin : dut
        almos_sequencer sequencer (
            .STROBE (strobe[i]),
            .RST_N  (rst_n[i]),
            .TEST_EN(test_en[i]),
            .LAW_EN (law_en[i]),
            .CODE   (code[i]),
            .TEST   (test[i]),
            .LAW    (law[i]),
            .DONE   (done[i])
        );
    end

    string clearing[2] = '{"RST_N", "TEST_EN"};
    int unknowns = 0;

    task automatic count_unknowns(input int i, input string when);
        logic [8:0] outputs;
        int bits;
        outputs = {code[i], test[i], law[i], done[i]};
        bits = 0;
        for (int b = 0; b < 9; b++)
            if (outputs[b] !== 1'b0 && outputs[b] !== 1'b1) bits++;
        if (bits > 0)
            $display("%0d unknown output bits, %s as the clearing input, %s (CODE %b, TEST %b, LAW %b, DONE %b)",
                     bits, clearing[i], when, code[i], test[i], law[i], done[i]);
        unknowns += bits;
    endtask

    task automatic set_clear(input int i, input logic level);
        if (i == 0) rst_n[i] = level;
        else test_en[i] = level;
    endtask

    task automatic set_other(input int i, input logic level);
        if (i == 0) test_en[i] = level;
        else rst_n[i] = level;
    endtask

    initial begin
        for (int i = 0; i < 2; i++) begin
            // every input unknown, then the clearing input low
            #10;
            set_clear(i, 1'b0);
            #1;
            count_unknowns(i, "in reset with the other inputs unknown");

            // a strobe edge from unknown must not disturb the reset
            strobe[i] = 1'b1;
            #1;
            count_unknowns(i, "in reset after a strobe from unknown");

            strobe[i] = 1'b0;
            law_en[i] = 1'b1;
            set_other(i, 1'b1);
            #1;
            count_unknowns(i, "in reset with the other inputs driven");

            // release and the whole sequence
            set_clear(i, 1'b1);
            #1;
            count_unknowns(i, "after release");
            for (int step = 1; step <= 8; step++) begin
                law_en[i] = 1'b0;
                strobe[i] = 1'b1;
                #5;
                strobe[i] = 1'b0;
                #5;
                count_unknowns(i, $sformatf("after strobe %0d, LAW_EN low", step));
                law_en[i] = 1'b1;
                #1;
                count_unknowns(i, $sformatf("after strobe %0d, LAW_EN high", step));
            end

            // clearing again from the end of the sequence
            set_clear(i, 1'b0);
            #1;
            count_unknowns(i, "cleared after DONE");
        end

        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
