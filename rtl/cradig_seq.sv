// Wake-up count and frame sequencer of one CRADIG channel.

`timescale 1ns / 1ps

module cradig_seq #(
  parameter int WAKE_CYCLES = 48    // rst held after power-down before ready
) (
  input  logic clk,
  input  logic rst_n,         // asynchronous reset, active low
  input  logic pd_req,        // power-down request, asynchronous
  input  logic start,         // frame request, sampled on clk
  input  logic lownoise,      // mode of the requested frame, registered with start
  input  logic latched_gain,  // gain latch of the core, frozen after win
  output logic pd,
  output logic rst,
  output logic rld,           // reset-only load on vout
  output logic az,
  output logic win,
  output logic smp,
  output logic gain,
  output logic valid,
  output logic rvalid,        // reset sample of a low-noise frame held
  output logic ready
);

  // STANDARD FRAME
  localparam int RESET_END    = 8;
  localparam int AZ_FIRST     = 2;
  localparam int AZ_LAST      = 5;
  localparam int WINDOW_END   = 200;
  localparam int SAMPLE_END   = 208;

  // LOW-NOISE FRAME
  // smp rises for the reset sample while rst is still high, so the kick of the hold, which
  // still carries the last signal, settles with unity feedback.
  localparam int LN_RESET_END     = 16;
  localparam int LN_RESET_SAMPLE  = 12;
  localparam int LN_WINDOW_START  = 26;
  localparam int LN_WINDOW_END    = 192;
  localparam int LN_SIGNAL_SAMPLE = 208;
  localparam int LN_SAMPLE_END    = 216;

  typedef enum logic [1:0] {POWERDOWN, WAKE, IDLE, FRAME} state_t;

  state_t     state;
  logic [7:0] count;
  logic [1:0] reset_sync;
  logic [1:0] pd_sync;
  logic       reset_n;
  logic       pd_request;
  logic       lownoise_frame;

  // RESET AND POWER-DOWN SYNCHRONISERS
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) pd_sync <= 2'b11;
    else          pd_sync <= {pd_sync[0], pd_req};

  assign pd_request = pd_sync[1];

  // NEXT STATE
  state_t     next_state;
  logic [7:0] next_count;
  logic       next_lownoise;
  logic [7:0] frame_end;

  assign frame_end = lownoise_frame ? 8'(LN_SAMPLE_END) : 8'(SAMPLE_END);

  always_comb begin
    next_state = state;
    next_count = count;
    next_lownoise = lownoise_frame;
    if (pd_request) begin
      next_state = POWERDOWN;
      next_count = '0;
    end else begin
      case (state)
        POWERDOWN: begin
          next_state = WAKE;
          next_count = '0;
        end
        WAKE: begin
          if (count == WAKE_CYCLES - 1) begin
            next_state = IDLE;
            next_count = '0;
            if (start) begin
              next_state = FRAME;
              next_lownoise = lownoise;
            end
          end else begin
            next_count = count + 1'b1;
          end
        end
        IDLE: begin
          if (start) begin
            next_state = FRAME;
            next_count = '0;
            next_lownoise = lownoise;
          end
        end
        FRAME: begin
          if (count == frame_end) begin
            next_state = IDLE;
            next_count = '0;
            if (start) begin
              next_state = FRAME;
              next_lownoise = lownoise;
            end
          end else begin
            next_count = count + 1'b1;
          end
        end
        default: begin
          next_state = POWERDOWN;
          next_count = '0;
        end
      endcase
    end
  end

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state          <= POWERDOWN;
      count          <= '0;
      lownoise_frame <= 1'b0;
    end else begin
      state          <= next_state;
      count          <= next_count;
      lownoise_frame <= next_lownoise;
    end

  // PHASE OUTPUTS
  // Decoded from the next state so that every output leaves a register.
  // The integrator stays in reset between frames, so a held sample never
  // sees vout run to the rail under light.
  logic standard_next, lownoise_next;

  assign standard_next = next_state == FRAME && !next_lownoise;
  assign lownoise_next = next_state == FRAME && next_lownoise;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      pd  <= 1'b1;
      rst <= 1'b0;
      rld <= 1'b0;
      az  <= 1'b0;
      win <= 1'b0;
      smp <= 1'b0;
    end else begin
      pd  <= next_state == POWERDOWN;
      rst <= next_state == WAKE || next_state == IDLE
             || (standard_next && next_count < RESET_END)
             || (lownoise_next && next_count < LN_RESET_END);
      rld <= next_state == WAKE || next_state == IDLE || lownoise_next
             || (standard_next && next_count <= RESET_END);
      az  <= next_state == FRAME && next_count >= AZ_FIRST && next_count <= AZ_LAST;
      win <= (standard_next && next_count >= RESET_END && next_count < WINDOW_END)
             || (lownoise_next && next_count >= LN_WINDOW_START && next_count < LN_WINDOW_END);
      smp <= (standard_next && next_count >= WINDOW_END && next_count < SAMPLE_END)
             || (lownoise_next && next_count >= LN_RESET_SAMPLE && next_count < LN_WINDOW_START)
             || (lownoise_next && next_count >= LN_SIGNAL_SAMPLE && next_count < LN_SAMPLE_END);
    end
  end

  // GAIN, VALID AND READY
  // gain and valid are taken when smp falls, while the gain latch is frozen, and valid
  // and rvalid fall when smp rises over the sample they announce.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      gain   <= 1'b0;
      valid  <= 1'b0;
      rvalid <= 1'b0;
      ready  <= 1'b0;
    end else begin
      ready <= next_state == IDLE || next_state == FRAME;
      if (next_state == POWERDOWN) begin
        valid  <= 1'b0;
        rvalid <= 1'b0;
      end else if (state == FRAME && !lownoise_frame) begin
        if (count == SAMPLE_END - 1) begin
          gain  <= latched_gain;
          valid <= 1'b1;
        end else if (count == WINDOW_END - 1) begin
          valid <= 1'b0;
        end
      end else if (state == FRAME && lownoise_frame) begin
        if (count == LN_RESET_SAMPLE - 1) begin
          valid <= 1'b0;
        end else if (count == LN_WINDOW_START - 1) begin
          rvalid <= 1'b1;
        end else if (count == LN_SIGNAL_SAMPLE - 1) begin
          rvalid <= 1'b0;
        end else if (count == LN_SAMPLE_END - 1) begin
          gain  <= latched_gain;
          valid <= 1'b1;
        end
      end
    end
  end

endmodule
