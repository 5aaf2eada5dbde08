module thermometer (
  input  logic [5:0]  code,
  output logic [62:0] therm
);
  always_comb
    for (int i = 0; i < 63; i++)
      therm[i] = (code > 6'(i));
endmodule
