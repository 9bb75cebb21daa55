// Nagsteer model bench
`timescale 1ps / 1fs

module nagsteer_model_tb;

  localparam real PERIOD = 10000.0;

  logic clk = 1'b1, pd = 1'b0, test_en = 1'b0;
  logic [7:0] d = '0;
  logic [11:0] t = '0;
  real ioutp, ioutn;

  nagsteer_model dut (.*);

  integer codes [0:65535];
  integer count = 0;
  integer samples = 0;
  real sample_ps = 5.0;

  // clock: high at 0, rising edges at k * PERIOD
  always #(PERIOD / 2) clk = ~clk;

  // Read the codes, one a clock, then give D each code 1 ns after the falling edge before its
  // rising edge (code k is taken at k * PERIOD, code 0 at time 0).
  initial begin
    string codes_path, samples_path;
    integer file, code, got;
    if (!$value$plusargs("codes=%s", codes_path)) $fatal(1, "nagsteer_model_tb: give +codes=FILE");
    file = $fopen(codes_path, "r");
    if (file == 0) $fatal(1, "nagsteer_model_tb: cannot open %s", codes_path);
    while (!$feof(file)) begin
      got = $fscanf(file, "%d", code);
      if (got == 1) begin
        if (code < 0 || code > 255) $fatal(1, "nagsteer_model_tb: code %0d out of range", code);
        codes[count] = code;
        count++;
      end else if (!$feof(file)) begin
        $fatal(1, "nagsteer_model_tb: %s: unreadable text", codes_path);
      end
    end
    $fclose(file);
    if (count == 0) $fatal(1, "nagsteer_model_tb: %s holds no code", codes_path);
    if ($value$plusargs("samples=%s", samples_path)) samples = $fopen(samples_path, "w");
    void'($value$plusargs("sample_ps=%g", sample_ps));
    d = codes[0];
    #(0.6 * PERIOD);
    for (int k = 1; k < count; k++) begin
      d = codes[k];
      #(PERIOD);
    end
    #(PERIOD);
    $finish;
  end

  // Apply the pin changes of an optional file, one a line: time (ps), PD, TEST_EN, T.
  initial begin
    string pins_path;
    integer file, got, pd_level, test_level, t_value;
    real when;
    if ($value$plusargs("pins=%s", pins_path)) begin
      file = $fopen(pins_path, "r");
      if (file == 0) $fatal(1, "nagsteer_model_tb: cannot open %s", pins_path);
      while (!$feof(file)) begin
        got = $fscanf(file, "%g %d %d %d", when, pd_level, test_level, t_value);
        if (got == 4) begin
          if (when < $realtime || t_value < 0 || t_value > 4095 || pd_level < 0 || pd_level > 1
              || test_level < 0 || test_level > 1)
            $fatal(1, "nagsteer_model_tb: %s: a pin change out of order or out of range", pins_path);
          #(when - $realtime);
          pd = pd_level;
          test_en = test_level;
          t = t_value;
        end else if (!$feof(file)) begin
          $fatal(1, "nagsteer_model_tb: %s: unreadable text", pins_path);
        end
      end
      $fclose(file);
    end
  end

  // Write the outputs at a fixed step.
  initial begin
    #1;
    if (samples != 0)
      forever begin
        $fdisplay(samples, "%.6f %.12e %.12e", $realtime, ioutp, ioutn);
        #(sample_ps);
      end
  end

endmodule
