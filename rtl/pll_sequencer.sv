// Start-up sequencer on the reference clock.
`timescale 1ns / 1ps

module pll_sequencer (
  input  logic clk,
  input  logic rst_n,
  input  logic start,
  input  logic out_en_set,
  input  logic restart,         // write of the divider or the band override
  input  logic divider_ready,
  input  logic search_done,
  input  logic search_fail,
  input  logic locked,
  input  logic lost,
  input  logic lor_sync,
  output logic hold,
  output logic pump_en,
  output logic lock,
  output logic out_en,
  output logic cal_fail,
  output logic search_run,
  output logic detect_run,
  output logic ack
);

  typedef enum logic [2:0] {
    IDLE,
    BIAS,
    SEARCH,
    FAILED,
    ACQUIRE,
    LOCKED,
    ACKNOWLEDGE
  } state_t;

  localparam logic [13:0] BIAS_END    = 14'd63;     // 64 cycles for the bias to settle
  localparam logic [13:0] ACQUIRE_END = 14'd511;    // lock within 512 cycles of acquisition
  localparam logic [13:0] HELD_END    = 14'h3fff;   // a lock held 65.5 us forgives the restarts
  localparam logic [1:0]  RESTARTS    = 2'd3;       // losses of lock restarted before FAILED

  state_t      state, state_next;
  logic [13:0] timer;                               // cycles in the present state, saturating
  logic [1:0]  restarts;
  logic        relock;

  // NEXT STATE
  always_comb begin
    state_next = state;
    relock     = 1'b0;
    if (lor_sync)
      state_next = ACKNOWLEDGE;
    else if (state == ACKNOWLEDGE)
      state_next = BIAS;
    else if (!start)
      state_next = IDLE;
    else if (restart)
      state_next = BIAS;
    else
      case (state)
        IDLE:    state_next = BIAS;
        BIAS:    if (timer >= BIAS_END && divider_ready) state_next = SEARCH;
        SEARCH:  if (search_done && search_fail) state_next = FAILED;
                 else if (search_done) state_next = ACQUIRE;
        ACQUIRE: if (locked) state_next = LOCKED;
                 else if (timer == ACQUIRE_END) state_next = FAILED;
        LOCKED:  if (lost) begin
                   relock = 1'b1;
                   if (restarts == RESTARTS) state_next = FAILED;
                   else                      state_next = BIAS;
                 end
        default: ;
      endcase
  end

  // STATE AND OUTPUTS
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state      <= BIAS;
      timer      <= '0;
      restarts   <= '0;
      hold       <= 1'b1;
      pump_en    <= 1'b0;
      lock       <= 1'b0;
      out_en     <= 1'b0;
      cal_fail   <= 1'b0;
      search_run <= 1'b0;
      detect_run <= 1'b0;
      ack        <= 1'b0;
    end else begin
      state <= state_next;
      if (state_next != state || restart)
        timer <= '0;
      else if (timer != '1)
        timer <= timer + 1'b1;

      // A sequence started from outside, or a lock that lasted, clears the count of restarts.
      if (restart || !start || lor_sync || (state == LOCKED && timer == HELD_END))
        restarts <= '0;
      else if (relock)
        restarts <= restarts + 1'b1;

      hold       <= !(state_next == ACQUIRE || state_next == LOCKED);
      pump_en    <= state_next == ACQUIRE || state_next == LOCKED;
      lock       <= state_next == LOCKED;
      out_en     <= state_next == LOCKED && out_en_set;
      cal_fail   <= state_next == FAILED;
      search_run <= state_next == SEARCH;
      detect_run <= state_next == ACQUIRE || state_next == LOCKED;
      ack        <= state_next == ACKNOWLEDGE;
    end

endmodule
