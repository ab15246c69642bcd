// Cell netlist of wl_code_reg as synthesised, a known-good reset test input

module wl_code_reg(CLK, D, RST_N, LOAD, CODE, FAST, PD, FASTQ);
  input CLK;
  wire CLK;
  output [7:0] D;
  wire [7:0] D;
  input RST_N;
  wire RST_N;
  input LOAD;
  wire LOAD;
  input [7:0] CODE;
  wire [7:0] CODE;
  input FAST;
  wire FAST;
  input PD;
  wire PD;
  output FASTQ;
  wire FASTQ;
  wire _00_;
  wire _01_;
  wire _02_;
  wire _03_;
  wire _04_;
  wire _05_;
  wire _06_;
  wire _07_;
  wire _08_;
  wire clock_enable;
  wire [7:0] code_q;
  wire gated_clk;
  sky130_fd_sc_hd__clkinv_1 _09_ (
    .A(PD),
    .Y(clock_enable)
  );
  sky130_fd_sc_hd__nor2b_1 _10_ (
    .A(PD),
    .B_N(code_q[6]),
    .Y(D[6])
  );
  sky130_fd_sc_hd__nor2b_1 _11_ (
    .A(PD),
    .B_N(code_q[5]),
    .Y(D[5])
  );
  sky130_fd_sc_hd__nor2b_1 _12_ (
    .A(PD),
    .B_N(code_q[4]),
    .Y(D[4])
  );
  sky130_fd_sc_hd__nor2b_1 _13_ (
    .A(PD),
    .B_N(code_q[3]),
    .Y(D[3])
  );
  sky130_fd_sc_hd__nor2b_1 _14_ (
    .A(PD),
    .B_N(code_q[2]),
    .Y(D[2])
  );
  sky130_fd_sc_hd__nor2b_1 _15_ (
    .A(PD),
    .B_N(code_q[1]),
    .Y(D[1])
  );
  sky130_fd_sc_hd__nor2b_1 _16_ (
    .A(PD),
    .B_N(code_q[0]),
    .Y(D[0])
  );
  sky130_fd_sc_hd__nor2b_1 _17_ (
    .A(PD),
    .B_N(code_q[7]),
    .Y(D[7])
  );
  sky130_fd_sc_hd__mux2_1 _18_ (
    .A0(code_q[4]),
    .A1(CODE[4]),
    .S(LOAD),
    .X(_00_)
  );
  sky130_fd_sc_hd__mux2_1 _19_ (
    .A0(code_q[3]),
    .A1(CODE[3]),
    .S(LOAD),
    .X(_01_)
  );
  sky130_fd_sc_hd__mux2_1 _20_ (
    .A0(code_q[2]),
    .A1(CODE[2]),
    .S(LOAD),
    .X(_02_)
  );
  sky130_fd_sc_hd__mux2_1 _21_ (
    .A0(code_q[1]),
    .A1(CODE[1]),
    .S(LOAD),
    .X(_03_)
  );
  sky130_fd_sc_hd__mux2_1 _22_ (
    .A0(code_q[0]),
    .A1(CODE[0]),
    .S(LOAD),
    .X(_04_)
  );
  sky130_fd_sc_hd__mux2_1 _23_ (
    .A0(FASTQ),
    .A1(FAST),
    .S(LOAD),
    .X(_05_)
  );
  sky130_fd_sc_hd__mux2_1 _24_ (
    .A0(code_q[6]),
    .A1(CODE[6]),
    .S(LOAD),
    .X(_06_)
  );
  sky130_fd_sc_hd__mux2_1 _25_ (
    .A0(code_q[7]),
    .A1(CODE[7]),
    .S(LOAD),
    .X(_07_)
  );
  sky130_fd_sc_hd__mux2_1 _26_ (
    .A0(code_q[5]),
    .A1(CODE[5]),
    .S(LOAD),
    .X(_08_)
  );
  sky130_fd_sc_hd__dfrtp_1 _27_ (
    .CLK(gated_clk),
    .D(_04_),
    .Q(code_q[0]),
    .RESET_B(RST_N)
  );
  sky130_fd_sc_hd__dfrtp_1 _28_ (
    .CLK(gated_clk),
    .D(_03_),
    .Q(code_q[1]),
    .RESET_B(RST_N)
  );
  sky130_fd_sc_hd__dfrtp_1 _29_ (
    .CLK(gated_clk),
    .D(_02_),
    .Q(code_q[2]),
    .RESET_B(RST_N)
  );
  sky130_fd_sc_hd__dfrtp_1 _30_ (
    .CLK(gated_clk),
    .D(_01_),
    .Q(code_q[3]),
    .RESET_B(RST_N)
  );
  sky130_fd_sc_hd__dfrtp_1 _31_ (
    .CLK(gated_clk),
    .D(_00_),
    .Q(code_q[4]),
    .RESET_B(RST_N)
  );
  sky130_fd_sc_hd__dfrtp_1 _32_ (
    .CLK(gated_clk),
    .D(_08_),
    .Q(code_q[5]),
    .RESET_B(RST_N)
  );
  sky130_fd_sc_hd__dfrtp_1 _33_ (
    .CLK(gated_clk),
    .D(_06_),
    .Q(code_q[6]),
    .RESET_B(RST_N)
  );
  sky130_fd_sc_hd__dfrtp_1 _34_ (
    .CLK(gated_clk),
    .D(_07_),
    .Q(code_q[7]),
    .RESET_B(RST_N)
  );
  sky130_fd_sc_hd__dfrtp_1 _35_ (
    .CLK(gated_clk),
    .D(_05_),
    .Q(FASTQ),
    .RESET_B(RST_N)
  );
  sky130_fd_sc_hd__dlclkp_1 clock_gate (
    .CLK(CLK),
    .GATE(clock_enable),
    .GCLK(gated_clk)
  );
endmodule
