// written by scripts/char/verilog.tcl from the tt Liberty
`timescale 1ns / 1ps
`celldefine
module CMP42_X1 (X1, X2, X3, X4, CIN, SUM, CARRY, COUT);
  input X1;
  input X2;
  input X3;
  input X4;
  input CIN;
  output SUM;
  output CARRY;
  output COUT;

  assign SUM = X1 ^ X2 ^ X3 ^ X4 ^ CIN;

  assign CARRY = ((X1 ^ X2 ^ X3) & X4) | (CIN & ((X1 ^ X2 ^ X3) | X4));

  assign COUT = (X1 & X2) | (X3 & (X1 | X2));

  specify
    if ((~X2 & ~X3 & ~X4 & ~CIN) | (~X2 & X3 & ~X4 & CIN) | (~X2 & X3 & X4 & ~CIN) | (X2 & ~X3 & ~X4 & CIN) | (X2 & ~X3 & X4 & ~CIN) | (X2 & X3 & ~X4 & ~CIN) | (X2 & X3 & X4 & CIN)) (X1 => SUM) = (0.687, 0.675);
    if (~X2 & ~X3 & X4 & CIN) (X1 => SUM) = (0.444, 0.603);
    if ((~X2 & ~X3 & ~X4 & CIN) | (~X2 & X3 & ~X4 & ~CIN) | (~X2 & X3 & X4 & CIN) | (X2 & ~X3 & ~X4 & ~CIN) | (X2 & ~X3 & X4 & CIN) | (X2 & X3 & ~X4 & CIN) | (X2 & X3 & X4 & ~CIN)) (X1 => SUM) = (0.659, 0.683);
    if (~X2 & ~X3 & X4 & ~CIN) (X1 => SUM) = (0.658, 0.543);
    if ((~X1 & ~X3 & X4 & CIN) | (~X1 & X3 & ~X4 & CIN) | (~X1 & X3 & X4 & ~CIN) | (X1 & ~X3 & ~X4 & CIN) | (X1 & ~X3 & X4 & ~CIN) | (X1 & X3 & ~X4 & ~CIN) | (X1 & X3 & X4 & CIN)) (X2 => SUM) = (0.698, 0.692);
    if (~X1 & ~X3 & ~X4 & ~CIN) (X2 => SUM) = (0.400, 0.646);
    if ((~X1 & ~X3 & ~X4 & CIN) | (~X1 & ~X3 & X4 & ~CIN) | (~X1 & X3 & ~X4 & ~CIN) | (~X1 & X3 & X4 & CIN) | (X1 & ~X3 & ~X4 & ~CIN) | (X1 & X3 & ~X4 & CIN) | (X1 & X3 & X4 & ~CIN)) (X2 => SUM) = (0.657, 0.695);
    if (X1 & ~X3 & X4 & CIN) (X2 => SUM) = (0.564, 0.626);
    if ((~X1 & ~X2 & ~X4 & ~CIN) | (~X1 & ~X2 & X4 & CIN) | (~X1 & X2 & ~X4 & CIN) | (~X1 & X2 & X4 & ~CIN) | (X1 & ~X2 & ~X4 & CIN) | (X1 & ~X2 & X4 & ~CIN) | (X1 & X2 & ~X4 & ~CIN)) (X3 => SUM) = (0.688, 0.665);
    if (X1 & X2 & X4 & CIN) (X3 => SUM) = (0.473, 0.553);
    if ((~X1 & ~X2 & ~X4 & CIN) | (~X1 & ~X2 & X4 & ~CIN) | (~X1 & X2 & ~X4 & ~CIN) | (~X1 & X2 & X4 & CIN) | (X1 & ~X2 & ~X4 & ~CIN) | (X1 & X2 & ~X4 & CIN) | (X1 & X2 & X4 & ~CIN)) (X3 => SUM) = (0.659, 0.684);
    if (X1 & ~X2 & X4 & CIN) (X3 => SUM) = (0.556, 0.617);
    if ((~X1 & ~X2 & X3 & CIN) | (~X1 & X2 & ~X3 & CIN) | (~X1 & X2 & X3 & ~CIN) | (X1 & ~X2 & ~X3 & CIN) | (X1 & ~X2 & X3 & ~CIN) | (X1 & X2 & ~X3 & ~CIN) | (X1 & X2 & X3 & CIN)) (X4 => SUM) = (0.275, 0.353);
    if (~X1 & ~X2 & ~X3 & ~CIN) (X4 => SUM) = (0.234, 0.353);
    if ((~X1 & ~X2 & ~X3 & CIN) | (~X1 & X2 & ~X3 & ~CIN) | (~X1 & X2 & X3 & CIN) | (X1 & ~X2 & ~X3 & ~CIN) | (X1 & ~X2 & X3 & CIN) | (X1 & X2 & ~X3 & CIN) | (X1 & X2 & X3 & ~CIN)) (X4 => SUM) = (0.393, 0.389);
    if (~X1 & ~X2 & X3 & ~CIN) (X4 => SUM) = (0.370, 0.376);
    if ((~X1 & ~X2 & ~X3 & ~X4) | (~X1 & X2 & ~X3 & X4) | (~X1 & X2 & X3 & ~X4) | (X1 & ~X2 & ~X3 & X4) | (X1 & ~X2 & X3 & ~X4) | (X1 & X2 & ~X3 & ~X4) | (X1 & X2 & X3 & X4)) (CIN => SUM) = (0.270, 0.355);
    if (~X1 & ~X2 & X3 & X4) (CIN => SUM) = (0.270, 0.303);
    if ((~X1 & ~X2 & ~X3 & X4) | (~X1 & X2 & ~X3 & ~X4) | (~X1 & X2 & X3 & X4) | (X1 & ~X2 & ~X3 & ~X4) | (X1 & ~X2 & X3 & X4) | (X1 & X2 & ~X3 & X4) | (X1 & X2 & X3 & ~X4)) (CIN => SUM) = (0.365, 0.378);
    if (~X1 & ~X2 & X3 & ~X4) (CIN => SUM) = (0.362, 0.366);
    if ((~X2 & ~X3 & X4 & ~CIN) | (X2 & X3 & ~X4 & CIN) | (X2 & X3 & X4 & ~CIN)) (X1 => CARRY) = (0.427, 0.576);
    if (~X2 & ~X3 & ~X4 & CIN) (X1 => CARRY) = (0.398, 0.576);
    if ((~X2 & X3 & ~X4 & CIN) | (~X2 & X3 & X4 & ~CIN) | (X2 & ~X3 & X4 & ~CIN)) (X1 => CARRY) = (0.534, 0.602);
    if (X2 & ~X3 & ~X4 & CIN) (X1 => CARRY) = (0.531, 0.596);
    if ((~X1 & ~X3 & X4 & ~CIN) | (X1 & X3 & ~X4 & CIN) | (X1 & X3 & X4 & ~CIN)) (X2 => CARRY) = (0.433, 0.575);
    if (~X1 & ~X3 & ~X4 & CIN) (X2 => CARRY) = (0.392, 0.575);
    if ((~X1 & X3 & ~X4 & CIN) | (~X1 & X3 & X4 & ~CIN) | (X1 & ~X3 & X4 & ~CIN)) (X2 => CARRY) = (0.550, 0.614);
    if (X1 & ~X3 & ~X4 & CIN) (X2 => CARRY) = (0.523, 0.601);
    if ((~X1 & ~X2 & ~X4 & CIN) | (~X1 & ~X2 & X4 & ~CIN) | (X1 & X2 & X4 & ~CIN)) (X3 => CARRY) = (0.428, 0.577);
    if (X1 & X2 & ~X4 & CIN) (X3 => CARRY) = (0.428, 0.526);
    if ((~X1 & X2 & ~X4 & CIN) | (~X1 & X2 & X4 & ~CIN) | (X1 & ~X2 & X4 & ~CIN)) (X3 => CARRY) = (0.523, 0.603);
    if (X1 & ~X2 & ~X4 & CIN) (X3 => CARRY) = (0.516, 0.591);
    if ((~X1 & ~X2 & ~X3 & CIN) | (~X1 & X2 & ~X3 & ~CIN) | (~X1 & X2 & X3 & CIN) | (X1 & ~X2 & ~X3 & ~CIN) | (X1 & ~X2 & X3 & CIN) | (X1 & X2 & ~X3 & CIN) | (X1 & X2 & X3 & ~CIN)) (X4 => CARRY) = (0.237, 0.312);
    if (~X1 & ~X2 & X3 & ~CIN) (X4 => CARRY) = (0.237, 0.287);
    if ((~X1 & ~X2 & ~X3 & X4) | (~X1 & X2 & ~X3 & ~X4) | (~X1 & X2 & X3 & X4) | (X1 & ~X2 & ~X3 & ~X4) | (X1 & ~X2 & X3 & X4) | (X1 & X2 & ~X3 & X4) | (X1 & X2 & X3 & ~X4)) (CIN => CARRY) = (0.227, 0.286);
    if (~X1 & ~X2 & X3 & ~X4) (CIN => CARRY) = (0.225, 0.282);
    if ((~X2 & X3 & ~X4 & ~CIN) | (~X2 & X3 & ~X4 & CIN) | (~X2 & X3 & X4 & ~CIN) | (~X2 & X3 & X4 & CIN) | (X2 & ~X3 & ~X4 & ~CIN) | (X2 & ~X3 & ~X4 & CIN) | (X2 & ~X3 & X4 & CIN)) (X1 => COUT) = (0.231, 0.295);
    if (X2 & ~X3 & X4 & ~CIN) (X1 => COUT) = (0.231, 0.295);
    if ((~X1 & X3 & ~X4 & ~CIN) | (~X1 & X3 & ~X4 & CIN) | (~X1 & X3 & X4 & ~CIN) | (~X1 & X3 & X4 & CIN) | (X1 & ~X3 & ~X4 & ~CIN) | (X1 & ~X3 & ~X4 & CIN) | (X1 & ~X3 & X4 & CIN)) (X2 => COUT) = (0.237, 0.312);
    if (X1 & ~X3 & X4 & ~CIN) (X2 => COUT) = (0.237, 0.287);
    if ((~X1 & X2 & ~X4 & ~CIN) | (~X1 & X2 & ~X4 & CIN) | (~X1 & X2 & X4 & ~CIN) | (~X1 & X2 & X4 & CIN) | (X1 & ~X2 & ~X4 & ~CIN) | (X1 & ~X2 & X4 & ~CIN) | (X1 & ~X2 & X4 & CIN)) (X3 => COUT) = (0.227, 0.287);
    if (X1 & ~X2 & ~X4 & CIN) (X3 => COUT) = (0.225, 0.281);
  endspecify
endmodule
`endcelldefine
