`timescale 1ns / 1ps

module legrim_ctrl (
    input  logic       clk,
    input  logic       por_n,
    input  logic       cal_start,
    input  logic       trim_load,
    input  logic [5:0] trim_code,
    output logic       rst,
    output logic       cal,
    output logic       en,
    output logic [5:0] trim,
    output logic       frozen,
    output logic       busy
);

  localparam int RESET_CYCLES = 32;
  localparam int CAL_RESET_CYCLES = 8;
  localparam int RELEASE_CYCLES = 1;
  localparam int FREEZE_CYCLES = 25;
  localparam int WINDOW_CYCLES = 32;

  typedef enum logic [2:0] {
    RESET,
    IDLE,
    CAL_RESET,
    CAL_RELEASE,
    FIRST_FREEZE,
    WINDOW,
    SECOND_FREEZE
  } state_t;

  state_t state, state_next;
  logic [4:0] count, count_next;
  logic reset_n;
  logic [1:0] por_sync;
  logic [2:0] start_sync;
  logic [1:0] load_sync;
  logic start;

  // power-on reset synchroniser
  always_ff @(posedge clk or negedge por_n)
    if (!por_n) por_sync <= 2'b00;
    else por_sync <= {por_sync[0], 1'b1};

  assign reset_n = por_sync[1];

  // host strobes
  // cal_start and trim_load pass two flops each, so cal, busy and trim follow them on the third
  // rising edge, and trim_code must be held until the third rising edge after trim_load falls.
  // A cal_start edge while busy is dropped, not queued.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      start_sync <= 3'b000;
      load_sync  <= 2'b00;
    end else begin
      start_sync <= {start_sync[1:0], cal_start};
      load_sync  <= {load_sync[0], trim_load};
    end

  assign start = start_sync[1] & ~start_sync[2];

  // trim register
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) trim <= 6'd0;
    else if (load_sync[1]) trim <= trim_code;

  // sequence
  always_comb begin
    state_next = state;
    count_next = count - 5'd1;

    if (state == IDLE) begin
      count_next = count;
      if (start) state_next = CAL_RESET;
    end else if (count == 5'd0) begin
      case (state)
        CAL_RESET:     state_next = CAL_RELEASE;
        CAL_RELEASE:   state_next = FIRST_FREEZE;
        FIRST_FREEZE:  state_next = WINDOW;
        WINDOW:        state_next = SECOND_FREEZE;
        SECOND_FREEZE: state_next = RESET;
        RESET:         state_next = IDLE;
        default:       state_next = RESET;
      endcase
    end

    if (state_next != state)
      case (state_next)
        RESET:         count_next = 5'(RESET_CYCLES - 1);
        CAL_RESET:     count_next = 5'(CAL_RESET_CYCLES - 1);
        CAL_RELEASE:   count_next = 5'(RELEASE_CYCLES - 1);
        FIRST_FREEZE:  count_next = 5'(FREEZE_CYCLES - 1);
        WINDOW:        count_next = 5'(WINDOW_CYCLES - 1);
        SECOND_FREEZE: count_next = 5'(FREEZE_CYCLES - 1);
        default:       count_next = 5'd0;
      endcase
  end

  // registered outputs
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state  <= RESET;
      count  <= 5'(RESET_CYCLES - 1);
      rst    <= 1'b1;
      cal    <= 1'b0;
      en     <= 1'b1;
      frozen <= 1'b0;
      busy   <= 1'b1;
    end else begin
      state  <= state_next;
      count  <= count_next;
      rst    <= state_next == RESET || state_next == CAL_RESET;
      cal    <= state_next != RESET && state_next != IDLE;
      en     <= state_next != FIRST_FREEZE && state_next != SECOND_FREEZE;
      frozen <= state_next == FIRST_FREEZE || state_next == SECOND_FREEZE;
      busy   <= state_next != IDLE;
    end

endmodule
