`timescale 1ns / 1ps
module rowblock_tb;
  reg clock = 0;
  reg [7:0] data = 0;
  wire [3:0] count;
  wire [1:0] revision;
  integer word, position, ones, errors;

  rowblock dut (.clock(clock), .data(data), .count(count), .revision(revision));

  always #5 clock = ~clock;

  // a word reaches count two rising edges after it is applied
  initial begin
    errors = 0;
    for (word = 0; word < 258; word = word + 1) begin
      @(negedge clock);
      if (word >= 2) begin
        ones = 0;
        for (position = 0; position < 8; position = position + 1) ones = ones + (((word - 2) >> position) & 1);
        if (count !== ones) begin
          if (errors < 8) $display("word %0d: count %0d, expected %0d", word - 2, count, ones);
          errors = errors + 1;
        end
      end
      data = word;
    end
    if (revision !== 2'b10) $display("revision %b, expected 10", revision);
    if (errors != 0) $display("rowblock: %0d of 256 words failed", errors);
    else if (revision === 2'b10) $display("rowblock: 256 words passed");
    $finish;
  end
endmodule
