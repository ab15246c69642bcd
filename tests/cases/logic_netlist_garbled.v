// Cell netlist of wl_code_reg cut short, which must not compile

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
  sky130_fd_sc_hd__mux2_