// ----------------------------------------------------------------------------
// model_player.sv  plays listed conversions through the model
// ----------------------------------------------------------------------------

`timescale 1ps / 1fs

// Each stimulus line holds the clk period of a conversion and its start and
// stop edges in ps. Every clk period is logged as its index, code and valid
// 300 ps after its edge.
module model_player;

  parameter PARAMETERS = "model.params";
  parameter STIMULUS   = "stimulus.txt";
  parameter CODES      = "codes.txt";

  localparam real ClockPeriod = 10000.0;
  localparam real FirstClock  = 500.0;
  localparam real PulseWidth  = 3000.0;
  localparam real ReadDelay   = 300.0;

  logic       clk, rst_n, en, start, stop;
  logic [8:0] code;
  logic       valid;

  tdc_model #(.PARAMETERS(PARAMETERS)) model (.*);

  // ---------------------------------------------------------------- stimulus
  int  periods [$];
  real starts [$], stops [$];

  initial begin
    int  file, fields, period_index;
    real start_time, stop_time;
    string line;

    file = $fopen(STIMULUS, "r");
    if (file == 0) $fatal(1, "model_player: cannot open %s", STIMULUS);
    while ($fgets(line, file) != 0) begin
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      fields = $sscanf(line, "%d %f %f", period_index, start_time, stop_time);
      if (fields != 3) $fatal(1, "model_player: garbled stimulus line '%s'", line);
      periods.push_back(period_index);
      starts.push_back(start_time);
      stops.push_back(stop_time);
    end
    $fclose(file);
    if (periods.size() == 0) $fatal(1, "model_player: %s holds no conversion", STIMULUS);
  end

  // ---------------------------------------------------------------- clock, reset, enable
  // Driven from time 0, so that the reset's falling edge is an event.
  initial begin
    {clk, rst_n, en, start, stop} = '0;
    #(250.0) en = 1'b1;
    #(100.0) rst_n = 1'b1;
  end

  initial begin
    #(FirstClock);
    forever begin
      clk = 1'b1;
      #(ClockPeriod / 2);
      clk = 1'b0;
      #(ClockPeriod / 2);
    end
  end

  // ---------------------------------------------------------------- edges
  initial begin
    #1;
    foreach (starts[index]) begin
      if (starts[index] < $realtime || stops[index] < starts[index])
        $fatal(1, "model_player: conversion %0d is out of order", index);
      #(starts[index] - $realtime) start = 1'b1;
      if (stops[index] - starts[index] < PulseWidth) begin
        #(stops[index] - $realtime) stop = 1'b1;
        #(starts[index] + PulseWidth - $realtime) start = 1'b0;
        #(stops[index] + PulseWidth - $realtime) stop = 1'b0;
      end else begin
        #(PulseWidth) start = 1'b0;
        #(stops[index] - $realtime) stop = 1'b1;
        #(PulseWidth) stop = 1'b0;
      end
    end
  end

  // ---------------------------------------------------------------- log
  initial begin
    int file, last;
    file = $fopen(CODES, "w");
    if (file == 0) $fatal(1, "model_player: cannot write %s", CODES);
    #2;
    last = periods[periods.size() - 1] + 2;
    #(FirstClock + ReadDelay - $realtime);
    for (int index = 0; index <= last; index++) begin
      $fdisplay(file, "%0d %0d %0d", index, code, valid);
      #(ClockPeriod);
    end
    $fclose(file);
    $finish;
  end

endmodule
