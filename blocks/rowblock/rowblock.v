module rowblock (clock, data, count);
  input clock;
  input [7:0] data;
  output [3:0] count;

  wire [7:0] held;
  wire [3:0] total;

  // input registers
  DFF_X1 data_reg_0 (.D(data[0]), .CLK(clock), .Q(held[0]), .QN());
  DFF_X1 data_reg_1 (.D(data[1]), .CLK(clock), .Q(held[1]), .QN());
  DFF_X1 data_reg_2 (.D(data[2]), .CLK(clock), .Q(held[2]), .QN());
  DFF_X1 data_reg_3 (.D(data[3]), .CLK(clock), .Q(held[3]), .QN());
  DFF_X1 data_reg_4 (.D(data[4]), .CLK(clock), .Q(held[4]), .QN());
  DFF_X1 data_reg_5 (.D(data[5]), .CLK(clock), .Q(held[5]), .QN());
  DFF_X1 data_reg_6 (.D(data[6]), .CLK(clock), .Q(held[6]), .QN());
  DFF_X1 data_reg_7 (.D(data[7]), .CLK(clock), .Q(held[7]), .QN());

  // weight 1
  wire sum_0, sum_1, sum_2;
  wire carry_0, carry_1, carry_2, carry_3;
  FA_X1 add_0 (.A(held[0]), .B(held[1]), .CI(held[2]), .S(sum_0), .CO(carry_0));
  FA_X1 add_1 (.A(held[3]), .B(held[4]), .CI(held[5]), .S(sum_1), .CO(carry_1));
  FA_X1 add_2 (.A(sum_0), .B(sum_1), .CI(held[6]), .S(sum_2), .CO(carry_2));

  // the library has no half adder, so its carry is maj(a, b, !(a ^ b)), which equals a & b
  wire same_0;
  XOR2_X1 half_sum_0 (.A(sum_2), .B(held[7]), .Y(total[0]));
  INV_X1 half_same_0 (.A(total[0]), .Y(same_0));
  FA_X1 half_carry_0 (.A(sum_2), .B(held[7]), .CI(same_0), .S(), .CO(carry_3));

  // weight 2
  wire sum_3, carry_4, carry_5, same_1;
  FA_X1 add_3 (.A(carry_0), .B(carry_1), .CI(carry_2), .S(sum_3), .CO(carry_4));
  XOR2_X1 half_sum_1 (.A(sum_3), .B(carry_3), .Y(total[1]));
  INV_X1 half_same_1 (.A(total[1]), .Y(same_1));
  FA_X1 half_carry_1 (.A(sum_3), .B(carry_3), .CI(same_1), .S(), .CO(carry_5));

  // weights 4 and 8
  wire same_2;
  XOR2_X1 half_sum_2 (.A(carry_4), .B(carry_5), .Y(total[2]));
  INV_X1 half_same_2 (.A(total[2]), .Y(same_2));
  FA_X1 half_carry_2 (.A(carry_4), .B(carry_5), .CI(same_2), .S(), .CO(total[3]));

  // output registers
  DFF_X1 count_reg_0 (.D(total[0]), .CLK(clock), .Q(count[0]), .QN());
  DFF_X1 count_reg_1 (.D(total[1]), .CLK(clock), .Q(count[1]), .QN());
  DFF_X1 count_reg_2 (.D(total[2]), .CLK(clock), .Q(count[2]), .QN());
  DFF_X1 count_reg_3 (.D(total[3]), .CLK(clock), .Q(count[3]), .QN());
endmodule
