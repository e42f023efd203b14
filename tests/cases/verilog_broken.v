// verilog_broken: the clock mux model with the colon of its select left out, which every reader must refuse
`timescale 1ns/1ps
module verilog_broken (X, A0, A1, S);
  output X;
  input A0;
  input A1;
  input S;

  assign X = S ? A1 A0;

  specify
    (A0 => X) = (0.2, 0.3);
    (A1 => X) = (0.2, 0.3);
    if (A0 & !A1) (S => X) = (0.4, 0.5);
    if (!A0 & A1) (S => X) = (0.4, 0.5);
  endspecify
endmodule
