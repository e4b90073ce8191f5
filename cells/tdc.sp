* Inverter-chain TDC

* chain step
.subckt tdc_stage IN OUT VDD VSS
* 1 fin, low Vt: the step comes from the latches' gate load and stays flat over corners
Np OUT IN VDD VDD pmos_slvt l=20n nfin=1
Nn OUT IN VSS VSS nmos_slvt l=20n nfin=1
* 0.025 fF trim: puts the ff span above 600 ps with the tt step under 10 ps
Ct OUT VSS {0.025f*cfac}
C1 OUT VSS {cwire}
.ends

* N-type sampling latch for an even tap, Q following D
* A rising input takes effect while CLK is high, and the pair holds the word
* while CLK is low.
.subckt tdc_latchn D DB CLK Q VDD VSS

* write stacks
* The clocked device sits next to the latch node. With one tail under both
* write devices, their shared node carried charge between Q and qb as the
* chain toggled, and Q dipped by more than 20% of the supply.
* 4-fin slvt inputs: two of them on each chain node set the step
* 2-fin clocked devices: a write beats the pull-up within 20 ps at tt
Ntd qb CLK sd VSS nmos_lvt l=20n nfin=2
Nwd sd D VSS VSS nmos_slvt l=20n nfin=4
Ntb Q CLK sb VSS nmos_lvt l=20n nfin=2
Nwb sb DB VSS VSS nmos_slvt l=20n nfin=4

* cross-coupled pair
* 1-fin rvt pull-ups: weak against a write stack
* 1-fin lvt pull-downs: regenerate a marginal sample
Npq Q qb VDD VDD pmos_rvt l=20n nfin=1
Nnq Q qb VSS VSS nmos_lvt l=20n nfin=1
Npb qb Q VDD VDD pmos_rvt l=20n nfin=1
Nnb qb Q VSS VSS nmos_lvt l=20n nfin=1

* wire load
C1 sd VSS {cwire}
C2 sb VSS {cwire}
C3 qb VSS {cwire}
C4 Q VSS {cwire}
.ends

* P-type sampling latch for an odd tap, Q following the inverse of D
* A falling input takes effect while CLKB is low.
.subckt tdc_latchp D DB CLKB Q VDD VSS

* write stacks, clocked device next to the latch node as in tdc_latchn
* 4-fin slvt inputs: the same gate load as the N-type inputs
* 3-fin clocked devices: make up for the weaker PMOS
Nptd Q CLKB sd VDD pmos_lvt l=20n nfin=3
Npwd sd D VDD VDD pmos_slvt l=20n nfin=4
Nptb qb CLKB sb VDD pmos_lvt l=20n nfin=3
Npwb sb DB VDD VDD pmos_slvt l=20n nfin=4

* cross-coupled pair
* 1-fin rvt pull-downs: weak against a write stack
* 1-fin lvt pull-ups: regenerate a marginal sample
Npq Q qb VDD VDD pmos_lvt l=20n nfin=1
Nnq Q qb VSS VSS nmos_rvt l=20n nfin=1
Npb qb Q VDD VDD pmos_lvt l=20n nfin=1
Nnb qb Q VSS VSS nmos_rvt l=20n nfin=1

* wire load
C1 sd VSS {cwire}
C2 sb VSS {cwire}
C3 qb VSS {cwire}
C4 Q VSS {cwire}
.ends

.subckt tdc CKV FREF
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 Q16 Q17 Q18 Q19
+ Q20 Q21 Q22 Q23 Q24 Q25 Q26 Q27 Q28 Q29 Q30 Q31 Q32 Q33 Q34 Q35 Q36 Q37 Q38 Q39
+ Q40 Q41 Q42 Q43 Q44 Q45 Q46 Q47 Q48 Q49 Q50 Q51 Q52 Q53 Q54 Q55 Q56 Q57 Q58 Q59
+ Q60 Q61 Q62 Q63 Q64 Q65 Q66 Q67 Q68 Q69 Q70 Q71 Q72 Q73 Q74 Q75 Q76 Q77 Q78 Q79
+ VDD VSS

* CKV input buffer
* 1 fin: light load on CKV, and chain-like edges into the first step
Npb cin CKV VDD VDD pmos_rvt l=20n nfin=1
Nnb cin CKV VSS VSS nmos_rvt l=20n nfin=1
C1 cin VSS {cwire}

* sampling pulse
* The latches sample when the pulse ends. It must outlast a full write,
* because a latch that is still half written when an edge arrives keeps part
* of the last word, and its sampling instant then moves with history.
* 2 fins: light load on FREF
Npa fa FREF VDD VDD pmos_lvt l=20n nfin=2
Nna fa FREF VSS VSS nmos_lvt l=20n nfin=2
* five 1-fin rvt stages with 0.2 fF each: 54 ps of pulse at tt, 37 ps at ff
Npd1 d1 fa VDD VDD pmos_rvt l=20n nfin=1
Nnd1 d1 fa VSS VSS nmos_rvt l=20n nfin=1
Npd2 d2 d1 VDD VDD pmos_rvt l=20n nfin=1
Nnd2 d2 d1 VSS VSS nmos_rvt l=20n nfin=1
Npd3 d3 d2 VDD VDD pmos_rvt l=20n nfin=1
Nnd3 d3 d2 VSS VSS nmos_rvt l=20n nfin=1
Npd4 d4 d3 VDD VDD pmos_rvt l=20n nfin=1
Nnd4 d4 d3 VSS VSS nmos_rvt l=20n nfin=1
Npd5 d5 d4 VDD VDD pmos_rvt l=20n nfin=1
Nnd5 d5 d4 VSS VSS nmos_rvt l=20n nfin=1
Cd1 d1 VSS {0.2f*cfac}
Cd2 d2 VSS {0.2f*cfac}
Cd3 d3 VSS {0.2f*cfac}
Cd4 d4 VSS {0.2f*cfac}
Cd5 d5 VSS {0.2f*cfac}
* NOR of fa and d5, high from the rising FREF until d5 follows it
* 4-fin series pull-ups: the start of the pulse is not timed
* 2-fin pull-downs: a sharp end
Npo1 po fa VDD VDD pmos_lvt l=20n nfin=4
Npo2 pulse d5 po VDD pmos_lvt l=20n nfin=4
Nno1 pulse fa VSS VSS nmos_lvt l=20n nfin=2
Nno2 pulse d5 VSS VSS nmos_lvt l=20n nfin=2

* CLK through two inverters and CLKB through three
* The P-type latch needs its input about 3 ps earlier than the N-type at tt,
* so CLKB is sized to end its pulse about 3 ps after CLK (2 to 3.4 ps over
* the corners) and both tap parities sample at the same instant.
* 12 fins each: 40 clocked NMOS of 2 fins a branch
Npx xe pulse VDD VDD pmos_lvt l=20n nfin=4
Nnx xe pulse VSS VSS nmos_lvt l=20n nfin=4
Npc0 clk0 xe VDD VDD pmos_lvt l=20n nfin=12
Nnc0 clk0 xe VSS VSS nmos_lvt l=20n nfin=12
Npc1 clk1 xe VDD VDD pmos_lvt l=20n nfin=12
Nnc1 clk1 xe VSS VSS nmos_lvt l=20n nfin=12
* 16 fins each: 40 clocked PMOS of 3 fins a branch
Npy1 xo1 pulse VDD VDD pmos_lvt l=20n nfin=3
Nny1 xo1 pulse VSS VSS nmos_lvt l=20n nfin=3
Npy2 xo2 xo1 VDD VDD pmos_lvt l=20n nfin=8
Nny2 xo2 xo1 VSS VSS nmos_lvt l=20n nfin=8
Npb0 clkb0 xo2 VDD VDD pmos_lvt l=20n nfin=16
Nnb0 clkb0 xo2 VSS VSS nmos_lvt l=20n nfin=16
Npb1 clkb1 xo2 VDD VDD pmos_lvt l=20n nfin=16
Nnb1 clkb1 xo2 VSS VSS nmos_lvt l=20n nfin=16

* wire load
C2 fa VSS {cwire}
C3 d1 VSS {cwire}
C4 d2 VSS {cwire}
C5 d3 VSS {cwire}
C6 d4 VSS {cwire}
C7 d5 VSS {cwire}
C8 po VSS {cwire}
C9 pulse VSS {cwire}
C10 xe VSS {cwire}
C11 xo1 VSS {cwire}
C12 xo2 VSS {cwire}
C13 clk0 VSS {cwire}
C14 clk1 VSS {cwire}
C15 clkb0 VSS {cwire}
C16 clkb1 VSS {cwire}

* chain
* Every latch reads two adjacent taps, so the chain has one step past the last
* tap. The end nodes carry the gate load of the latch inputs they lack.
Xs0 cin c0 VDD VSS tdc_stage
Xs1 c0 c1 VDD VSS tdc_stage
Xs2 c1 c2 VDD VSS tdc_stage
Xs3 c2 c3 VDD VSS tdc_stage
Xs4 c3 c4 VDD VSS tdc_stage
Xs5 c4 c5 VDD VSS tdc_stage
Xs6 c5 c6 VDD VSS tdc_stage
Xs7 c6 c7 VDD VSS tdc_stage
Xs8 c7 c8 VDD VSS tdc_stage
Xs9 c8 c9 VDD VSS tdc_stage
Xs10 c9 c10 VDD VSS tdc_stage
Xs11 c10 c11 VDD VSS tdc_stage
Xs12 c11 c12 VDD VSS tdc_stage
Xs13 c12 c13 VDD VSS tdc_stage
Xs14 c13 c14 VDD VSS tdc_stage
Xs15 c14 c15 VDD VSS tdc_stage
Xs16 c15 c16 VDD VSS tdc_stage
Xs17 c16 c17 VDD VSS tdc_stage
Xs18 c17 c18 VDD VSS tdc_stage
Xs19 c18 c19 VDD VSS tdc_stage
Xs20 c19 c20 VDD VSS tdc_stage
Xs21 c20 c21 VDD VSS tdc_stage
Xs22 c21 c22 VDD VSS tdc_stage
Xs23 c22 c23 VDD VSS tdc_stage
Xs24 c23 c24 VDD VSS tdc_stage
Xs25 c24 c25 VDD VSS tdc_stage
Xs26 c25 c26 VDD VSS tdc_stage
Xs27 c26 c27 VDD VSS tdc_stage
Xs28 c27 c28 VDD VSS tdc_stage
Xs29 c28 c29 VDD VSS tdc_stage
Xs30 c29 c30 VDD VSS tdc_stage
Xs31 c30 c31 VDD VSS tdc_stage
Xs32 c31 c32 VDD VSS tdc_stage
Xs33 c32 c33 VDD VSS tdc_stage
Xs34 c33 c34 VDD VSS tdc_stage
Xs35 c34 c35 VDD VSS tdc_stage
Xs36 c35 c36 VDD VSS tdc_stage
Xs37 c36 c37 VDD VSS tdc_stage
Xs38 c37 c38 VDD VSS tdc_stage
Xs39 c38 c39 VDD VSS tdc_stage
Xs40 c39 c40 VDD VSS tdc_stage
Xs41 c40 c41 VDD VSS tdc_stage
Xs42 c41 c42 VDD VSS tdc_stage
Xs43 c42 c43 VDD VSS tdc_stage
Xs44 c43 c44 VDD VSS tdc_stage
Xs45 c44 c45 VDD VSS tdc_stage
Xs46 c45 c46 VDD VSS tdc_stage
Xs47 c46 c47 VDD VSS tdc_stage
Xs48 c47 c48 VDD VSS tdc_stage
Xs49 c48 c49 VDD VSS tdc_stage
Xs50 c49 c50 VDD VSS tdc_stage
Xs51 c50 c51 VDD VSS tdc_stage
Xs52 c51 c52 VDD VSS tdc_stage
Xs53 c52 c53 VDD VSS tdc_stage
Xs54 c53 c54 VDD VSS tdc_stage
Xs55 c54 c55 VDD VSS tdc_stage
Xs56 c55 c56 VDD VSS tdc_stage
Xs57 c56 c57 VDD VSS tdc_stage
Xs58 c57 c58 VDD VSS tdc_stage
Xs59 c58 c59 VDD VSS tdc_stage
Xs60 c59 c60 VDD VSS tdc_stage
Xs61 c60 c61 VDD VSS tdc_stage
Xs62 c61 c62 VDD VSS tdc_stage
Xs63 c62 c63 VDD VSS tdc_stage
Xs64 c63 c64 VDD VSS tdc_stage
Xs65 c64 c65 VDD VSS tdc_stage
Xs66 c65 c66 VDD VSS tdc_stage
Xs67 c66 c67 VDD VSS tdc_stage
Xs68 c67 c68 VDD VSS tdc_stage
Xs69 c68 c69 VDD VSS tdc_stage
Xs70 c69 c70 VDD VSS tdc_stage
Xs71 c70 c71 VDD VSS tdc_stage
Xs72 c71 c72 VDD VSS tdc_stage
Xs73 c72 c73 VDD VSS tdc_stage
Xs74 c73 c74 VDD VSS tdc_stage
Xs75 c74 c75 VDD VSS tdc_stage
Xs76 c75 c76 VDD VSS tdc_stage
Xs77 c76 c77 VDD VSS tdc_stage
Xs78 c77 c78 VDD VSS tdc_stage
Xs79 c78 c79 VDD VSS tdc_stage
Xs80 c79 c80 VDD VSS tdc_stage
Ce0 c0 VSS {0.25f*cfac}
Ce1 c80 VSS {0.38f*cfac}

* latches, N-type on even taps and P-type on odd taps
Xl0 c0 c1 clk0 Q0 VDD VSS tdc_latchn
Xl1 c1 c2 clkb0 Q1 VDD VSS tdc_latchp
Xl2 c2 c3 clk0 Q2 VDD VSS tdc_latchn
Xl3 c3 c4 clkb0 Q3 VDD VSS tdc_latchp
Xl4 c4 c5 clk0 Q4 VDD VSS tdc_latchn
Xl5 c5 c6 clkb0 Q5 VDD VSS tdc_latchp
Xl6 c6 c7 clk0 Q6 VDD VSS tdc_latchn
Xl7 c7 c8 clkb0 Q7 VDD VSS tdc_latchp
Xl8 c8 c9 clk0 Q8 VDD VSS tdc_latchn
Xl9 c9 c10 clkb0 Q9 VDD VSS tdc_latchp
Xl10 c10 c11 clk0 Q10 VDD VSS tdc_latchn
Xl11 c11 c12 clkb0 Q11 VDD VSS tdc_latchp
Xl12 c12 c13 clk0 Q12 VDD VSS tdc_latchn
Xl13 c13 c14 clkb0 Q13 VDD VSS tdc_latchp
Xl14 c14 c15 clk0 Q14 VDD VSS tdc_latchn
Xl15 c15 c16 clkb0 Q15 VDD VSS tdc_latchp
Xl16 c16 c17 clk0 Q16 VDD VSS tdc_latchn
Xl17 c17 c18 clkb0 Q17 VDD VSS tdc_latchp
Xl18 c18 c19 clk0 Q18 VDD VSS tdc_latchn
Xl19 c19 c20 clkb0 Q19 VDD VSS tdc_latchp
Xl20 c20 c21 clk0 Q20 VDD VSS tdc_latchn
Xl21 c21 c22 clkb0 Q21 VDD VSS tdc_latchp
Xl22 c22 c23 clk0 Q22 VDD VSS tdc_latchn
Xl23 c23 c24 clkb0 Q23 VDD VSS tdc_latchp
Xl24 c24 c25 clk0 Q24 VDD VSS tdc_latchn
Xl25 c25 c26 clkb0 Q25 VDD VSS tdc_latchp
Xl26 c26 c27 clk0 Q26 VDD VSS tdc_latchn
Xl27 c27 c28 clkb0 Q27 VDD VSS tdc_latchp
Xl28 c28 c29 clk0 Q28 VDD VSS tdc_latchn
Xl29 c29 c30 clkb0 Q29 VDD VSS tdc_latchp
Xl30 c30 c31 clk0 Q30 VDD VSS tdc_latchn
Xl31 c31 c32 clkb0 Q31 VDD VSS tdc_latchp
Xl32 c32 c33 clk0 Q32 VDD VSS tdc_latchn
Xl33 c33 c34 clkb0 Q33 VDD VSS tdc_latchp
Xl34 c34 c35 clk0 Q34 VDD VSS tdc_latchn
Xl35 c35 c36 clkb0 Q35 VDD VSS tdc_latchp
Xl36 c36 c37 clk0 Q36 VDD VSS tdc_latchn
Xl37 c37 c38 clkb0 Q37 VDD VSS tdc_latchp
Xl38 c38 c39 clk0 Q38 VDD VSS tdc_latchn
Xl39 c39 c40 clkb0 Q39 VDD VSS tdc_latchp
Xl40 c40 c41 clk1 Q40 VDD VSS tdc_latchn
Xl41 c41 c42 clkb1 Q41 VDD VSS tdc_latchp
Xl42 c42 c43 clk1 Q42 VDD VSS tdc_latchn
Xl43 c43 c44 clkb1 Q43 VDD VSS tdc_latchp
Xl44 c44 c45 clk1 Q44 VDD VSS tdc_latchn
Xl45 c45 c46 clkb1 Q45 VDD VSS tdc_latchp
Xl46 c46 c47 clk1 Q46 VDD VSS tdc_latchn
Xl47 c47 c48 clkb1 Q47 VDD VSS tdc_latchp
Xl48 c48 c49 clk1 Q48 VDD VSS tdc_latchn
Xl49 c49 c50 clkb1 Q49 VDD VSS tdc_latchp
Xl50 c50 c51 clk1 Q50 VDD VSS tdc_latchn
Xl51 c51 c52 clkb1 Q51 VDD VSS tdc_latchp
Xl52 c52 c53 clk1 Q52 VDD VSS tdc_latchn
Xl53 c53 c54 clkb1 Q53 VDD VSS tdc_latchp
Xl54 c54 c55 clk1 Q54 VDD VSS tdc_latchn
Xl55 c55 c56 clkb1 Q55 VDD VSS tdc_latchp
Xl56 c56 c57 clk1 Q56 VDD VSS tdc_latchn
Xl57 c57 c58 clkb1 Q57 VDD VSS tdc_latchp
Xl58 c58 c59 clk1 Q58 VDD VSS tdc_latchn
Xl59 c59 c60 clkb1 Q59 VDD VSS tdc_latchp
Xl60 c60 c61 clk1 Q60 VDD VSS tdc_latchn
Xl61 c61 c62 clkb1 Q61 VDD VSS tdc_latchp
Xl62 c62 c63 clk1 Q62 VDD VSS tdc_latchn
Xl63 c63 c64 clkb1 Q63 VDD VSS tdc_latchp
Xl64 c64 c65 clk1 Q64 VDD VSS tdc_latchn
Xl65 c65 c66 clkb1 Q65 VDD VSS tdc_latchp
Xl66 c66 c67 clk1 Q66 VDD VSS tdc_latchn
Xl67 c67 c68 clkb1 Q67 VDD VSS tdc_latchp
Xl68 c68 c69 clk1 Q68 VDD VSS tdc_latchn
Xl69 c69 c70 clkb1 Q69 VDD VSS tdc_latchp
Xl70 c70 c71 clk1 Q70 VDD VSS tdc_latchn
Xl71 c71 c72 clkb1 Q71 VDD VSS tdc_latchp
Xl72 c72 c73 clk1 Q72 VDD VSS tdc_latchn
Xl73 c73 c74 clkb1 Q73 VDD VSS tdc_latchp
Xl74 c74 c75 clk1 Q74 VDD VSS tdc_latchn
Xl75 c75 c76 clkb1 Q75 VDD VSS tdc_latchp
Xl76 c76 c77 clk1 Q76 VDD VSS tdc_latchn
Xl77 c77 c78 clkb1 Q77 VDD VSS tdc_latchp
Xl78 c78 c79 clk1 Q78 VDD VSS tdc_latchn
Xl79 c79 c80 clkb1 Q79 VDD VSS tdc_latchp
.ends
