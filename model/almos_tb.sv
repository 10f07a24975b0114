`timescale 1ns/1ps

module almos_tb;
  parameter real STEP_NS = 0.05;
  parameter int MAX_TONES = 64;

  real rfin = 0.0;
  real outp, outn;
  real vdd = 1.2;
  real vss = 0.0;
  logic test = 1'b0;
  logic law = 1'b0;
  logic [5:0] code = 6'd0;

  almos dut (
      .RFIN(rfin), .OUTP(outp), .OUTN(outn), .TEST(test), .LAW(law), .CODE(code), .VDD(vdd), .VSS(vss)
  );

  real amplitude [MAX_TONES];
  real frequency [MAX_TONES];
  real phase [MAX_TONES];
  int tones = 0;

  string tone_file;
  int code_value;
  real start_ns, stop_ns, middle_ns, time_s, wave;
  real first_sum = 0.0, second_sum = 0.0, common_sum = 0.0;
  int first_count = 0, second_count = 0;
  int file, count;

  initial begin
    if (!$value$plusargs("tones=%s", tone_file) || !$value$plusargs("start=%f", start_ns)
        || !$value$plusargs("stop=%f", stop_ns) || !$value$plusargs("vdd=%f", vdd)) begin
      $display("error: usage +tones=FILE +start=NS +stop=NS +vdd=V");
      $fatal(1);
    end
    if (!(stop_ns > start_ns && start_ns > 0.0)) begin
      $display("error: the window must lie inside the run");
      $fatal(1);
    end
    middle_ns = (start_ns + stop_ns) / 2.0;

    // test mode, off unless asked for
    if ($value$plusargs("code=%d", code_value)) begin
      code = code_value;
      test = 1'b1;
    end
    if ($test$plusargs("law"))
      law = 1'b1;

    // amplitude at RFIN, frequency and phase of each tone
    file = $fopen(tone_file, "r");
    if (file == 0) begin
      $display("error: cannot open %s", tone_file);
      $fatal(1);
    end
    while (!$feof(file) && tones < MAX_TONES) begin
      count = $fscanf(file, "%f %f %f\n", amplitude[tones], frequency[tones], phase[tones]);
      if (count == 3)
        tones = tones + 1;
      else if (count > 0) begin
        $display("error: tone line %0d of %s is not three numbers", tones + 1, tone_file);
        $fatal(1);
      end
    end
    $fclose(file);
  end

  // The waveform is set and the output read half a step after the model's
  // update, so that neither races it.
  initial begin
    #(STEP_NS / 2.0);
    forever begin
      time_s = $realtime * 1e-9;
      wave = 0.0;
      for (int k = 0; k < tones; k++)
        wave = wave + amplitude[k] * $sin(6.283185307179586 * frequency[k] * time_s + phase[k]);
      rfin = wave;

      if ($realtime > start_ns && $realtime <= middle_ns) begin
        first_sum = first_sum + (outp - outn);
        first_count = first_count + 1;
      end else if ($realtime > middle_ns && $realtime <= stop_ns) begin
        second_sum = second_sum + (outp - outn);
        second_count = second_count + 1;
      end
      if ($realtime > start_ns && $realtime <= stop_ns)
        common_sum = common_sum + (outp + outn) / 2.0;

      if ($realtime > stop_ns) begin
        $display("tones = %0d", tones);
        if (first_count == 0 || second_count == 0) begin
          $display("error: a half window holds no sample");
          $fatal(1);
        end
        $display("first = %.12e", first_sum / first_count);
        $display("second = %.12e", second_sum / second_count);
        $display("common = %.12e", common_sum / (first_count + second_count));
        $display("stopped = %.6f", $realtime);
        $finish;
      end
      #(STEP_NS);
    end
  end

endmodule
