// Write-margin screen for the YAMTAC macro. For each row it shortens the write
// word-line pulse one code at a time and records the first code at which any half
// of any cell keeps its old value. Every cycle's operation is launched on the
// falling edge of CLK, so the macro sees stable inputs through the whole high phase,
// and the read data of a cycle are compared at the falling edge that ends it.

`timescale 1ns / 1ps

module screen_ctrl #(
    parameter logic [15:0] TEST_WORD = 16'h5a5a
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [3:0]  start_code,
    input  logic [3:0]  first_row,
    input  logic [3:0]  last_row,
    input  logic [15:0] rx,
    input  logic [15:0] ry,
    input  logic [3:0]  result_row,

    output logic        search,
    output logic        write,
    output logic        read,
    output logic        test,
    output logic [3:0]  code,
    output logic [3:0]  addr,
    output logic [15:0] data,
    output logic [15:0] care,
    output logic        busy,
    output logic        done,
    output logic        result_fail,
    output logic [3:0]  result_code
);

  typedef enum logic [2:0] {
    IDLE,
    PRESET,
    WRITE_WORD,
    READ_WORD,
    WRITE_OPPOSITE,
    READ_OPPOSITE,
    FINISHED
  } state_t;

  state_t      state;
  logic [3:0]  row;
  logic [3:0]  step_code;
  logic [3:0]  start_latched;
  logic [3:0]  last_latched;
  logic [15:0] fail_flags;
  logic [3:0]  fail_codes [16];

  // read check: a half fails when it reads back other than the word just written
  logic [15:0] expected_x;
  logic        read_wrong;

  assign expected_x = (state == READ_WORD) ? TEST_WORD : ~TEST_WORD;
  assign read_wrong = |((rx ^ expected_x) | (ry ^ ~expected_x));

  // macro controls
  always_comb begin
    search = 1'b0;
    write  = 1'b0;
    read   = 1'b0;
    test   = 1'b0;
    code   = step_code;
    data   = TEST_WORD;
    care   = 16'hffff;
    case (state)
      PRESET: begin
        write = 1'b1;
        test  = 1'b1;
        data  = ~TEST_WORD;
      end
      WRITE_WORD: begin
        write = 1'b1;
        test  = 1'b1;
      end
      WRITE_OPPOSITE: begin
        write = 1'b1;
        test  = 1'b1;
        data  = ~TEST_WORD;
      end
      READ_WORD, READ_OPPOSITE: read = 1'b1;
      default: ;
    endcase
  end

  assign addr        = row;
  assign busy        = (state != IDLE) && (state != FINISHED);
  assign done        = (state == FINISHED);
  assign result_fail = fail_flags[result_row];
  assign result_code = fail_codes[result_row];

  // sequence, launched on the falling edge
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= IDLE;
      row           <= 4'd0;
      step_code     <= 4'd0;
      start_latched <= 4'd0;
      last_latched  <= 4'd0;
      fail_flags    <= 16'h0000;
      for (int r = 0; r < 16; r++) fail_codes[r] <= 4'd0;
    end else begin
      case (state)
        IDLE, FINISHED:
          if (start) begin
            state         <= PRESET;
            row           <= first_row;
            step_code     <= start_code;
            start_latched <= start_code;
            last_latched  <= last_row;
            fail_flags    <= 16'h0000;
            for (int r = 0; r < 16; r++) fail_codes[r] <= 4'd0;
          end

        PRESET:
          state <= WRITE_WORD;

        WRITE_WORD:
          state <= READ_WORD;

        READ_WORD:
          if (read_wrong) begin
            fail_flags[row] <= 1'b1;
            fail_codes[row] <= step_code;
            state           <= next_row_state(row, last_latched);
            row             <= row + 4'd1;
            step_code       <= start_latched;
          end else begin
            state <= WRITE_OPPOSITE;
          end

        WRITE_OPPOSITE:
          state <= READ_OPPOSITE;

        READ_OPPOSITE:
          if (read_wrong) begin
            fail_flags[row] <= 1'b1;
            fail_codes[row] <= step_code;
            state           <= next_row_state(row, last_latched);
            row             <= row + 4'd1;
            step_code       <= start_latched;
          end else if (step_code == 4'd0) begin
            state     <= next_row_state(row, last_latched);
            row       <= row + 4'd1;
            step_code <= start_latched;
          end else begin
            state     <= WRITE_WORD;
            step_code <= step_code - 4'd1;
          end

        default:
          state <= IDLE;
      endcase
    end
  end

  function automatic state_t next_row_state(input logic [3:0] current, input logic [3:0] last);
    if (current == last) return FINISHED;
    return PRESET;
  endfunction

endmodule
