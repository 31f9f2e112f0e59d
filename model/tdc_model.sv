// ----------------------------------------------------------------------------
// tdc_model.sv  real-number model of the CCRO, bank and counter
// ----------------------------------------------------------------------------

`timescale 1ps / 1fs

// Times are in ps. Node i is CCRO node (ring m, stage s) with i = 5m + s.
// Its rise and fall are taken at the comparators' decision level and
// counted from a rise of n_r0_s0 at ring_zero. Comparator i of a half sits
// on node i and decides its rise at node_rise + rise_shift and its fall at
// node_fall + fall_shift, against the instant at which its half's clock
// strobes. Word bit b of a half is comparator map[b], inverted when the
// entry is 15 or more, as the bank's block run found it wired.
module tdc_model #(
  parameter PARAMETERS = "model.params"
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic       start,
  input  logic       stop,
  output logic [8:0] code,
  output logic       valid
);

  localparam int Nodes  = 15;
  localparam int Counts = 10;

  // ---------------------------------------------------------------- parameters
  real period;          // CCRO period T
  real ring_zero;       // a rise of n_r0_s0
  real tau_c;           // n_r0_s0 rise to a count bit change
  real tau;             // B strobe after A strobe
  real start_latency;   // start edge to its strobe
  real stop_latency;    // stop edge to its strobe
  real word_delay;      // strobe to the word settled, B bits included
  real count_shift;     // count bit change to its sampler's decision
  real node_rise [Nodes];
  real node_fall [Nodes];
  real start_rise_shift [Nodes];
  real start_fall_shift [Nodes];
  real stop_rise_shift  [Nodes];
  real stop_fall_shift  [Nodes];
  int  start_map [Nodes];
  int  stop_map  [Nodes];

  int seen = 0;

  // The file is read a word at a time, which both simulators do alike. A
  // word that is not a number where one is due ends the run.
  task take(input int file, output real target, input string key, input int index);
    if ($fscanf(file, "%f", target) != 1) $fatal(1, "tdc_model: %s lacks a value in %s", key, PARAMETERS);
    seen |= 1 << index;
  endtask

  task take_entry(input int file, output int target, input string key, input int index);
    real value;
    take(file, value, key, index);
    if (value != $floor(value) || value < 0.0 || value >= 2.0 * Nodes)
      $fatal(1, "tdc_model: %s holds %f, not a comparator of the half", key, value);
    target = int'(value);
  endtask

  task automatic read_parameters();
    int    file;
    string key, rest;

    file = $fopen(PARAMETERS, "r");
    if (file == 0) $fatal(1, "tdc_model: cannot open %s", PARAMETERS);
    while ($fscanf(file, "%s", key) == 1) begin
      if (key.substr(0, 0) == "#") begin
        void'($fgets(rest, file));
        continue;
      end
      if      (key == "period")           take(file, period,        key, 0);
      else if (key == "ring_zero")        take(file, ring_zero,     key, 1);
      else if (key == "tau_c")            take(file, tau_c,         key, 2);
      else if (key == "tau")              take(file, tau,           key, 3);
      else if (key == "start_latency")    take(file, start_latency, key, 4);
      else if (key == "stop_latency")     take(file, stop_latency,  key, 5);
      else if (key == "word_delay")       take(file, word_delay,    key, 6);
      else if (key == "count_shift")      take(file, count_shift,   key, 13);
      else if (key == "node_rise")        for (int node = 0; node < Nodes; node++) take(file, node_rise[node],        key, 7);
      else if (key == "node_fall")        for (int node = 0; node < Nodes; node++) take(file, node_fall[node],        key, 8);
      else if (key == "start_rise_shift") for (int node = 0; node < Nodes; node++) take(file, start_rise_shift[node], key, 9);
      else if (key == "start_fall_shift") for (int node = 0; node < Nodes; node++) take(file, start_fall_shift[node], key, 10);
      else if (key == "stop_rise_shift")  for (int node = 0; node < Nodes; node++) take(file, stop_rise_shift[node],  key, 11);
      else if (key == "stop_fall_shift")  for (int node = 0; node < Nodes; node++) take(file, stop_fall_shift[node],  key, 12);
      else if (key == "start_map")        for (int bit_index = 0; bit_index < Nodes; bit_index++) take_entry(file, start_map[bit_index], key, 14);
      else if (key == "stop_map")         for (int bit_index = 0; bit_index < Nodes; bit_index++) take_entry(file, stop_map[bit_index],  key, 15);
      else $fatal(1, "tdc_model: '%s' is no parameter name in %s", key, PARAMETERS);
    end
    $fclose(file);
    if (seen != (1 << 16) - 1) $fatal(1, "tdc_model: %s lacks parameters (found mask %0h)", PARAMETERS, seen);
    if (period <= 0.0) $fatal(1, "tdc_model: the period must be positive");
    if (tau <= 0.0 || tau >= period) $fatal(1, "tdc_model: tau must lie within one period");
  endtask

  initial begin
    string path;
    read_parameters();
    if ($value$plusargs("instants=%s", path)) write_instants(path);
  end

  // ---------------------------------------------------------------- ring
  // Time since the last rise of n_r0_s0, from 0 to T.
  function automatic real ring_time(input real instant);
    real turns;
    turns = (instant - ring_zero) / period;
    return (turns - $floor(turns)) * period;
  endfunction

  // A node reads high when the strobe falls between its rising and its
  // falling decision, around the ring.
  function automatic logic node_high(input real instant, input real rise, input real fall);
    real since_rise, high_time;
    since_rise = ring_time(instant - rise);
    high_time  = ring_time(fall - rise + ring_zero);
    return since_rise < high_time;
  endfunction

  // ---------------------------------------------------------------- counter
  // The count advances tau_c after each rise of n_r0_s0, and a counter
  // sampler sees that change count_shift later. State s of the Johnson
  // counter has its low s bits set up to 5, then its high 10 - s.
  function automatic logic [4:0] count_bits(input real instant);
    int turns, state;
    turns = int'($floor((instant - ring_zero - tau_c - count_shift) / period));
    state = ((turns % Counts) + Counts) % Counts;
    for (int bit_index = 0; bit_index < 5; bit_index++)
      count_bits[bit_index] = state <= 5 ? bit_index < state : bit_index >= state - 5;
  endfunction

  // ---------------------------------------------------------------- bank
  function automatic logic [24:0] word(input real strobe, input logic stop_half);
    logic [24:0] bits;
    int          entry, node;
    for (int bit_index = 0; bit_index < Nodes; bit_index++) begin
      entry = stop_half ? stop_map[bit_index] : start_map[bit_index];
      node  = entry % Nodes;
      bits[bit_index] = (entry >= Nodes) ^ (stop_half
        ? node_high(strobe, node_rise[node] + stop_rise_shift[node], node_fall[node] + stop_fall_shift[node])
        : node_high(strobe, node_rise[node] + start_rise_shift[node], node_fall[node] + start_fall_shift[node]));
    end
    bits[19:15] = count_bits(strobe);
    bits[24:20] = count_bits(strobe + tau);
    return bits;
  endfunction

  // ---------------------------------------------------------------- decision instants
  // With +instants=FILE the word function is swept over one period before
  // any conversion, and the ring time at which each tap bit goes high and
  // low is written out, to half a sweep step.
  localparam int Sweep = 30000;

  task automatic write_instants(input string path);
    int          file;
    logic [24:0] last, bits;
    real         step, instant, high_at [Nodes], low_at [Nodes];
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "tdc_model: cannot write %s", path);
    step = period / Sweep;
    for (int half = 0; half < 2; half++) begin
      for (int bit_index = 0; bit_index < Nodes; bit_index++) begin
        high_at[bit_index] = -period;
        low_at[bit_index]  = -period;
      end
      last = word(ring_zero - step, half[0]);
      for (int index = 0; index < Sweep; index++) begin
        instant = ring_zero + index * step;
        bits = word(instant, half[0]);
        for (int bit_index = 0; bit_index < Nodes; bit_index++) begin
          if (bits[bit_index] && !last[bit_index]) high_at[bit_index] = (index - 0.5) * step;
          if (!bits[bit_index] && last[bit_index]) low_at[bit_index]  = (index - 0.5) * step;
        end
        last = bits;
      end
      for (int bit_index = 0; bit_index < Nodes; bit_index++) begin
        if (high_at[bit_index] < -step || low_at[bit_index] < -step)
          $fatal(1, "tdc_model: word bit %0d does not both rise and fall over a period", bit_index);
        $fdisplay(file, "%s %0d %.4f %.4f", half ? "stop" : "start", bit_index,
                  high_at[bit_index] < 0.0 ? high_at[bit_index] + period : high_at[bit_index],
                  low_at[bit_index] < 0.0 ? low_at[bit_index] + period : low_at[bit_index]);
      end
    end
    $fclose(file);
  endtask

  // ---------------------------------------------------------------- words
  logic [24:0] start_word = '0;
  logic [24:0] stop_word  = '0;

  always @(posedge start) start_word <= #(start_latency + word_delay) word($realtime + start_latency, 1'b0);
  always @(posedge stop)  stop_word  <= #(stop_latency + word_delay)  word($realtime + stop_latency, 1'b1);

  // ---------------------------------------------------------------- logic
  tdc_logic logic_core (
    .clk        (clk),
    .rst_n      (rst_n),
    .en         (en),
    .start      (start),
    .stop       (stop),
    .start_word (start_word),
    .stop_word  (stop_word),
    .code       (code),
    .valid      (valid)
  );

endmodule
