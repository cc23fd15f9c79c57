// Screen controller as ngspice's d_cosim sees it: one input vector, one output vector.
// The tester's settings are fixed here: start at the default code, screen row 15 alone.

`timescale 1ns / 1ps

module screen_cosim (
    input  wire [34:0] pins_in,
    output wire [49:0] pins_out
);

  wire        clk   = pins_in[34];
  wire        rst_n = pins_in[33];
  wire        start = pins_in[32];
  wire [15:0] rx    = pins_in[31:16];
  wire [15:0] ry    = pins_in[15:0];

  wire        search, write, read, test, busy, done, result_fail;
  wire [3:0]  code, addr, result_code;
  wire [15:0] data, care;

  screen_ctrl controller (
      .clk(clk), .rst_n(rst_n), .start(start),
      .start_code(4'd10), .first_row(4'd15), .last_row(4'd15),
      .rx(rx), .ry(ry), .result_row(4'd15),
      .search(search), .write(write), .read(read), .test(test),
      .code(code), .addr(addr), .data(data), .care(care),
      .busy(busy), .done(done), .result_fail(result_fail), .result_code(result_code)
  );

  assign pins_out = {search, write, read, test, code, addr, data, care, done, result_fail, result_code};

endmodule
