// lo6g_trim finds the oscillator code whose div_clk count over 512 reference cycles is nearest
// 3840, the count of 6.000 GHz. It sets the code bit by bit from the MSB, keeping a bit while the
// count is above 3840, then measures the other code of the final pair and keeps the nearer. The
// edge counter runs in the div_clk domain and is read after each window through a request and
// acknowledge handshake. A handshake that stalls, or a final count more than one step from 3840,
// ends the search with error.

module lo6g_trim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       div_clk,
    output logic [5:0] code,
    output logic       done,
    output logic       busy,
    output logic       error
);

  // 6.000 GHz over 16 for 512 cycles of 50 MHz
  localparam logic [12:0] TARGET = 13'd3840;
  localparam logic [9:0] SETTLE_LAST = 10'd63;
  localparam logic [9:0] WINDOW_LAST = 10'd511;
  localparam logic [9:0] TIMEOUT_LAST = 10'd1023;
  localparam logic [5:0] FIRST_TRIAL = 6'd32;
  localparam logic [5:0] LAST_CODE = 6'd63;

  typedef enum logic [2:0] {
    IDLE,
    SETTLE,
    WINDOW,
    REQUEST,
    RELEASE,
    FINISH
  } state_type;

  // Reset synchronisers

  logic clk_reset_stage, clk_reset_n;
  logic div_reset_stage, div_reset_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      clk_reset_stage <= 1'b0;
      clk_reset_n <= 1'b0;
    end else begin
      clk_reset_stage <= 1'b1;
      clk_reset_n <= clk_reset_stage;
    end
  end

  // Holds the div_clk domain in reset until div_clk has run two edges.
  always_ff @(posedge div_clk or negedge rst_n) begin
    if (!rst_n) begin
      div_reset_stage <= 1'b0;
      div_reset_n <= 1'b0;
    end else begin
      div_reset_stage <= 1'b1;
      div_reset_n <= div_reset_stage;
    end
  end

  // div_clk domain

  logic window, request;
  logic window_stage, window_seen, window_previous;
  logic request_stage, request_seen;
  logic acknowledge;
  // The 13-bit edge count is three sections with registered carries, since one 13-bit
  // incrementer missed the 2.0 ns of div_clk at the slow corner. A carry reaches the top section
  // two edges late, long before the count is read after the handshake.
  logic [3:0] count_low, count_middle;
  logic [4:0] count_high;
  logic carry_low, carry_middle;
  logic first_edge;
  logic [12:0] edge_count;

  assign first_edge = window_seen & ~window_previous;
  assign edge_count = {count_high, count_middle, count_low};

  always_ff @(posedge div_clk or negedge div_reset_n) begin
    if (!div_reset_n) begin
      window_stage <= 1'b0;
      window_seen <= 1'b0;
      window_previous <= 1'b0;
      request_stage <= 1'b0;
      request_seen <= 1'b0;
      acknowledge <= 1'b0;
      count_low <= 4'd0;
      count_middle <= 4'd0;
      count_high <= 5'd0;
      carry_low <= 1'b0;
      carry_middle <= 1'b0;
    end else begin
      window_stage <= window;
      window_seen <= window_stage;
      window_previous <= window_seen;
      request_stage <= request;
      request_seen <= request_stage;
      // The count stands still from two edges after the window closes until the next window.
      acknowledge <= request_seen & ~window_seen;
      // the window's first edge loads 1, so that it counts too
      if (first_edge) begin
        count_low <= 4'd1;
        count_middle <= 4'd0;
        count_high <= 5'd0;
        carry_low <= 1'b0;
        carry_middle <= 1'b0;
      end else begin
        if (window_seen) count_low <= count_low + 4'd1;
        carry_low <= window_seen && count_low == 4'd15;
        if (carry_low) count_middle <= count_middle + 4'd1;
        carry_middle <= carry_low && count_middle == 4'd15;
        if (carry_middle) count_high <= count_high + 5'd1;
      end
    end
  end

  // Reference domain

  logic acknowledge_stage, acknowledge_seen;

  always_ff @(posedge clk or negedge clk_reset_n) begin
    if (!clk_reset_n) begin
      acknowledge_stage <= 1'b0;
      acknowledge_seen <= 1'b0;
    end else begin
      acknowledge_stage <= acknowledge;
      acknowledge_seen <= acknowledge_stage;
    end
  end

  function automatic logic [12:0] distance(input logic [12:0] first, input logic [12:0] second);
    return first > second ? first - second : second - first;
  endfunction

  state_type state;
  logic [9:0] timer;
  logic [2:0] trial_bit;
  logic [5:0] kept;
  logic [12:0] kept_count;
  logic [12:0] measured;
  // In the last window the code shown is one of the final pair and kept_count holds the other's
  // count. measured_low marks the code shown as the lower of the two.
  logic neighbour, measured_low;

  // SAR step at the end of a window
  logic above;
  logic [5:0] kept_next;
  logic [12:0] kept_count_next;

  assign above = measured > TARGET;
  assign kept_next = above ? code : kept;
  assign kept_count_next = above ? measured : kept_count;

  // nearest code of the pair
  logic [12:0] distance_measured, distance_kept, step;
  logic measured_nearer;

  assign distance_measured = distance(measured, TARGET);
  assign distance_kept = distance(kept_count, TARGET);
  assign step = distance(measured, kept_count);
  // a tie keeps the lower code
  assign measured_nearer = distance_measured < distance_kept
                           || (distance_measured == distance_kept && measured_low);

  always_ff @(posedge clk or negedge clk_reset_n) begin
    if (!clk_reset_n) begin
      state <= IDLE;
      timer <= 10'd0;
      window <= 1'b0;
      request <= 1'b0;
      trial_bit <= 3'd5;
      kept <= 6'd0;
      kept_count <= 13'd0;
      measured <= 13'd0;
      neighbour <= 1'b0;
      measured_low <= 1'b0;
      code <= FIRST_TRIAL;
      done <= 1'b0;
      busy <= 1'b0;
      error <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          // start is ignored while busy, since only this state takes it
          if (start) begin
            state <= SETTLE;
            timer <= 10'd0;
            trial_bit <= 3'd5;
            kept <= 6'd0;
            kept_count <= 13'd0;
            neighbour <= 1'b0;
            code <= FIRST_TRIAL;
            done <= 1'b0;
            busy <= 1'b1;
            error <= 1'b0;
          end
        end

        SETTLE: begin
          if (timer != SETTLE_LAST) begin
            timer <= timer + 10'd1;
          end else if (acknowledge_seen) begin
            // the last handshake never released
            state <= IDLE;
            done <= 1'b1;
            busy <= 1'b0;
            error <= 1'b1;
          end else begin
            state <= WINDOW;
            timer <= 10'd0;
            window <= 1'b1;
          end
        end

        WINDOW: begin
          timer <= timer + 10'd1;
          if (timer == WINDOW_LAST) begin
            state <= REQUEST;
            window <= 1'b0;
            request <= 1'b1;
          end
        end

        REQUEST, RELEASE: begin
          timer <= timer + 10'd1;
          if (timer == TIMEOUT_LAST) begin
            state <= IDLE;
            request <= 1'b0;
            done <= 1'b1;
            busy <= 1'b0;
            error <= 1'b1;
          end else if (state == REQUEST && acknowledge_seen) begin
            state <= RELEASE;
            measured <= edge_count;
            request <= 1'b0;
          end else if (state == RELEASE && !acknowledge_seen) begin
            timer <= 10'd0;
            if (neighbour) begin
              state <= FINISH;
            end else if (trial_bit != 3'd0) begin
              state <= SETTLE;
              trial_bit <= trial_bit - 3'd1;
              kept <= kept_next;
              kept_count <= kept_count_next;
              code <= kept_next | (6'd1 << (trial_bit - 3'd1));
            end else if (kept_next == LAST_CODE) begin
              // every bit kept, so 62 is measured for the step
              state <= SETTLE;
              neighbour <= 1'b1;
              measured_low <= 1'b1;
              kept_count <= measured;
              code <= LAST_CODE - 6'd1;
            end else if (above) begin
              state <= SETTLE;
              neighbour <= 1'b1;
              measured_low <= 1'b0;
              kept_count <= measured;
              code <= kept_next + 6'd1;
            end else if (kept_next == 6'd0) begin
              state <= SETTLE;
              neighbour <= 1'b1;
              measured_low <= 1'b1;
              kept_count <= measured;
              code <= 6'd0;
            end else begin
              // kept_count is the count of kept_next, the last trial is kept_next + 1
              state <= FINISH;
              measured_low <= 1'b0;
            end
          end
        end

        FINISH: begin
          state <= IDLE;
          if (!measured_nearer) code <= measured_low ? code + 6'd1 : code - 6'd1;
          done <= 1'b1;
          busy <= 1'b0;
          error <= (measured_nearer ? distance_measured : distance_kept) > step;
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
