// Cell netlist of wl_code_reg with the mode flop's reset pin tied high

module wl_code_reg(CLK, D, RST_N, LOAD, CODE, FAST, FASTQ);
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
  sky130_fd_sc_hd__mux2_1 _09_ (
    .A0(D[6]),
    .A1(CODE[6]),
    .S(LOAD),
    .X(_03_)
  );
  sky130_fd_sc_hd__mux2_1 _10_ (
    .A0(D[5]),
    .A1(CODE[5]),
    .S(LOAD),
    .X(_04_)
  );
  sky130_fd_sc_hd__mux2_1 _11_ (
    .A0(D[4]),
    .A1(CODE[4]),
    .S(LOAD),
    .X(_05_)
  );
  sky130_fd_sc_hd__mux2_1 _12_ (
    .A0(D[3]),
    .A1(CODE[3]),
    .S(LOAD),
    .X(_06_)
  );
  sky130_fd_sc_hd__mux2_1 _13_ (
    .A0(D[2]),
    .A1(CODE[2]),
    .S(LOAD),
    .X(_07_)
  );
  sky130_fd_sc_hd__mux2_1 _14_ (
    .A0(D[1]),
    .A1(CODE[1]),
    .S(LOAD),
    .X(_08_)
  );
  sky130_fd_sc_hd__mux2_1 _15_ (
    .A0(D[0]),
    .A1(CODE[0]),
    .S(LOAD),
    .X(_00_)
  );
  sky130_fd_sc_hd__mux2_1 _16_ (
    .A0(D[7]),
    .A1(CODE[7]),
    .S(LOAD),
    .X(_01_)
  );
  sky130_fd_sc_hd__mux2_1 _17_ (
    .A0(FASTQ),
    .A1(FAST),
    .S(LOAD),
    .X(_02_)
  );
  sky130_fd_sc_hd__dfrtp_1 _18_ (
    .CLK(CLK),
    .D(_02_),
    .Q(FASTQ),
    .RESET_B(1'b1)
  );
  sky130_fd_sc_hd__dfrtp_1 _19_ (
    .CLK(CLK),
    .D(_00_),
    .Q(D[0]),
    .RESET_B(RST_N)
  );
  sky130_fd_sc_hd__dfrtp_1 _20_ (
    .CLK(CLK),
    .D(_08_),
    .Q(D[1]),
    .RESET_B(RST_N)
  );
  sky130_fd_sc_hd__dfrtp_1 _21_ (
    .CLK(CLK),
    .D(_07_),
    .Q(D[2]),
    .RESET_B(RST_N)
  );
  sky130_fd_sc_hd__dfrtp_1 _22_ (
    .CLK(CLK),
    .D(_06_),
    .Q(D[3]),
    .RESET_B(RST_N)
  );
  sky130_fd_sc_hd__dfrtp_1 _23_ (
    .CLK(CLK),
    .D(_05_),
    .Q(D[4]),
    .RESET_B(RST_N)
  );
  sky130_fd_sc_hd__dfrtp_1 _24_ (
    .CLK(CLK),
    .D(_04_),
    .Q(D[5]),
    .RESET_B(RST_N)
  );
  sky130_fd_sc_hd__dfrtp_1 _25_ (
    .CLK(CLK),
    .D(_03_),
    .Q(D[6]),
    .RESET_B(RST_N)
  );
  sky130_fd_sc_hd__dfrtp_1 _26_ (
    .CLK(CLK),
    .D(_01_),
    .Q(D[7]),
    .RESET_B(RST_N)
  );
endmodule
