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
  wire sum_0, sum_1, sum_2, same_01;
  wire carry_0, carry_1, carry_2, carry_2_n, carry_3;
  FA_X1 add_0 (.A(held[0]), .B(held[1]), .CI(held[2]), .S(sum_0), .CO(carry_0));
  FA_X1 add_1 (.A(held[3]), .B(held[4]), .CI(held[5]), .S(sum_1), .CO(carry_1));

  // the third adder split into its sum and an inverting carry
  XNOR2_X1 compare_01 (.A(sum_0), .B(sum_1), .Y(same_01));
  XNOR2_X1 add_2_sum (.A(same_01), .B(held[6]), .Y(sum_2));
  MAJ3_X1 add_2_carry (.A(sum_0), .B(sum_1), .C(held[6]), .Y(carry_2_n));
  INV_X1 add_2_carry_inv (.A(carry_2_n), .Y(carry_2));
  HA_X1 half_0 (.A(sum_2), .B(held[7]), .S(total[0]), .CO(carry_3));

  // weight 2
  wire odd_01, sum_3, carry_4, carry_4_n, carry_5;
  XOR2_X1 add_3_odd (.A(carry_0), .B(carry_1), .Y(odd_01));
  XOR2_X1 add_3_sum (.A(odd_01), .B(carry_2), .Y(sum_3));
  MAJ3_X1 add_3_carry (.A(carry_0), .B(carry_1), .C(carry_2), .Y(carry_4_n));
  INV_X1 add_3_carry_inv (.A(carry_4_n), .Y(carry_4));
  HA_X1 half_1 (.A(sum_3), .B(carry_3), .S(total[1]), .CO(carry_5));

  // weights 4 and 8
  HA_X1 half_2 (.A(carry_4), .B(carry_5), .S(total[2]), .CO(total[3]));

  // output registers
  DFF_X1 count_reg_0 (.D(total[0]), .CLK(clock), .Q(count[0]), .QN());
  DFF_X1 count_reg_1 (.D(total[1]), .CLK(clock), .Q(count[1]), .QN());
  DFF_X1 count_reg_2 (.D(total[2]), .CLK(clock), .Q(count[2]), .QN());
  DFF_X1 count_reg_3 (.D(total[3]), .CLK(clock), .Q(count[3]), .QN());
endmodule
