`timescale 1ns / 1ps

module sequencer_tb;

    localparam real SETTLE_NS = 6000.0;
    localparam real WINDOW_NS = 1000.0;
    localparam real RATIO_TOLERANCE_DB = 0.25;
    localparam int FIRST_JUDGED_STEP = 3;
    localparam real LAW_TOLERANCE = 0.1;
    localparam real DRIFT_TOLERANCE = 1.0e-3;

    logic       strobe;
    logic       rst_n;
    logic       test_en;
    logic       law_en;
    logic [5:0] code;
    logic       test;
    logic       law;
    logic       done;

    real rfin = 0.0;
    real vdd = 1.2;
    real vss = 0.0;
    real outp;
    real outn;

    almos_sequencer sequencer (
        .STROBE (strobe),
        .RST_N  (rst_n),
        .TEST_EN(test_en),
        .LAW_EN (law_en),
        .CODE   (code),
        .TEST   (test),
        .LAW    (law),
        .DONE   (done)
    );

    almos macro (
        .RFIN(rfin),
        .OUTP(outp),
        .OUTN(outn),
        .TEST(test),
        .LAW (law),
        .CODE(code),
        .VDD (vdd),
        .VSS (vss)
    );

    int  codes[1:6] = '{5, 9, 16, 28, 50, 63};
    real vout[1:6];
    real vout_law[4:6];
    real rise[4:6];
    int  failures = 0;

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            $display("FAIL at %.0f ns: %s", $realtime, what);
        end
    endtask

    task automatic expect_outputs(input int expected_code, input logic expected_test,
                                  input logic expected_law, input logic expected_done,
                                  input string what);
        check(code === expected_code[5:0] && test === expected_test
              && law === expected_law && done === expected_done,
              $sformatf("%s (CODE %0d, TEST %b, LAW %b, DONE %b)", what, code, test, law, done));
    endtask

    task automatic pulse_strobe();
        strobe = 1'b1;
        #50;
        strobe = 1'b0;
        #50;
    endtask

    // mean of VOUT over the window, as the tester reads it
    task automatic read_vout(output real mean);
        real sum;
        sum = 0.0;
        for (int i = 0; i < 100; i++) begin
            #(WINDOW_NS / 100.0);
            sum += outp - outn;
        end
        mean = sum / 100.0;
    endtask

    // two windows in a row must agree
    task automatic read_settled(input string what, output real mean);
        real first;
        read_vout(first);
        read_vout(mean);
        check(mean - first <= DRIFT_TOLERANCE * mean && first - mean <= DRIFT_TOLERANCE * mean,
              $sformatf("VOUT settled %s", what));
    endtask

    // LAW must follow LAW_EN at once, and only at the three top codes
    task automatic check_law_enable(input int step);
        logic expected;
        expected = (step >= 4);
        law_en = 1'b1;
        #1;
        check(law === expected, $sformatf("LAW with LAW_EN high at code %0d", codes[step]));
        law_en = 1'b0;
        #1;
        check(law === 1'b0, $sformatf("LAW with LAW_EN low at code %0d", codes[step]));
    endtask

    task automatic strobe_to(input int step);
        pulse_strobe();
        expect_outputs(codes[step], 1'b1, 1'b0, 1'b0, $sformatf("strobe %0d", step));
    endtask

    // exit from test mode without a strobe
    task automatic check_exit(input string how);
        #1;
        expect_outputs(0, 1'b0, 1'b0, 1'b0, $sformatf("%s clears at once", how));
        pulse_strobe();
        expect_outputs(0, 1'b0, 1'b0, 1'b0, $sformatf("strobe ignored after %s", how));
    endtask

    real error_db;
    real rise_min;
    real rise_max;
    real rise_mean;

    initial begin
        // reset and entry
        // The inputs start unknown and are driven after time zero, as after
        // power-up. The flops' reset is edge-triggered in simulation, so a
        // reset held from time zero would leave them unknown.
        #10;
        {strobe, rst_n, test_en, law_en} = 4'b0000;
        #100;
        expect_outputs(0, 1'b0, 1'b0, 1'b0, "reset with RST_N and TEST_EN low");
        law_en = 1'b1;
        #1;
        check(law === 1'b0, "LAW held low in reset");
        law_en = 1'b0;
        rst_n = 1'b1;
        #1;
        check(test === 1'b0, "TEST low with TEST_EN low");
        pulse_strobe();
        expect_outputs(0, 1'b0, 1'b0, 1'b0, "strobe ignored with TEST_EN low");
        test_en = 1'b1;
        #1;
        expect_outputs(0, 1'b1, 1'b0, 1'b0, "TEST rises with TEST_EN, no strobe");
        #100;

        // production sequence
        for (int step = 1; step <= 6; step++) begin
            strobe_to(step);
            check_law_enable(step);
            #(SETTLE_NS);
            read_settled($sformatf("at code %0d", codes[step]), vout[step]);
            expect_outputs(codes[step], 1'b1, 1'b0, 1'b0,
                           $sformatf("code %0d held while reading", codes[step]));
            if (step >= 4) begin
                law_en = 1'b1;
                #(SETTLE_NS);
                read_settled($sformatf("with LAW at code %0d", codes[step]), vout_law[step]);
                expect_outputs(codes[step], 1'b1, 1'b1, 1'b0,
                               $sformatf("law reading at code %0d", codes[step]));
                law_en = 1'b0;
                #1;
            end
        end

        pulse_strobe();
        expect_outputs(63, 1'b1, 1'b0, 1'b1, "strobe 7 raises DONE");
        for (int extra = 8; extra <= 9; extra++) begin
            pulse_strobe();
            expect_outputs(63, 1'b1, 1'b0, 1'b1, $sformatf("DONE holds at strobe %0d", extra));
        end
        law_en = 1'b1;
        #1;
        check(law === 1'b1, "LAW at code 63 after DONE");
        law_en = 1'b0;
        #1;

        // readings against code 50
        // Codes 5 and 9 are read but not judged: the loop's static error and
        // the gates' common mode against the outputs' midpoint move them by
        // up to 0.7 dB on the transistors, and mismatch by far more.
        for (int step = 1; step <= 6; step++) begin
            if (vout[step] > 0.0) begin
                error_db = 20.0 * $log10((vout[step] / vout[5]) / (codes[step] / 50.0));
                $display("code %0d: vout = %.4f mV, against code 50 %+.3f dB",
                         codes[step], vout[step] * 1e3, error_db);
            end else begin
                $display("code %0d: vout = %.4f mV, not positive", codes[step], vout[step] * 1e3);
            end
            if (step >= FIRST_JUDGED_STEP) begin
                check(vout[step] > 0.0, $sformatf("VOUT positive at code %0d", codes[step]));
                check(vout[step] > 0.0 && error_db <= RATIO_TOLERANCE_DB && error_db >= -RATIO_TOLERANCE_DB,
                      $sformatf("ratio of code %0d to code 50", codes[step]));
            end
        end

        // square-law check
        for (int step = 4; step <= 6; step++) begin
            rise[step] = vout_law[step] ** 2 - vout[step] ** 2;
            $display("law at code %0d: vout = %.4f mV, rise of vout squared = %.3f mV^2",
                     codes[step], vout_law[step] * 1e3, rise[step] * 1e6);
            check(rise[step] > 0.0, $sformatf("law rise positive at code %0d", codes[step]));
        end
        rise_min = rise[4];
        rise_max = rise[4];
        for (int step = 5; step <= 6; step++) begin
            if (rise[step] < rise_min) rise_min = rise[step];
            if (rise[step] > rise_max) rise_max = rise[step];
        end
        rise_mean = (rise[4] + rise[5] + rise[6]) / 3.0;
        $display("law spread = %.2f %% of the mean rise", 100.0 * (rise_max - rise_min) / rise_mean);
        check(rise_mean > 0.0 && rise_max - rise_min <= LAW_TOLERANCE * rise_mean,
              "rises of vout squared equal at codes 28, 50 and 63");

        // exit through RST_N after DONE
        law_en = 1'b1;
        rst_n = 1'b0;
        check_exit("RST_N low after DONE");
        rst_n = 1'b1;
        #1;
        expect_outputs(0, 1'b1, 1'b0, 1'b0, "TEST back with RST_N, code 0");
        law_en = 1'b0;

        // exit through RST_N mid-sequence, with the law current on
        for (int step = 1; step <= 4; step++) strobe_to(step);
        law_en = 1'b1;
        #1;
        check(law === 1'b1, "LAW at code 28 before RST_N exit");
        rst_n = 1'b0;
        check_exit("RST_N low at code 28");
        rst_n = 1'b1;
        #1;
        expect_outputs(0, 1'b1, 1'b0, 1'b0, "restart after RST_N exit");
        law_en = 1'b0;

        // exit through TEST_EN mid-sequence, with the law current on
        for (int step = 1; step <= 5; step++) strobe_to(step);
        law_en = 1'b1;
        #1;
        check(law === 1'b1, "LAW at code 50 before TEST_EN exit");
        test_en = 1'b0;
        check_exit("TEST_EN low at code 50");
        test_en = 1'b1;
        #1;
        expect_outputs(0, 1'b1, 1'b0, 1'b0, "restart after TEST_EN exit");
        law_en = 1'b0;

        // exit through TEST_EN after DONE
        for (int step = 1; step <= 6; step++) strobe_to(step);
        pulse_strobe();
        expect_outputs(63, 1'b1, 1'b0, 1'b1, "DONE on the second pass");
        test_en = 1'b0;
        check_exit("TEST_EN low after DONE");

        // TEST against both inputs, no strobe
        for (int pattern = 0; pattern < 4; pattern++) begin
            {rst_n, test_en} = pattern[1:0];
            #1;
            check(test === (rst_n & test_en), $sformatf("TEST with RST_N %b, TEST_EN %b", rst_n, test_en));
        end

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
