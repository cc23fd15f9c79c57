// Screen controller as ngspice's d_cosim sees it. The tester's settings are fixed here:
// start at START_CODE, which the screen bench sets, screen row 15 alone, never clear. No
// port is wider than 16 bits, since a d_cosim port wider than 32 bits reaches Icarus
// stuck; d_cosim takes each port's bits most significant first, in the order the ports
// are declared.

`timescale 1ns / 1ps

module screen_cosim #(
    parameter [3:0] START_CODE = 4'd10
) (
    input  wire        clk,
    input  wire        rst_n,
    input  wire        start,
    input  wire [15:0] rx,
    input  wire [15:0] ry,
    output wire        search,
    output wire        write,
    output wire        read,
    output wire        test,
    output wire [3:0]  code,
    output wire [3:0]  addr,
    output wire [15:0] data,
    output wire [15:0] care,
    output wire        done,
    output wire        result_valid,
    output wire        result_fail,
    output wire [3:0]  result_code,
    output reg         finished
);

  wire       busy;
  wire       screen_fail;
  wire       result_at_start;
  wire [3:0] result_bit;
  wire       result_half;

  // one falling edge after done, so the results have settled when the run is stopped
  always @(negedge clk or negedge rst_n)
    if (!rst_n) finished <= 1'b0;
    else finished <= done;

  screen_ctrl controller (
      .clk(clk), .rst_n(rst_n), .start(start), .clear(1'b0),
      .start_code(START_CODE), .first_row(4'd15), .last_row(4'd15), .limit_code(4'd6),
      .rx(rx), .ry(ry), .result_row(4'd15),
      .search(search), .write(write), .read(read), .test(test),
      .code(code), .addr(addr), .data(data), .care(care),
      .busy(busy), .done(done), .screen_fail(screen_fail),
      .result_valid(result_valid), .result_fail(result_fail), .result_at_start(result_at_start),
      .result_code(result_code), .result_bit(result_bit), .result_half(result_half)
  );

endmodule
