module tetlo_bandcal #(
    parameter int COUNT_WIDTH = 13,
    parameter int TIMER_WIDTH = 13,
    parameter int WINDOW = 4096,
    // 64 us, over six time constants of the loop filter, so that a count lands within +-1 of its hold level
    parameter int SETTLE = 2048,
    parameter int READ_WAIT = 16,
    parameter int MIN_SPAN = 16,
    // count = f_vco * WINDOW / (DIVIDER * f_ref)
    parameter int DIVIDER = 75
) (
    input  logic                   clk_ref,
    input  logic                   div_out,
    input  logic                   rst_n,
    input  logic                   start,
    input  logic [COUNT_WIDTH-1:0] target,
    output logic                   band,
    output logic                   vtune_hold,
    output logic                   vtune_high,
    output logic                   done,
    output logic                   fail
);

  localparam int MARGIN_WIDTH = COUNT_WIDTH + 2;
  localparam logic [COUNT_WIDTH-1:0] FULL = {COUNT_WIDTH{1'b1}};

  typedef enum logic [2:0] {LAUNCH, SETTLING, COUNTING, READING, DECIDING, FINISHING, IDLE} state_t;

  // reference domain reset and start
  logic [1:0] ref_reset;
  logic       ref_rst_n;
  logic [2:0] start_sync;
  logic       start_rise;

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) ref_reset <= '0;
    else ref_reset <= {ref_reset[0], 1'b1};

  assign ref_rst_n = ref_reset[1];

  always_ff @(posedge clk_ref or negedge ref_rst_n)
    if (!ref_rst_n) start_sync <= '0;
    else start_sync <= {start_sync[1:0], start};

  assign start_rise = start_sync[1] && !start_sync[2];

  // divider domain counter
  // The window enable crosses into the div_out domain through two flops, and the counter is
  // cleared only at the synchronised window start. With div_out stopped, later windows therefore
  // read the frozen count, which gives a zero span and an implausible band.
  logic [1:0]             div_reset;
  logic                   div_rst_n;
  logic                   window_enable;
  logic                   window_meta, window_sync, window_last;
  logic [COUNT_WIDTH-1:0] count;

  always_ff @(posedge div_out or negedge rst_n)
    if (!rst_n) div_reset <= '0;
    else div_reset <= {div_reset[0], 1'b1};

  assign div_rst_n = div_reset[1];

  always_ff @(posedge div_out or negedge div_rst_n)
    if (!div_rst_n) begin
      window_meta <= 1'b0;
      window_sync <= 1'b0;
      window_last <= 1'b0;
      count <= '0;
    end else begin
      window_meta <= window_enable;
      window_sync <= window_meta;
      window_last <= window_sync;
      if (window_sync && !window_last) count <= 1;
      else if (window_sync && count != FULL) count <= count + 1'b1;
    end

  // margins and plausibility
  logic [3:0][COUNT_WIDTH-1:0]    counts;
  logic signed [MARGIN_WIDTH-1:0] margin [2];
  logic [1:0]                     plausible;
  logic                           choice, verdict;

  function automatic logic signed [MARGIN_WIDTH-1:0] reach(input logic [COUNT_WIDTH-1:0] low, high);
    logic signed [MARGIN_WIDTH-1:0] below, above;
    below = signed'({2'b00, target}) - signed'({2'b00, low});
    above = signed'({2'b00, high}) - signed'({2'b00, target});
    return below < above ? below : above;
  endfunction

  function automatic logic credible(input logic [COUNT_WIDTH-1:0] low, high);
    logic signed [MARGIN_WIDTH-1:0] span;
    span = signed'({2'b00, high}) - signed'({2'b00, low});
    return low != 0 && high != 0 && low != FULL && high != FULL && span >= MIN_SPAN;
  endfunction

  always_comb
    for (int b = 0; b < 2; b++) begin
      margin[b] = reach(counts[2 * b], counts[2 * b + 1]);
      plausible[b] = credible(counts[2 * b], counts[2 * b + 1]);
    end

  // an implausible band is never chosen over a plausible one; a tie goes to band 0
  assign choice = plausible[1] && (!plausible[0] || margin[1] > margin[0]);
  assign verdict = !plausible[0] || !plausible[1] || (margin[0] < 0 && margin[1] < 0);

  // sequence
  state_t                 state;
  logic [1:0]             level;
  logic [TIMER_WIDTH-1:0] timer;

  always_ff @(posedge clk_ref or negedge ref_rst_n)
    if (!ref_rst_n) begin
      state <= LAUNCH;
      level <= '0;
      timer <= '0;
      counts <= '0;
      window_enable <= 1'b0;
      band <= 1'b0;
      vtune_hold <= 1'b0;
      vtune_high <= 1'b0;
      done <= 1'b0;
      fail <= 1'b0;
    end else if (start_rise) begin
      // band stays until the next cycle, so that it never moves while done is high
      state <= LAUNCH;
      window_enable <= 1'b0;
      done <= 1'b0;
      fail <= 1'b0;
    end else begin
      case (state)
        LAUNCH: begin
          level <= '0;
          band <= 1'b0;
          vtune_high <= 1'b0;
          vtune_hold <= 1'b1;
          timer <= TIMER_WIDTH'(SETTLE - 1);
          state <= SETTLING;
        end

        SETTLING:
          if (timer == 0) begin
            window_enable <= 1'b1;
            timer <= TIMER_WIDTH'(WINDOW - 1);
            state <= COUNTING;
          end else timer <= timer - 1'b1;

        COUNTING:
          if (timer == 0) begin
            window_enable <= 1'b0;
            timer <= TIMER_WIDTH'(READ_WAIT - 1);
            state <= READING;
          end else timer <= timer - 1'b1;

        // The counter stops within three divider cycles of the window's end, so after
        // READ_WAIT reference cycles its bus is static and is sampled here without a synchroniser.
        READING:
          if (timer == 0) begin
            counts[level] <= count;
            if (level == 2'd3) state <= DECIDING;
            else begin
              level <= level + 1'b1;
              {band, vtune_high} <= level + 1'b1;
              timer <= TIMER_WIDTH'(SETTLE - 1);
              state <= SETTLING;
            end
          end else timer <= timer - 1'b1;

        DECIDING: begin
          band <= choice;
          vtune_hold <= 1'b0;
          vtune_high <= 1'b0;
          state <= FINISHING;
        end

        FINISHING: begin
          done <= 1'b1;
          fail <= verdict;
          state <= IDLE;
        end

        default: state <= IDLE;
      endcase
    end

endmodule
