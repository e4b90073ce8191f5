* Ring DCO with coarse and fine banks

.subckt dco VREG VDD VSS COARSE0 COARSE1 COARSE2 COARSE3 COARSE4 COARSE5
+ FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 FINE8 CKV

* Ring on VREG
* 100 fins: 1.7 mA at typical and 2.5 mA at fast. Minimum length because the
* fast to slow frequency ratio grows from 2.3 at 20 nm to 2.5 at 40 nm.
Npa ring2 ring1 VREG VREG pmos_slvt l=20n nfin=100
Nna ring2 ring1 VSS VSS nmos_slvt l=20n nfin=100
Npb ring3 ring2 VREG VREG pmos_slvt l=20n nfin=100
Nnb ring3 ring2 VSS VSS nmos_slvt l=20n nfin=100
Npc ring1 ring3 VREG VREG pmos_slvt l=20n nfin=100
Nnc ring1 ring3 VSS VSS nmos_slvt l=20n nfin=100

* Fixed load, setting the top of the slow corner near 3.2 GHz
Cf1 ring1 VSS {192.5f*cfac}
Cf2 ring2 VSS {192.5f*cfac}
* less on ring3, which carries the open fine bank
Cf3 ring3 VSS {65.5f*cfac}
Cw1 ring1 VSS {cwire}
Cw2 ring2 VSS {cwire}
Cw3 ring3 VSS {cwire}

* Coarse bank, binary, the same set on each ring node
* 10.55 fF and 10 fins a unit: 7 ps on-state time constant. rvt switches,
* because slvt leaks 40 times more and drains the open plates.
Cc0a ring1 c0a {10.55f*cfac}
Cc0b ring2 c0b {10.55f*cfac}
Cc0c ring3 c0c {10.55f*cfac}
Nc0a c0a COARSE0 VSS VSS nmos_rvt l=20n nfin=10
Nc0b c0b COARSE0 VSS VSS nmos_rvt l=20n nfin=10
Nc0c c0c COARSE0 VSS VSS nmos_rvt l=20n nfin=10
Cwc0a c0a VSS {cwire}
Cwc0b c0b VSS {cwire}
Cwc0c c0c VSS {cwire}
Cc1a ring1 c1a {21.1f*cfac}
Cc1b ring2 c1b {21.1f*cfac}
Cc1c ring3 c1c {21.1f*cfac}
Nc1a c1a COARSE1 VSS VSS nmos_rvt l=20n nfin=20
Nc1b c1b COARSE1 VSS VSS nmos_rvt l=20n nfin=20
Nc1c c1c COARSE1 VSS VSS nmos_rvt l=20n nfin=20
Cwc1a c1a VSS {cwire}
Cwc1b c1b VSS {cwire}
Cwc1c c1c VSS {cwire}
Cc2a ring1 c2a {42.2f*cfac}
Cc2b ring2 c2b {42.2f*cfac}
Cc2c ring3 c2c {42.2f*cfac}
Nc2a c2a COARSE2 VSS VSS nmos_rvt l=20n nfin=40
Nc2b c2b COARSE2 VSS VSS nmos_rvt l=20n nfin=40
Nc2c c2c COARSE2 VSS VSS nmos_rvt l=20n nfin=40
Cwc2a c2a VSS {cwire}
Cwc2b c2b VSS {cwire}
Cwc2c c2c VSS {cwire}
Cc3a ring1 c3a {84.4f*cfac}
Cc3b ring2 c3b {84.4f*cfac}
Cc3c ring3 c3c {84.4f*cfac}
Nc3a c3a COARSE3 VSS VSS nmos_rvt l=20n nfin=80
Nc3b c3b COARSE3 VSS VSS nmos_rvt l=20n nfin=80
Nc3c c3c COARSE3 VSS VSS nmos_rvt l=20n nfin=80
Cwc3a c3a VSS {cwire}
Cwc3b c3b VSS {cwire}
Cwc3c c3c VSS {cwire}
Cc4a ring1 c4a {168.8f*cfac}
Cc4b ring2 c4b {168.8f*cfac}
Cc4c ring3 c4c {168.8f*cfac}
Nc4a c4a COARSE4 VSS VSS nmos_rvt l=20n nfin=160
Nc4b c4b COARSE4 VSS VSS nmos_rvt l=20n nfin=160
Nc4c c4c COARSE4 VSS VSS nmos_rvt l=20n nfin=160
Cwc4a c4a VSS {cwire}
Cwc4b c4b VSS {cwire}
Cwc4c c4c VSS {cwire}
Cc5a ring1 c5a {337.6f*cfac}
Cc5b ring2 c5b {337.6f*cfac}
Cc5c ring3 c5c {337.6f*cfac}
Nc5a c5a COARSE5 VSS VSS nmos_rvt l=20n nfin=320
Nc5b c5b COARSE5 VSS VSS nmos_rvt l=20n nfin=320
Nc5c c5c COARSE5 VSS VSS nmos_rvt l=20n nfin=320
Cwc5a c5a VSS {cwire}
Cwc5b c5b VSS {cwire}
Cwc5c c5c VSS {cwire}

* Coarse plate hold
* A PMOS from each plate to VDD, gated by the code bit, holds an open plate at VDD
* through its triode resistance, as in a CMOS-biased switched capacitor. The
* resistance times the plate's capacitor is 0.3 to 0.5 ns at every weight, so an
* opened plate settles inside 5 ns with the switch's own capacitance added, and it
* is at least 4 times the capacitor's reactance at 2 GHz. Twice these resistances
* left a plate 3 mV short of its level 5 ns after opening, about one fine step.
* A clamp-type hold settled only logarithmically and left the frequency creeping.
Nhc0a c0a COARSE0 VDD VDD pmos_rvt l=160n nfin=1
Nhc0b c0b COARSE0 VDD VDD pmos_rvt l=160n nfin=1
Nhc0c c0c COARSE0 VDD VDD pmos_rvt l=160n nfin=1
Nhc1a c1a COARSE1 VDD VDD pmos_rvt l=80n nfin=1
Nhc1b c1b COARSE1 VDD VDD pmos_rvt l=80n nfin=1
Nhc1c c1c COARSE1 VDD VDD pmos_rvt l=80n nfin=1
Nhc2a c2a COARSE2 VDD VDD pmos_rvt l=40n nfin=1
Nhc2b c2b COARSE2 VDD VDD pmos_rvt l=40n nfin=1
Nhc2c c2c COARSE2 VDD VDD pmos_rvt l=40n nfin=1
Nhc3a c3a COARSE3 VDD VDD pmos_rvt l=20n nfin=2
Nhc3b c3b COARSE3 VDD VDD pmos_rvt l=20n nfin=2
Nhc3c c3c COARSE3 VDD VDD pmos_rvt l=20n nfin=2
Nhc4a c4a COARSE4 VDD VDD pmos_rvt l=20n nfin=4
Nhc4b c4b COARSE4 VDD VDD pmos_rvt l=20n nfin=4
Nhc4c c4c COARSE4 VDD VDD pmos_rvt l=20n nfin=4
Nhc5a c5a COARSE5 VDD VDD pmos_rvt l=20n nfin=8
Nhc5b c5b COARSE5 VDD VDD pmos_rvt l=20n nfin=8
Nhc5c c5c COARSE5 VDD VDD pmos_rvt l=20n nfin=8

* Fine bank on ring3, seven binary bits and three unary segments of 128
* 0.35 fF and 1 fin an LSB. Each plate carries 0.5 fF an LSB scaled with cfac, and
* wire load in proportion to its weight, so that every element is an exact multiple of
* the LSB and the fine range follows the coarse step over the corners.
Cfb0 ring3 f0 {0.35f*cfac}
Cfb1 ring3 f1 {0.7f*cfac}
Cfb2 ring3 f2 {1.4f*cfac}
Cfb3 ring3 f3 {2.8f*cfac}
Cfb4 ring3 f4 {5.6f*cfac}
Cfb5 ring3 f5 {11.2f*cfac}
Cfb6 ring3 f6 {22.4f*cfac}
Cfb7 ring3 u1 {44.8f*cfac}
Cfb8 ring3 u2 {44.8f*cfac}
Cfb9 ring3 u3 {44.8f*cfac}
Nfb0 f0 FINE0 VSS VSS nmos_rvt l=20n nfin=1
Nfb1 f1 FINE1 VSS VSS nmos_rvt l=20n nfin=2
Nfb2 f2 FINE2 VSS VSS nmos_rvt l=20n nfin=4
Nfb3 f3 FINE3 VSS VSS nmos_rvt l=20n nfin=8
Nfb4 f4 FINE4 VSS VSS nmos_rvt l=20n nfin=16
Nfb5 f5 FINE5 VSS VSS nmos_rvt l=20n nfin=32
Nfb6 f6 FINE6 VSS VSS nmos_rvt l=20n nfin=64
Nfb7 u1 seg1 VSS VSS nmos_rvt l=20n nfin=128
Nfb8 u2 FINE8 VSS VSS nmos_rvt l=20n nfin=128
Nfb9 u3 seg3 VSS VSS nmos_rvt l=20n nfin=128
Cwf0 f0 VSS {cwire}
Cwf1 f1 VSS {cwire}
Cwf2 f2 VSS {cwire}
Cwf3 f3 VSS {cwire}
Cwf4 f4 VSS {cwire}
Cwf5 f5 VSS {cwire}
Cwf6 f6 VSS {cwire}
Cwf7 u1 VSS {cwire}
Cwf8 u2 VSS {cwire}
Cwf9 u3 VSS {cwire}
Cpf0 f0 VSS {0.5f*cfac}
Cpf1 f1 VSS {1*cwire+1f*cfac}
Cpf2 f2 VSS {3*cwire+2f*cfac}
Cpf3 f3 VSS {7*cwire+4f*cfac}
Cpf4 f4 VSS {15*cwire+8f*cfac}
Cpf5 f5 VSS {31*cwire+16f*cfac}
Cpf6 f6 VSS {63*cwire+32f*cfac}
Cpf7 u1 VSS {127*cwire+64f*cfac}
Cpf8 u2 VSS {127*cwire+64f*cfac}
Cpf9 u3 VSS {127*cwire+64f*cfac}

* Segment decoder on VDD
* seg1 is FINE7 or FINE8, seg3 is FINE7 and FINE8. 2 fins: the segment gates
* change only with the code.
Nd1 nor1s FINE7 VDD VDD pmos_rvt l=20n nfin=2
Nd2 nor1 FINE8 nor1s VDD pmos_rvt l=20n nfin=2
Nd3 nor1 FINE7 VSS VSS nmos_rvt l=20n nfin=2
Nd4 nor1 FINE8 VSS VSS nmos_rvt l=20n nfin=2
Nd5 seg1 nor1 VDD VDD pmos_rvt l=20n nfin=2
Nd6 seg1 nor1 VSS VSS nmos_rvt l=20n nfin=2
Nd7 nand3 FINE7 VDD VDD pmos_rvt l=20n nfin=2
Nd8 nand3 FINE8 VDD VDD pmos_rvt l=20n nfin=2
Nd9 nand3 FINE7 nand3s VSS nmos_rvt l=20n nfin=2
Nd10 nand3s FINE8 VSS VSS nmos_rvt l=20n nfin=2
Nd11 seg3 nand3 VDD VDD pmos_rvt l=20n nfin=2
Nd12 seg3 nand3 VSS VSS nmos_rvt l=20n nfin=2
Cwd1 nor1s VSS {cwire}
Cwd2 nor1 VSS {cwire}
Cwd3 seg1 VSS {cwire}
Cwd4 nand3 VSS {cwire}
Cwd5 nand3s VSS {cwire}
Cwd6 seg3 VSS {cwire}

* Fine plate hold
* Bits 3 to 6 and the segments hold an open plate at VSS through an NMOS on the
* inverted line. A closing switch then finds its plate at its own level and draws no
* charge from ring3, where a plate held at VDD kicked the ring's phase at every carry.
* The NMOS are twice the length of a PMOS of the same resistance, about 1 ns on the
* whole plate and at least 6 times the pad's reactance at 2 GHz.
Nif3p f3n FINE3 VDD VDD pmos_rvt l=20n nfin=2
Nif3n f3n FINE3 VSS VSS nmos_rvt l=20n nfin=2
Nif4p f4n FINE4 VDD VDD pmos_rvt l=20n nfin=2
Nif4n f4n FINE4 VSS VSS nmos_rvt l=20n nfin=2
Nif5p f5n FINE5 VDD VDD pmos_rvt l=20n nfin=2
Nif5n f5n FINE5 VSS VSS nmos_rvt l=20n nfin=2
Nif6p f6n FINE6 VDD VDD pmos_rvt l=20n nfin=2
Nif6n f6n FINE6 VSS VSS nmos_rvt l=20n nfin=2
Nif8p u2n FINE8 VDD VDD pmos_rvt l=20n nfin=2
Nif8n u2n FINE8 VSS VSS nmos_rvt l=20n nfin=2
Cwf3n f3n VSS {cwire}
Cwf4n f4n VSS {cwire}
Cwf5n f5n VSS {cwire}
Cwf6n f6n VSS {cwire}
Cwf8n u2n VSS {cwire}
Nhf3 f3 f3n VSS VSS nmos_rvt l=1280n nfin=1
Nhf4 f4 f4n VSS VSS nmos_rvt l=640n nfin=1
Nhf5 f5 f5n VSS VSS nmos_rvt l=320n nfin=1
Nhf6 f6 f6n VSS VSS nmos_rvt l=160n nfin=1
* nor1 and nand3 are the inverted segment lines
Nhf7 u1 nor1 VSS VSS nmos_rvt l=40n nfin=1
Nhf8 u2 u2n VSS VSS nmos_rvt l=40n nfin=1
Nhf9 u3 nand3 VSS VSS nmos_rvt l=40n nfin=1

* Bits 0 to 2 would need holds over 2 um long, whose gate capacitance would swamp
* their pads, so their plates are pulled up by an NMOS with its gate on VDD from the
* inverted bit. That hold creeps slowly, and it kicks by its 7 LSB of weight at most.
Nif0p f0n FINE0 VDD VDD pmos_rvt l=20n nfin=2
Nif0n f0n FINE0 VSS VSS nmos_rvt l=20n nfin=2
Nhf0 f0n VDD f0 VSS nmos_rvt l=20n nfin=1
Cwf0n f0n VSS {cwire}
Nif1p f1n FINE1 VDD VDD pmos_rvt l=20n nfin=2
Nif1n f1n FINE1 VSS VSS nmos_rvt l=20n nfin=2
Nhf1 f1n VDD f1 VSS nmos_rvt l=20n nfin=1
Cwf1n f1n VSS {cwire}
Nif2p f2n FINE2 VDD VDD pmos_rvt l=20n nfin=2
Nif2n f2n FINE2 VSS VSS nmos_rvt l=20n nfin=2
Nhf2 f2n VDD f2 VSS nmos_rvt l=20n nfin=1
Cwf2n f2n VSS {cwire}

* Ring buffer on VREG
* The shifter's threshold moves with VDD, and on ring1's slow edge that move would put
* the supply's ripple on CKV. Two inverters on the quiet rail give it a sharp edge.
* 4 fins: ring1's load, the one the fixed capacitors were sized with
Npr1 buf1 ring1 VREG VREG pmos_slvt l=20n nfin=4
Nnr1 buf1 ring1 VSS VSS nmos_slvt l=20n nfin=4
* 4 fins: drives the shifter
Npr2 buf2 buf1 VREG VREG pmos_slvt l=20n nfin=4
Nnr2 buf2 buf1 VSS VSS nmos_slvt l=20n nfin=4
Cwr1 buf1 VSS {cwire}
Cwr2 buf2 VSS {cwire}

* Level shifter and CKV buffer on VDD
* The shifter is an inverter whose lvt PMOS sees only VDD - VREG (150 mV) when off.
* 8 fins drive the 12 fF CKV load.
Npl shift buf2 VDD VDD pmos_lvt l=20n nfin=4
Nnl shift buf2 VSS VSS nmos_slvt l=20n nfin=4
Npo CKV shift VDD VDD pmos_lvt l=20n nfin=8
Nno CKV shift VSS VSS nmos_lvt l=20n nfin=8
Cwl shift VSS {cwire}
Cwo CKV VSS {cwire}
.ends dco
