// ----------------------------------------------------------------------------
// tdc_logic.sv  ridtdc conversion logic
// ----------------------------------------------------------------------------

module tdc_logic (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        en,
  input  logic        start,
  input  logic        stop,
  input  logic [24:0] start_word,
  input  logic [24:0] stop_word,
  output logic [8:0]  code,
  output logic        valid
);

  localparam int Steps  = 30;   // CCRO phase steps a period
  localparam int Counts = 10;   // Johnson counter states
  localparam int Range  = Steps * Counts;

  // ---------------------------------------------------------------- reset
  logic [1:0] reset_sync;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  wire reset_n = reset_sync[1];

  // ---------------------------------------------------------------- edge events
  // Gray counters clocked by the edges themselves. Both edges of a conversion
  // fall at least 0.5 ns after a clk edge and settle well before the next, so
  // clk reads them with no synchroniser.
  logic [1:0] start_events, stop_events;

  always_ff @(posedge start or negedge reset_n)
    if (!reset_n) start_events <= 2'b00;
    else          start_events <= {start_events[0], ~start_events[1]};

  always_ff @(posedge stop or negedge reset_n)
    if (!reset_n) stop_events <= 2'b00;
    else          stop_events <= {stop_events[0], ~stop_events[1]};

  function automatic logic [1:0] gray_to_binary(input logic [1:0] gray);
    return {gray[1], gray[1] ^ gray[0]};
  endfunction

  logic [1:0] start_seen, stop_seen;
  logic [1:0] start_new, stop_new;

  assign start_new = gray_to_binary(start_events) - gray_to_binary(start_seen);
  assign stop_new  = gray_to_binary(stop_events)  - gray_to_binary(stop_seen);

  // ---------------------------------------------------------------- enable mask
  // A conversion counts only when en was high at this edge and the two before
  // it, so every conversion up to the end of the first whole clk period after
  // en rises is masked and the CCRO has run at least 10 ns. The history is
  // cleared by rst_n itself rather than the synchronised reset, so it fills
  // during the two edges of the release and a conversion right after reset
  // is not masked when en rose long before.
  logic [1:0] en_history;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) en_history <= 2'b00;
    else        en_history <= {en_history[0], en};

  wire conversion_ok = en && (&en_history) && start_new == 2'd1 && stop_new == 2'd1;

  // ---------------------------------------------------------------- phase encoder
  // Tap i = 5m + s of a word is CCRO node (ring m, stage s), which rises
  // (18s + 20m) mod 30 steps after node (0, 0). Its phase index is
  // k = (9s + 10m) mod 15.
  function automatic logic [14:0] by_phase(input logic [14:0] taps);
    logic [14:0] ordered;
    for (int m = 0; m < 3; m++)
      for (int s = 0; s < 5; s++)
        ordered[(9 * s + 10 * m) % 15] = taps[5 * m + s];
    return ordered;
  endfunction

  // Selective inversion. Virtual node j of a path rises at phase pivot + j.
  // An even phase is a node as sampled, an odd one a node rising 15 steps
  // later, inverted. The result is a cyclic unary code of 15 bits.
  function automatic logic [14:0] unary(input logic [14:0] ordered, input int pivot);
    logic [14:0] code_bits;
    for (int j = 0; j < 15; j++) begin
      int phase;
      phase = (pivot + j) % Steps;
      if (phase % 2 == 0) code_bits[j] = ordered[phase / 2];
      else                code_bits[j] = ~ordered[((phase + 15) % Steps) / 2];
    end
    return code_bits;
  endfunction

  function automatic logic [3:0] ones(input logic [14:0] bits);
    logic [3:0] total;
    total = '0;
    for (int j = 0; j < 15; j++) total += 4'(bits[j]);
    return total;
  endfunction

  // Unfolding: the pivot bit tells the rising half (count - 1 steps past the
  // pivot) from the falling half (29 - count steps past it).
  function automatic logic [4:0] unfold(input logic [3:0] count, input logic pivot_bit, input int pivot);
    int offset;
    offset = pivot_bit ? int'(count) + Steps - 1 : Steps - 1 - int'(count);
    return 5'((offset + pivot) % Steps);
  endfunction

  // Two paths with pivots a quarter period apart. The first is used while its
  // ones count is far from both ends, that is, far from its own pivot.
  function automatic logic [4:0] ccro_phase(input logic [14:0] taps);
    logic [14:0] ordered, near, far;
    logic [3:0]  near_count, far_count;
    ordered    = by_phase(taps);
    near       = unary(ordered, 0);
    far        = unary(ordered, 8);
    near_count = ones(near);
    far_count  = ones(far);
    if (near_count >= 4 && near_count <= 11) return unfold(near_count, near[0], 0);
    else                                     return unfold(far_count, far[0], 8);
  endfunction

  // ---------------------------------------------------------------- counter
  function automatic logic [3:0] johnson_state(input logic [4:0] count);
    logic [2:0] total;
    total = '0;
    for (int j = 0; j < 5; j++) total += 3'(count[j]);
    if (count[0])        return 4'(total);
    else if (total == 0) return 4'd0;
    else                 return 4'(Counts - int'(total));
  endfunction

  // Counter sample B, taken tau later, is used in the lower half of the
  // period, where A may have caught the counter switching.
  function automatic logic [8:0] position(input logic [24:0] word);
    logic [4:0] phase;
    logic [3:0] count;
    phase = ccro_phase(word[14:0]);
    count = johnson_state(phase < 5'd15 ? word[24:20] : word[19:15]);
    return 9'(Steps * int'(count) + int'(phase));
  endfunction

  // ---------------------------------------------------------------- pipeline
  logic [24:0] start_held, stop_held;
  logic        held_ok;
  logic [8:0]  start_position, stop_position;

  assign start_position = position(start_held);
  assign stop_position  = position(stop_held);

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      start_seen <= '0;
      stop_seen  <= '0;
      start_held <= '0;
      stop_held  <= '0;
      held_ok    <= 1'b0;
      code       <= '0;
      valid      <= 1'b0;
    end else begin
      start_seen <= start_events;
      stop_seen  <= stop_events;
      start_held <= start_word;
      stop_held  <= stop_word;
      held_ok    <= conversion_ok;
      code       <= stop_position >= start_position ? stop_position - start_position
                                                    : 9'(Range) + stop_position - start_position;
      valid      <= held_ok;
    end

endmodule
