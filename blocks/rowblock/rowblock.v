module rowblock (clock, data, count, revision);
  input clock;
  input [7:0] data;
  output [3:0] count;
  output [1:0] revision;

  wire [7:0] held;
  wire [3:0] total;
  wire clock_buffered, held_7_late;

  // revision code 2'b10 from one tie cell
  TIE revision_tie (.HI(revision[1]), .LO(revision[0]));

  // the registers' clock passes one kept buffer, and clock tree synthesis adds its own below it
  BUF_X2 clock_buffer (.A(clock), .Y(clock_buffered));

  // input registers
  DFF_X1 data_reg_0 (.D(data[0]), .CLK(clock_buffered), .Q(held[0]), .QN());
  DFF_X1 data_reg_1 (.D(data[1]), .CLK(clock_buffered), .Q(held[1]), .QN());
  DFF_X1 data_reg_2 (.D(data[2]), .CLK(clock_buffered), .Q(held[2]), .QN());
  DFF_X1 data_reg_3 (.D(data[3]), .CLK(clock_buffered), .Q(held[3]), .QN());
  DFF_X1 data_reg_4 (.D(data[4]), .CLK(clock_buffered), .Q(held[4]), .QN());
  DFF_X1 data_reg_5 (.D(data[5]), .CLK(clock_buffered), .Q(held[5]), .QN());
  DFF_X1 data_reg_6 (.D(data[6]), .CLK(clock_buffered), .Q(held[6]), .QN());
  DFF_X1 data_reg_7 (.D(data[7]), .CLK(clock_buffered), .Q(held[7]), .QN());

  // weight 1: the compressor takes five inputs, and the other three are added to its sum
  wire sum_0, odd_05, sum_2, sum_2_n, carry_3;
  wire carry_0, carry_1, carry_2, carry_2_n;
  CMP42_X1 compress_0 (.X1(held[0]), .X2(held[1]), .X3(held[2]), .X4(held[3]), .CIN(held[4]),
    .SUM(sum_0), .CARRY(carry_0), .COUT(carry_1));
  XOR2_X1 add_2_odd (.A(sum_0), .B(held[5]), .Y(odd_05));
  XNOR2_X1 add_2_sum (.A(odd_05), .B(held[6]), .Y(sum_2_n));
  INV_X1 add_2_sum_inv (.A(sum_2_n), .Y(sum_2));
  MAJ3_X1 add_2_carry (.A(sum_0), .B(held[5]), .C(held[6]), .Y(carry_2_n));
  INV_X1 add_2_carry_inv (.A(carry_2_n), .Y(carry_2));
  // the shortest path, from data_reg_7 to count_reg_0, is held back by one delay cell
  DLY_X1 hold_delay (.A(held[7]), .Y(held_7_late));
  HA_X1 half_0 (.A(sum_2), .B(held_7_late), .S(total[0]), .CO(carry_3));

  // weight 2
  wire sum_3, carry_4, carry_5;
  FA_X1 add_3 (.A(carry_0), .B(carry_1), .CI(carry_2), .S(sum_3), .CO(carry_4));
  HA_X1 half_1 (.A(sum_3), .B(carry_3), .S(total[1]), .CO(carry_5));

  // weights 4 and 8
  HA_X1 half_2 (.A(carry_4), .B(carry_5), .S(total[2]), .CO(total[3]));

  // output registers
  DFF_X1 count_reg_0 (.D(total[0]), .CLK(clock_buffered), .Q(count[0]), .QN());
  DFF_X1 count_reg_1 (.D(total[1]), .CLK(clock_buffered), .Q(count[1]), .QN());
  DFF_X1 count_reg_2 (.D(total[2]), .CLK(clock_buffered), .Q(count[2]), .QN());
  DFF_X1 count_reg_3 (.D(total[3]), .CLK(clock_buffered), .Q(count[3]), .QN());
endmodule
