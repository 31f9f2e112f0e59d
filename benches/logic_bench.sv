// ----------------------------------------------------------------------------
// logic_bench.sv  plays timed input events through the model
// ----------------------------------------------------------------------------

`timescale 1ps / 1fs

// Each stimulus line is "time signal value", times in ps and in order. A
// "read" line logs the read index, code and valid, in binary so that an
// unknown bit shows.
module logic_bench;

  parameter PARAMETERS = "ideal.params";
  parameter STIMULUS   = "stimulus.txt";
  parameter OUTPUTS    = "outputs.txt";

  logic       clk, rst_n, en, start, stop;
  logic [8:0] code;
  logic       valid;

  tdc_model #(.PARAMETERS(PARAMETERS)) model (.*);

  // Every input is driven from time 0, so that the reset's fall is an event.
  initial begin
    int    input_file, output_file, fields, value, line;
    real   instant;
    string signal;

    {clk, rst_n, en, start, stop} = '0;
    input_file = $fopen(STIMULUS, "r");
    if (input_file == 0) $fatal(1, "logic_bench: cannot open %s", STIMULUS);
    output_file = $fopen(OUTPUTS, "w");
    if (output_file == 0) $fatal(1, "logic_bench: cannot write %s", OUTPUTS);

    line = 0;
    forever begin
      fields = $fscanf(input_file, "%f %s %d", instant, signal, value);
      line++;
      if (fields <= 0 && $feof(input_file)) break;
      if (fields != 3) $fatal(1, "logic_bench: garbled event %0d in %s", line, STIMULUS);
      if (instant < $realtime) $fatal(1, "logic_bench: event %0d of %s is out of order", line, STIMULUS);
      #(instant - $realtime);
      if      (signal == "clk")   clk   = value[0];
      else if (signal == "rst_n") rst_n = value[0];
      else if (signal == "en")    en    = value[0];
      else if (signal == "start") start = value[0];
      else if (signal == "stop")  stop  = value[0];
      else if (signal == "read")  $fdisplay(output_file, "%0d %b %b", value, code, valid);
      else $fatal(1, "logic_bench: unknown signal '%s' in %s", signal, STIMULUS);
    end

    $fclose(input_file);
    $fclose(output_file);
    $finish;
  end

endmodule
