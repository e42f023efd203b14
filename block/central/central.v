// Two register banks on a selectable clock. Bank a is gated by a named clock gate, bank b by
// the one that Yosys's clockgate pass infers from its enable, and a lock-up latch passes bank
// a's last bit to bank b.
module central (
    input        clk_a,
    input        clk_b,
    input        clk_sel,
    input        rst_n,
    input        en_a,
    input        en_b,
    input  [7:0] d,
    output [7:0] q
);
  wire clk;
  wire gclk_a;
  wire clk_n;
  wire held;
  wire [7:0] bank_a;
  reg  [7:0] bank_b;

  // clock select
  ixf_ckmux2_8 clock_mux (.A0(clk_a), .A1(clk_b), .S(clk_sel), .X(clk));

  // bank a
  ixf_icg_8 gate_a (.CLK(clk), .GATE(en_a), .GCLK(gclk_a));

  genvar i;
  generate
    for (i = 0; i < 8; i = i + 1) begin : bank_a_bit
      sg13g2_dfrbpq_1 register (.CLK(gclk_a), .D(d[i]), .RESET_B(rst_n), .Q(bank_a[i]));
    end
  endgenerate

  // lock-up latch, open while the clock is low
  sg13g2_inv_1 clock_inverter (.A(clk), .Y(clk_n));
  ixf_dlh_4 lockup (.D(bank_a[7]), .GATE(clk_n), .Q(held));

  // bank b, a shift register that loads only while en_b is high
  always @(posedge clk or negedge rst_n)
    if (!rst_n)
      bank_b <= 8'b0;
    else if (en_b)
      bank_b <= {bank_b[6:0], held};

  assign q = bank_a ^ bank_b;
endmodule
