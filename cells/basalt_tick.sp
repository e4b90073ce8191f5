* basalt-tick top level

.subckt basalt_tick REF_IN PD HOLD VDD VSS
+ COARSE0 COARSE1 COARSE2 COARSE3 COARSE4 COARSE5
+ FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 FINE8
+ DCC0 DCC1 DCC2 DCC3 VREG_OK CKR PHV0 PHV1 PHV2 PHV3 PHV4 PHV5 DIV64
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 Q16 Q17 Q18 Q19
+ Q20 Q21 Q22 Q23 Q24 Q25 Q26 Q27 Q28 Q29 Q30 Q31 Q32 Q33 Q34 Q35 Q36 Q37 Q38 Q39
+ Q40 Q41 Q42 Q43 Q44 Q45 Q46 Q47 Q48 Q49 Q50 Q51 Q52 Q53 Q54 Q55 Q56 Q57 Q58 Q59
+ Q60 Q61 Q62 Q63 Q64 Q65 Q66 Q67 Q68 Q69 Q70 Q71 Q72 Q73 Q74 Q75 Q76 Q77 Q78 Q79
+ CLK_P CLK_N

* reference buffer
Xrefbuf REF_IN FREF VDD VSS refbuf

* regulator
Xregulator VDD PD HOLD VREG VREG_OK VSS regulator

* oscillator
Xdco VREG VDD VSS COARSE0 COARSE1 COARSE2 COARSE3 COARSE4 COARSE5
+ FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 FINE8 CKV dco

* counter and retimer
Xcounter CKV FREF CKR PHV0 PHV1 PHV2 PHV3 PHV4 PHV5 DIV64 VDD VSS counter

* TDC
Xtdc CKV FREF
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 Q16 Q17 Q18 Q19
+ Q20 Q21 Q22 Q23 Q24 Q25 Q26 Q27 Q28 Q29 Q30 Q31 Q32 Q33 Q34 Q35 Q36 Q37 Q38 Q39
+ Q40 Q41 Q42 Q43 Q44 Q45 Q46 Q47 Q48 Q49 Q50 Q51 Q52 Q53 Q54 Q55 Q56 Q57 Q58 Q59
+ Q60 Q61 Q62 Q63 Q64 Q65 Q66 Q67 Q68 Q69 Q70 Q71 Q72 Q73 Q74 Q75 Q76 Q77 Q78 Q79
+ VDD VSS tdc

* ADC clock driver
Xdriver CKV DCC0 DCC1 DCC2 DCC3 CLK_P CLK_N VDD VSS driver

* routes between the blocks
* FREF reaches two blocks and CKV three, so they carry a wire load for each branch.
Cw1 FREF VSS {2*cwire}
Cw2 CKV VSS {3*cwire}
Cw3 VREG VSS {cwire}
.ends basalt_tick
