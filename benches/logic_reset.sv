// ----------------------------------------------------------------------------
// logic_reset.sv  unknown outputs after reset, bank words unknown
// ----------------------------------------------------------------------------

`timescale 1ps / 1fs

module logic_reset;

  parameter PARAMETERS = "ideal.params";

  localparam real ClockPeriod = 10000.0;
  localparam real FirstClock  = 500.0;
  localparam real PulseWidth  = 300.0;
  localparam int  Periods     = 24;
  localparam int  ResetPeriod = 12;

  logic       clk, rst_n, en, start, stop;
  logic [8:0] code;
  logic       valid;

  tdc_model #(.PARAMETERS(PARAMETERS)) model (.*);

  // ---------------------------------------------------------------- bank at power-up
  // The bank's latches power up unknown. The model's words start at zero,
  // so they are set unknown here and stay so until its first strobes.
  initial begin
    #1;
    model.start_word = 'x;
    model.stop_word  = 'x;
  end

  // ---------------------------------------------------------------- clock, enable, reset
  // Driven from time 0, so that the reset's fall is an event.
  initial begin
    {clk, rst_n, en, start, stop} = '0;
    #(250.0) en = 1'b1;
    #(100.0) rst_n = 1'b1;
  end

  initial begin
    #(FirstClock);
    repeat (Periods) begin
      clk = 1'b1;
      #(ClockPeriod / 2);
      clk = 1'b0;
      #(ClockPeriod / 2);
    end
  end

  // Reset again in mid-run, for two and a half periods
  initial begin
    #(FirstClock + ResetPeriod * ClockPeriod + 7000.0) rst_n = 1'b0;
    #(2 * ClockPeriod + 7000.0) rst_n = 1'b1;
  end

  // ---------------------------------------------------------------- edges
  // The first edges come well after the release: a lone stop, a lone start,
  // then a conversion every period with its start lead and interval varied.
  initial begin
    real start_lead, interval;

    #(FirstClock + 3 * ClockPeriod + 1700.0) stop = 1'b1;
    #(PulseWidth) stop = 1'b0;
    #(FirstClock + 4 * ClockPeriod + 900.0 - $realtime) start = 1'b1;
    #(PulseWidth) start = 1'b0;

    for (int period = 5; period < Periods - 1; period++) begin
      start_lead = 500.0 + 317.0 * (period % 13);
      interval   = 500.0 + 91.0 * (period % 12);
      #(FirstClock + period * ClockPeriod + start_lead - $realtime) start = 1'b1;
      #(PulseWidth) start = 1'b0;
      #(interval - PulseWidth) stop = 1'b1;
      #(PulseWidth) stop = 1'b0;
    end
  end

  // ---------------------------------------------------------------- check
  // From the first clk edge after each release, every edge is checked just
  // after it.
  int checked = 0, unknown = 0;
  bit released = 1'b0;

  always @(posedge rst_n) released = 1'b1;

  always @(posedge clk) begin
    #1;
    if (released) begin
      checked++;
      if ($isunknown(code) || $isunknown(valid)) begin
        unknown++;
        $display("unknown output at %0.1f ps: code %b, valid %b", $realtime, code, valid);
      end
    end
  end

  initial begin
    #(FirstClock + Periods * ClockPeriod);
    $display("reset_checked_edges = %0d", checked);
    $display("reset_unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
