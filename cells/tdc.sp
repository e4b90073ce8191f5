* Inverter-chain TDC

* P-type TSPC flop with a regenerative second stage, sampling on the rising CLK
.subckt tdc_flopp D CLK CLKB Q VDD VSS

* first stage, transparent while CLK is low
* 4+3-fin data pair: its gate load sets the chain step
* 4-fin clocked device: in series with the data PMOS, so sized like it
Np1 s1 D VDD VDD pmos_slvt l=20n nfin=4
Np2 x CLK s1 VDD pmos_lvt l=20n nfin=4
Nn1 x D VSS VSS nmos_slvt l=20n nfin=3

* precharged second stage, evaluates on the rising CLK
* The data device sits next to y, so no charge is shared into y when CLK rises.
* 2-fin pull-down: y falls within 10 ps of CLK
* 1-fin precharge: y has the whole low phase to rise
Np3 y CLK VDD VDD pmos_rvt l=20n nfin=1
Nn2 y x s2 VSS nmos_lvt l=20n nfin=2
Nn3 s2 CLK VSS VSS nmos_lvt l=20n nfin=2

* latch on y
* The static inverter follows y through the precharge, so every evaluation
* starts from the same state and the aperture does not depend on the last word.
* 1-fin inverter: drives two gates only
* 80 nm, high Vt keeper: weak against the evaluation
* 2-fin helper: resolves a marginal sample within 150 ps
Npi yk y VDD VDD pmos_rvt l=20n nfin=1
Nni yk y VSS VSS nmos_rvt l=20n nfin=1
Npk y yk VDD VDD pmos_sram l=80n nfin=1
Nnk y yk s2 VSS nmos_lvt l=20n nfin=2

* output stage, driven while CLK is high
* It takes yk and CLKB, so Q follows D without an inverter.
* The clocked device sits next to Q, so Q shares no charge once CLK falls.
* 1 fin each: 0.5 fF logic load
Np4 s3 yk VDD VDD pmos_rvt l=20n nfin=1
Np5 Q CLKB s3 VDD pmos_rvt l=20n nfin=1
Nn4 Q yk VSS VSS nmos_rvt l=20n nfin=1

* wire load
C1 s1 VSS {cwire}
C2 x VSS {cwire}
C3 y VSS {cwire}
C4 s2 VSS {cwire}
C5 yk VSS {cwire}
C6 s3 VSS {cwire}
C7 Q VSS {cwire}
.ends

* N-type TSPC flop with a regenerative second stage, sampling on the falling CLKB
.subckt tdc_flopn D CLKB QB VDD VSS

* first stage, transparent while CLKB is high
* 4+3-fin data pair: its gate load sets the chain step
* 4-fin clocked device: in series with the data NMOS, so sized like it
Nn1 s1 D VSS VSS nmos_slvt l=20n nfin=4
Nn2 x CLKB s1 VSS nmos_lvt l=20n nfin=4
Np1 x D VDD VDD pmos_slvt l=20n nfin=3

* predischarged second stage, evaluates on the falling CLKB
* 3-fin pull-up: matches the P-type flop's aperture with the weaker PMOS
* 1-fin predischarge: y has the whole high phase to fall
Nn3 y CLKB VSS VSS nmos_rvt l=20n nfin=1
Np2 y x s2 VDD pmos_lvt l=20n nfin=3
Np3 s2 CLKB VDD VDD pmos_lvt l=20n nfin=3

* latch on y, as in tdc_flopp
* 1-fin inverter: drives two gates only
* 80 nm, high Vt keeper: weak against the evaluation
* 2-fin helper: resolves a marginal sample within 150 ps
Npi yk y VDD VDD pmos_rvt l=20n nfin=1
Nni yk y VSS VSS nmos_rvt l=20n nfin=1
Nnk y yk VSS VSS nmos_sram l=80n nfin=1
Npk y yk s2 VDD pmos_lvt l=20n nfin=2

* output stage, driven while CLKB is low
* 1 fin each: 0.5 fF logic load
Nn4 QB y VSS VSS nmos_rvt l=20n nfin=1
Np4 QB CLKB s3 VDD pmos_rvt l=20n nfin=1
Np5 s3 y VDD VDD pmos_rvt l=20n nfin=1

* wire load
C1 s1 VSS {cwire}
C2 x VSS {cwire}
C3 y VSS {cwire}
C4 s2 VSS {cwire}
C5 yk VSS {cwire}
C6 s3 VSS {cwire}
C7 QB VSS {cwire}
.ends

* chain step sampled by a P-type flop
.subckt tdc_tap_even IN OUT CLK CLKB Q VDD VSS
* 1 fin, low Vt: the step comes from the load and stays flat over corners
Np OUT IN VDD VDD pmos_slvt l=20n nfin=1
Nn OUT IN VSS VSS nmos_slvt l=20n nfin=1
* 0.04 fF trim: centres the step between the typical and fast limits
Ct OUT VSS {0.04f*cfac}
C1 OUT VSS {cwire}
Xf OUT CLK CLKB Q VDD VSS tdc_flopp
.ends

* chain step sampled by an N-type flop, whose inverted output undoes the step's inversion
.subckt tdc_tap_odd IN OUT CLKB Q VDD VSS
* 1 fin, low Vt: the step comes from the load and stays flat over corners
Np OUT IN VDD VDD pmos_slvt l=20n nfin=1
Nn OUT IN VSS VSS nmos_slvt l=20n nfin=1
* 0.04 fF trim: centres the step between the typical and fast limits
Ct OUT VSS {0.04f*cfac}
C1 OUT VSS {cwire}
Xf OUT CLKB Q VDD VSS tdc_flopn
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

* FREF tree
* The P-type flops take two inversions of FREF and the N-type flops three. The
* first stage of the two-stage path is small, so that CLKB falls about 1 ps
* before CLK rises, which evens the two flop types' apertures, and the last
* stages have equal edges.
* 2 fins: slow first stage of the two-stage path
Npa fa FREF VDD VDD pmos_lvt l=20n nfin=2
Nna fa FREF VSS VSS nmos_lvt l=20n nfin=2
* 8 fins each: 20 P-type flops a branch
Npc0 clk0 fa VDD VDD pmos_lvt l=20n nfin=8
Nnc0 clk0 fa VSS VSS nmos_lvt l=20n nfin=8
Npc1 clk1 fa VDD VDD pmos_lvt l=20n nfin=8
Nnc1 clk1 fa VSS VSS nmos_lvt l=20n nfin=8
* 3 and 4 fins: first two stages of the three-stage path
Npn fn FREF VDD VDD pmos_lvt l=20n nfin=3
Nnn fn FREF VSS VSS nmos_lvt l=20n nfin=3
Npm fm fn VDD VDD pmos_lvt l=20n nfin=4
Nnm fm fn VSS VSS nmos_lvt l=20n nfin=4
* 10 fins each: 20 N-type flops and 20 P-type output stages a branch
Npd0 clkb0 fm VDD VDD pmos_lvt l=20n nfin=10
Nnd0 clkb0 fm VSS VSS nmos_lvt l=20n nfin=10
Npd1 clkb1 fm VDD VDD pmos_lvt l=20n nfin=10
Nnd1 clkb1 fm VSS VSS nmos_lvt l=20n nfin=10
C2 fa VSS {cwire}
C3 fn VSS {cwire}
C4 fm VSS {cwire}
C5 clk0 VSS {cwire}
C6 clk1 VSS {cwire}
C7 clkb0 VSS {cwire}
C8 clkb1 VSS {cwire}

* chain and taps
Xt0 cin c0 clk0 clkb0 Q0 VDD VSS tdc_tap_even
Xt1 c0 c1 clkb0 Q1 VDD VSS tdc_tap_odd
Xt2 c1 c2 clk0 clkb0 Q2 VDD VSS tdc_tap_even
Xt3 c2 c3 clkb0 Q3 VDD VSS tdc_tap_odd
Xt4 c3 c4 clk0 clkb0 Q4 VDD VSS tdc_tap_even
Xt5 c4 c5 clkb0 Q5 VDD VSS tdc_tap_odd
Xt6 c5 c6 clk0 clkb0 Q6 VDD VSS tdc_tap_even
Xt7 c6 c7 clkb0 Q7 VDD VSS tdc_tap_odd
Xt8 c7 c8 clk0 clkb0 Q8 VDD VSS tdc_tap_even
Xt9 c8 c9 clkb0 Q9 VDD VSS tdc_tap_odd
Xt10 c9 c10 clk0 clkb0 Q10 VDD VSS tdc_tap_even
Xt11 c10 c11 clkb0 Q11 VDD VSS tdc_tap_odd
Xt12 c11 c12 clk0 clkb0 Q12 VDD VSS tdc_tap_even
Xt13 c12 c13 clkb0 Q13 VDD VSS tdc_tap_odd
Xt14 c13 c14 clk0 clkb0 Q14 VDD VSS tdc_tap_even
Xt15 c14 c15 clkb0 Q15 VDD VSS tdc_tap_odd
Xt16 c15 c16 clk0 clkb0 Q16 VDD VSS tdc_tap_even
Xt17 c16 c17 clkb0 Q17 VDD VSS tdc_tap_odd
Xt18 c17 c18 clk0 clkb0 Q18 VDD VSS tdc_tap_even
Xt19 c18 c19 clkb0 Q19 VDD VSS tdc_tap_odd
Xt20 c19 c20 clk0 clkb0 Q20 VDD VSS tdc_tap_even
Xt21 c20 c21 clkb0 Q21 VDD VSS tdc_tap_odd
Xt22 c21 c22 clk0 clkb0 Q22 VDD VSS tdc_tap_even
Xt23 c22 c23 clkb0 Q23 VDD VSS tdc_tap_odd
Xt24 c23 c24 clk0 clkb0 Q24 VDD VSS tdc_tap_even
Xt25 c24 c25 clkb0 Q25 VDD VSS tdc_tap_odd
Xt26 c25 c26 clk0 clkb0 Q26 VDD VSS tdc_tap_even
Xt27 c26 c27 clkb0 Q27 VDD VSS tdc_tap_odd
Xt28 c27 c28 clk0 clkb0 Q28 VDD VSS tdc_tap_even
Xt29 c28 c29 clkb0 Q29 VDD VSS tdc_tap_odd
Xt30 c29 c30 clk0 clkb0 Q30 VDD VSS tdc_tap_even
Xt31 c30 c31 clkb0 Q31 VDD VSS tdc_tap_odd
Xt32 c31 c32 clk0 clkb0 Q32 VDD VSS tdc_tap_even
Xt33 c32 c33 clkb0 Q33 VDD VSS tdc_tap_odd
Xt34 c33 c34 clk0 clkb0 Q34 VDD VSS tdc_tap_even
Xt35 c34 c35 clkb0 Q35 VDD VSS tdc_tap_odd
Xt36 c35 c36 clk0 clkb0 Q36 VDD VSS tdc_tap_even
Xt37 c36 c37 clkb0 Q37 VDD VSS tdc_tap_odd
Xt38 c37 c38 clk0 clkb0 Q38 VDD VSS tdc_tap_even
Xt39 c38 c39 clkb0 Q39 VDD VSS tdc_tap_odd
Xt40 c39 c40 clk1 clkb1 Q40 VDD VSS tdc_tap_even
Xt41 c40 c41 clkb1 Q41 VDD VSS tdc_tap_odd
Xt42 c41 c42 clk1 clkb1 Q42 VDD VSS tdc_tap_even
Xt43 c42 c43 clkb1 Q43 VDD VSS tdc_tap_odd
Xt44 c43 c44 clk1 clkb1 Q44 VDD VSS tdc_tap_even
Xt45 c44 c45 clkb1 Q45 VDD VSS tdc_tap_odd
Xt46 c45 c46 clk1 clkb1 Q46 VDD VSS tdc_tap_even
Xt47 c46 c47 clkb1 Q47 VDD VSS tdc_tap_odd
Xt48 c47 c48 clk1 clkb1 Q48 VDD VSS tdc_tap_even
Xt49 c48 c49 clkb1 Q49 VDD VSS tdc_tap_odd
Xt50 c49 c50 clk1 clkb1 Q50 VDD VSS tdc_tap_even
Xt51 c50 c51 clkb1 Q51 VDD VSS tdc_tap_odd
Xt52 c51 c52 clk1 clkb1 Q52 VDD VSS tdc_tap_even
Xt53 c52 c53 clkb1 Q53 VDD VSS tdc_tap_odd
Xt54 c53 c54 clk1 clkb1 Q54 VDD VSS tdc_tap_even
Xt55 c54 c55 clkb1 Q55 VDD VSS tdc_tap_odd
Xt56 c55 c56 clk1 clkb1 Q56 VDD VSS tdc_tap_even
Xt57 c56 c57 clkb1 Q57 VDD VSS tdc_tap_odd
Xt58 c57 c58 clk1 clkb1 Q58 VDD VSS tdc_tap_even
Xt59 c58 c59 clkb1 Q59 VDD VSS tdc_tap_odd
Xt60 c59 c60 clk1 clkb1 Q60 VDD VSS tdc_tap_even
Xt61 c60 c61 clkb1 Q61 VDD VSS tdc_tap_odd
Xt62 c61 c62 clk1 clkb1 Q62 VDD VSS tdc_tap_even
Xt63 c62 c63 clkb1 Q63 VDD VSS tdc_tap_odd
Xt64 c63 c64 clk1 clkb1 Q64 VDD VSS tdc_tap_even
Xt65 c64 c65 clkb1 Q65 VDD VSS tdc_tap_odd
Xt66 c65 c66 clk1 clkb1 Q66 VDD VSS tdc_tap_even
Xt67 c66 c67 clkb1 Q67 VDD VSS tdc_tap_odd
Xt68 c67 c68 clk1 clkb1 Q68 VDD VSS tdc_tap_even
Xt69 c68 c69 clkb1 Q69 VDD VSS tdc_tap_odd
Xt70 c69 c70 clk1 clkb1 Q70 VDD VSS tdc_tap_even
Xt71 c70 c71 clkb1 Q71 VDD VSS tdc_tap_odd
Xt72 c71 c72 clk1 clkb1 Q72 VDD VSS tdc_tap_even
Xt73 c72 c73 clkb1 Q73 VDD VSS tdc_tap_odd
Xt74 c73 c74 clk1 clkb1 Q74 VDD VSS tdc_tap_even
Xt75 c74 c75 clkb1 Q75 VDD VSS tdc_tap_odd
Xt76 c75 c76 clk1 clkb1 Q76 VDD VSS tdc_tap_even
Xt77 c76 c77 clkb1 Q77 VDD VSS tdc_tap_odd
Xt78 c77 c78 clk1 clkb1 Q78 VDD VSS tdc_tap_even
Xt79 c78 c79 clkb1 Q79 VDD VSS tdc_tap_odd
.ends
