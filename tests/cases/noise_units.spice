* Poly units of known thermal noise for the noise control section. The deck
* that includes it sets vdd, km, kc, divider_noisy and ladder_noisy. Each
* unit is a head and a body in series from its own node to ground, and OUT
* carries (2 + km fastq/vdd) (1 + kc (d7 + d0)/(2 vdd)) times the sum of the
* unit nodes, so every mode and code has its own gain.

.subckt unit a noisy=1
rhead a m 1k noisy={noisy}
rbody m 0 4k noisy={noisy}
.ends unit

.subckt divider sum
xrf1 n1 unit noisy={divider_noisy}
xrf2 n2 unit noisy={divider_noisy}
xrf3 n3 unit noisy={divider_noisy}
xrf4 n4 unit noisy={divider_noisy}
xrf5 n5 unit noisy={divider_noisy}
xrf6 n6 unit noisy={divider_noisy}
xrf7 n7 unit noisy={divider_noisy}
xrf8 n8 unit noisy={divider_noisy}
xrg1 n9 unit noisy={divider_noisy}
xrg2 n10 unit noisy={divider_noisy}
xrg3 n11 unit noisy={divider_noisy}
xrg4 n12 unit noisy={divider_noisy}
xrg5 n13 unit noisy={divider_noisy}
xrg6 n14 unit noisy={divider_noisy}
xrg7 n15 unit noisy={divider_noisy}
xrg8 n16 unit noisy={divider_noisy}
bsum sum 0 V = v(n1)+v(n2)+v(n3)+v(n4)+v(n5)+v(n6)+v(n7)+v(n8)
+ +v(n9)+v(n10)+v(n11)+v(n12)+v(n13)+v(n14)+v(n15)+v(n16)
.ends divider

.subckt buffer sum
xfb sum divider
.ends buffer

.subckt ladder sum
xrs0 n1 unit noisy={ladder_noisy}
xrs1 n2 unit noisy={ladder_noisy}
xrs2 n3 unit noisy={ladder_noisy}
xrs3 n4 unit noisy={ladder_noisy}
xrs4 n5 unit noisy={ladder_noisy}
xrs5 n6 unit noisy={ladder_noisy}
xrs6 n7 unit noisy={ladder_noisy}
xrta n8 unit noisy={ladder_noisy}
xrtb n9 unit noisy={ladder_noisy}
xr0a n10 unit noisy={ladder_noisy}
xr0b n11 unit noisy={ladder_noisy}
xr1a n12 unit noisy={ladder_noisy}
xr1b n13 unit noisy={ladder_noisy}
xr2a n14 unit noisy={ladder_noisy}
xr2b n15 unit noisy={ladder_noisy}
xr3a n16 unit noisy={ladder_noisy}
xr3b n17 unit noisy={ladder_noisy}
xr4a n18 unit noisy={ladder_noisy}
xr4b n19 unit noisy={ladder_noisy}
xr5a n20 unit noisy={ladder_noisy}
xr5b n21 unit noisy={ladder_noisy}
xr6a n22 unit noisy={ladder_noisy}
xr6b n23 unit noisy={ladder_noisy}
xr7a n24 unit noisy={ladder_noisy}
xr7b n25 unit noisy={ladder_noisy}
bsum sum 0 V = v(n1)+v(n2)+v(n3)+v(n4)+v(n5)+v(n6)+v(n7)+v(n8)+v(n9)+v(n10)
+ +v(n11)+v(n12)+v(n13)+v(n14)+v(n15)+v(n16)+v(n17)+v(n18)+v(n19)+v(n20)
+ +v(n21)+v(n22)+v(n23)+v(n24)+v(n25)
.ends ladder

VRH   VRHS  0      DC 0.6 AC 1
RRH   VRHS  0      1k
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

XDUT  DSUM  buffer
XLAD  LSUM  ladder
BOUT  OUT   0      V = (2 + {km}*v(FASTQ)/{vdd}) * (1 + {kc}*(v(S7) + v(S0))/(2*{vdd}))
+ * (v(DSUM) + v(LSUM))
