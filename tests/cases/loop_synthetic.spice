* Loop of known gain for the loop_gain control section. The deck that
* includes it sets vdd, a0, km, kc, f1, f2, f3, f0 and q. The loop gain is
* a0 (1 + km fastq/vdd) (1 + kc d0/vdd) / 2 over three real poles and a
* second-order section at f0 with quality factor q.

.param twopi = 6.283185307179586

VFQ   FQS   0      {vdd}
RFQ   FQS   FASTQ  100
VD0   S0    0      0
VD1   S1    0      0
VD2   S2    0      0
VD3   S3    0      0
VD4   S4    0      0
VD5   S5    0      0
VD6   S6    0      0
VD7   S7    0      0
RD0   S0    0      1k
RD1   S1    0      1k
RD2   S2    0      1k
RD3   S3    0      1k
RD4   S4    0      1k
RD5   S5    0      1k
RD6   S6    0      1k
RD7   S7    0      1k

BA    A1    0      V = -{a0} * (1 + {km}*v(FASTQ)/{vdd}) * (1 + {kc}*v(S0)/{vdd}) * v(INN)
R1    A1    A2     1k
C1    A2    0      {1/(twopi*1000*f1)}
E2    A3    0      A2 0 1
R2    A3    A4     1k
C2    A4    0      {1/(twopi*1000*f2)}
E3    A5    0      A4 0 1
R3    A5    A6     1k
C3    A6    0      {1/(twopi*1000*f3)}
E4    A7    0      A6 0 1
RQ    A7    A8     {1/(twopi*f0*1e-12*q)}
LQ    A8    A9     {1/(pow(twopi*f0, 2)*1e-12)}
CQ    A9    0      1p
EOUT  OUT   0      A9 0 1

EFB   FBS   0      OUT 0 0.5
RFB   FBS   FB     1m
RINN  INN   0      1e12
VINJ  INN   FB     DC 0 AC 1
IINJ  0     INN    DC 0 AC 0
