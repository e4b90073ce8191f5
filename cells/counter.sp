* Counter and retimer

* Inverter
.subckt counter_inv A Y VDD VSS nfin=1
Nn Y A VSS VSS nmos_lvt l=20n nfin={nfin}
Np Y A VDD VDD pmos_lvt l=20n nfin={nfin}
.ends

* Two-input NAND
.subckt counter_nand A B Y VDD VSS
* 2 fins: the series pair matches one pull-up fin
Nn1 Y A n1 VSS nmos_lvt l=20n nfin=2
Nn2 n1 B VSS VSS nmos_lvt l=20n nfin=2
* 1 fin: the carry has a whole period to settle
Np1 Y A VDD VDD pmos_lvt l=20n nfin=1
Np2 Y B VDD VDD pmos_lvt l=20n nfin=1
C1 n1 VSS {cwire}
.ends

* Two-input NOR
.subckt counter_nor A B Y VDD VSS
* 2 fins: the series pair matches one pull-down fin
Np1 p1 A VDD VDD pmos_lvt l=20n nfin=2
Np2 Y B p1 VDD pmos_lvt l=20n nfin=2
* 1 fin: the carry has a whole period to settle
Nn1 Y A VSS VSS nmos_lvt l=20n nfin=1
Nn2 Y B VSS VSS nmos_lvt l=20n nfin=1
C1 p1 VSS {cwire}
.ends

* Pass-gate multiplexer, Y is A while S is high and B while S is low
.subckt counter_mux A B S SB Y VDD VSS
* 1 fin: drives one flop input
Nna Y S A VSS nmos_lvt l=20n nfin=1
Npa Y SB A VDD pmos_lvt l=20n nfin=1
Nnb Y SB B VSS nmos_lvt l=20n nfin=1
Npb Y S B VDD pmos_lvt l=20n nfin=1
.ends

* TSPC flop of nine transistors, QB takes the inverse of D at the rising CK edge
* QB dips for a few picoseconds at a rising edge that keeps it high, and it floats while
* CK is low. Use it only where neither is sampled.
.subckt counter_tspc D CK QB VDD VSS
* 1 fin: minimum, the input stage drives one gate pair
Np1 x1 D VDD VDD pmos_lvt l=20n nfin=1
Np2 x CK x1 VDD pmos_lvt l=20n nfin=1
Nn1 x D VSS VSS nmos_lvt l=20n nfin=1
* 1 fin: the precharge has half a period
Np3 y CK VDD VDD pmos_lvt l=20n nfin=1
* 2 fins: a fast evaluation keeps the dip on QB short
Nn2 y x y1 VSS nmos_lvt l=20n nfin=2
Nn3 y1 CK VSS VSS nmos_lvt l=20n nfin=2
* 2 fins: drives the carry gates, a multiplexer and an inverter
Np4 QB y VDD VDD pmos_lvt l=20n nfin=2
* 1 fin: a weak pull-down keeps the dip small
* The data device sits next to QB, so the stack shares no charge into QB at the clock edge.
Nn4 QB y q1 VSS nmos_lvt l=20n nfin=1
Nn5 q1 CK VSS VSS nmos_lvt l=20n nfin=1
C1 x1 VSS {cwire}
C2 x VSS {cwire}
C3 y VSS {cwire}
C4 y1 VSS {cwire}
C5 q1 VSS {cwire}
.ends

* TSPC flop of twelve transistors, Q takes D at the rising CK edge
* With no precharged stage, Q holds without a dip while D is steady.
.subckt counter_flop D CK Q VDD VSS
* 1 fin: minimum, each stage drives one gate pair
Np1 a1 D VDD VDD pmos_lvt l=20n nfin=1
Np2 a CK a1 VDD pmos_lvt l=20n nfin=1
Nn1 a D VSS VSS nmos_lvt l=20n nfin=1
Np3 b1 a VDD VDD pmos_lvt l=20n nfin=1
Np4 b CK b1 VDD pmos_lvt l=20n nfin=1
Nn2 b a VSS VSS nmos_lvt l=20n nfin=1
Np5 c b VDD VDD pmos_lvt l=20n nfin=1
Nn3 c CK c1 VSS nmos_lvt l=20n nfin=1
Nn4 c1 b VSS VSS nmos_lvt l=20n nfin=1
* 2 fins: drives an output inverter
Np6 Q c VDD VDD pmos_lvt l=20n nfin=2
Nn5 Q CK q1 VSS nmos_lvt l=20n nfin=2
Nn6 q1 c VSS VSS nmos_lvt l=20n nfin=2
C1 a1 VSS {cwire}
C2 a VSS {cwire}
C3 b1 VSS {cwire}
C4 b VSS {cwire}
C5 c VSS {cwire}
C6 c1 VSS {cwire}
C7 q1 VSS {cwire}
.ends

.subckt counter CKV FREF CKR PHV0 PHV1 PHV2 PHV3 PHV4 PHV5 DIV64 VDD VSS

* Local clocks
* 3 fins: a light load on the oscillator buffer
Xck1 CKV ckb VDD VSS counter_inv nfin=3
* 5 fins: 32 clocked fins at a 15 ps edge
Xck2 ckb ckp VDD VSS counter_inv nfin=5

* Count, c holds the count and cb its inverse
Xf0 c0 ckp c0 VDD VSS counter_tspc
Xf1 d1 ckp c1 VDD VSS counter_tspc
Xf2 d2 ckp c2 VDD VSS counter_tspc
Xf3 d3 ckp c3 VDD VSS counter_tspc
Xf4 d4 ckp c4 VDD VSS counter_tspc
Xf5 d5 ckp c5 VDD VSS counter_tspc
Xi0 c0 cb0 VDD VSS counter_inv
Xi1 c1 cb1 VDD VSS counter_inv
Xi2 c2 cb2 VDD VSS counter_inv
Xi3 c3 cb3 VDD VSS counter_inv
Xi4 c4 cb4 VDD VSS counter_inv
Xi5 c5 cb5 VDD VSS counter_inv

* Toggle enables, t(k) is high when every bit below k is high
Xt2 c0 c1 tb2 VDD VSS counter_nand
Xu2 tb2 t2 VDD VSS counter_inv
Xt3 tb2 cb2 t3 VDD VSS counter_nor
Xu3 t3 tb3 VDD VSS counter_inv
Xt4 t3 c3 tb4 VDD VSS counter_nand
Xu4 tb4 t4 VDD VSS counter_inv
Xt5 tb4 cb4 t5 VDD VSS counter_nor
Xu5 t5 tb5 VDD VSS counter_inv

* Next state
* The flop inverts, so passing c(k) when enabled toggles the bit and passing cb(k) keeps it.
Xm1 c1 cb1 c0 cb0 d1 VDD VSS counter_mux
Xm2 c2 cb2 t2 tb2 d2 VDD VSS counter_mux
Xm3 c3 cb3 t3 tb3 d3 VDD VSS counter_mux
Xm4 c4 cb4 t4 tb4 d4 VDD VSS counter_mux
Xm5 c5 cb5 t5 tb5 d5 VDD VSS counter_mux

* Load enable
* r1 and r2 are both high only between the retimer's two rising edges, so the enable picks
* the falling edge between them, once a reference cycle. It has half a period to settle.
Xe1 r1 r2 enb VDD VSS counter_nand
* 2 fins: drives twelve pass-gate fins
Xe2 enb en VDD VSS counter_inv nfin=2

* Count register on the enabled falling CKV edge
* The flops recirculate their outputs instead of being clock-gated, so that every dynamic node
* is rewritten each period and none has to hold for a whole reference period.
Xh0 cb0 pb0 en enb ld0 VDD VSS counter_mux
Xh1 cb1 pb1 en enb ld1 VDD VSS counter_mux
Xh2 cb2 pb2 en enb ld2 VDD VSS counter_mux
Xh3 cb3 pb3 en enb ld3 VDD VSS counter_mux
Xh4 cb4 pb4 en enb ld4 VDD VSS counter_mux
Xh5 cb5 pb5 en enb ld5 VDD VSS counter_mux
Xs0 ld0 ckb pb0 VDD VSS counter_flop
Xs1 ld1 ckb pb1 VDD VSS counter_flop
Xs2 ld2 ckb pb2 VDD VSS counter_flop
Xs3 ld3 ckb pb3 VDD VSS counter_flop
Xs4 ld4 ckb pb4 VDD VSS counter_flop
Xs5 ld5 ckb pb5 VDD VSS counter_flop
* 2 fins: a 15 ps edge into a logic flop and its wire
Xo0 pb0 PHV0 VDD VSS counter_inv nfin=2
Xo1 pb1 PHV1 VDD VSS counter_inv nfin=2
Xo2 pb2 PHV2 VDD VSS counter_inv nfin=2
Xo3 pb3 PHV3 VDD VSS counter_inv nfin=2
Xo4 pb4 PHV4 VDD VSS counter_inv nfin=2
Xo5 pb5 PHV5 VDD VSS counter_inv nfin=2

* Free-running CKV/64 for the watchdog
* PHV holds while FREF is missing, so the watchdog needs a clock taken before the register.
Xo6 cb5 DIV64 VDD VSS counter_inv nfin=2

* Retimer
* The inverter between the flops adds gain to resolve a late FREF within a period.
Xr1 FREF ckp r1 VDD VSS counter_flop
Xv1 r1 rb1 VDD VSS counter_inv
Xr2 rb1 ckp r2 VDD VSS counter_flop
* 4 fins: drives the root of the logic clock tree
Xv2 r2 CKR VDD VSS counter_inv nfin=4

* Wire load
C1 ckb VSS {cwire}
C2 ckp VSS {cwire}
C3 c0 VSS {cwire}
C4 c1 VSS {cwire}
C5 c2 VSS {cwire}
C6 c3 VSS {cwire}
C7 c4 VSS {cwire}
C8 c5 VSS {cwire}
C9 cb0 VSS {cwire}
C10 cb1 VSS {cwire}
C11 cb2 VSS {cwire}
C12 cb3 VSS {cwire}
C13 cb4 VSS {cwire}
C14 cb5 VSS {cwire}
C15 d1 VSS {cwire}
C16 d2 VSS {cwire}
C17 d3 VSS {cwire}
C18 d4 VSS {cwire}
C19 d5 VSS {cwire}
C20 tb2 VSS {cwire}
C21 t2 VSS {cwire}
C22 t3 VSS {cwire}
C23 tb3 VSS {cwire}
C24 tb4 VSS {cwire}
C25 t4 VSS {cwire}
C26 t5 VSS {cwire}
C27 tb5 VSS {cwire}
C28 pb0 VSS {cwire}
C29 pb1 VSS {cwire}
C30 pb2 VSS {cwire}
C31 pb3 VSS {cwire}
C32 pb4 VSS {cwire}
C33 pb5 VSS {cwire}
C34 PHV0 VSS {cwire}
C35 PHV1 VSS {cwire}
C36 PHV2 VSS {cwire}
C37 PHV3 VSS {cwire}
C38 PHV4 VSS {cwire}
C39 PHV5 VSS {cwire}
C40 r1 VSS {cwire}
C41 rb1 VSS {cwire}
C42 r2 VSS {cwire}
C43 CKR VSS {cwire}
C44 ld0 VSS {cwire}
C45 ld1 VSS {cwire}
C46 ld2 VSS {cwire}
C47 ld3 VSS {cwire}
C48 ld4 VSS {cwire}
C49 ld5 VSS {cwire}
C50 en VSS {cwire}
C51 enb VSS {cwire}
C52 DIV64 VSS {cwire}
.ends
