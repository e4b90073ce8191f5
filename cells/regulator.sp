* basalt-tick oscillator regulator
.subckt regulator VDD PD VREG VREG_OK VSS

* power-down inverter
* 2 fins: drives gates and two high-value resistors only
Nnpdp pd_n PD VDD VDD pmos_lvt l=20n nfin=2
Nnpdn pd_n PD VSS VSS nmos_lvt l=20n nfin=2

* reference divider, cut at the top under PD
* 64 fins: 100 ohm on, taken out of Rtop
Ntop top PD VDD VDD pmos_lvt l=20n nfin=64
Rtop top tap {4.18k*rfac}
Rmid tap trip {2.52k*rfac}
Rbot trip VSS {13.2k*rfac}

* reference filter, 53 Hz, with start-up bypass
* Rfilt stands for a subthreshold pseudo-resistor. Cfilt must be MOM, because gate
* leakage into this node would move the reference.
Rfilt tap ref {300meg*rfac}
Cfilt ref VSS {10p*cfac}
* sram, 8 fins: 2 to 3 k on, 0.8 G off at 125 C
Nbypass ref done tap ref pmos_sram l=20n nfin=8

* start-up timer
* The timer node rests low and is lifted to VDD by its capacitor at power-up, or held
* there under PD. An operating point search that starts from zero then finds the
* bypass already open.
Ctimer VDD timer {1p*cfac}
Rtimer timer VSS {650k*rfac}
Ntset timer pd_n VDD VDD pmos_lvt l=20n nfin=2
Ndonep done timer VDD VDD pmos_lvt l=20n nfin=2
Ndonen done timer VSS VSS nmos_lvt l=20n nfin=2

* sense line from the load point
Rsense VREG sense {10*rfac}

* constant-gm self-biased reference
* weak inversion, 15 to 45 uA over the corners, 1:4 at l=40n for matching
Nbref bias bias VSS VSS nmos_lvt l=40n nfin=40
Nbdeg bias_p bias bias_r VSS nmos_lvt l=40n nfin=160
Rbdeg bias_r VSS {2k*rfac}
Nbpd bias_p bias_p VDD VDD pmos_slvt l=40n nfin=20
Nbpm bias bias_p VDD VDD pmos_slvt l=40n nfin=20
* Rstart feeds 0.3 to 0.5 uA, enough to start the reference at -40 C.
Rstart pd_n bias {1meg*rfac}
Nbpoff bias_p pd_n VDD VDD pmos_lvt l=20n nfin=2
Nboff bias PD VSS VSS nmos_lvt l=20n nfin=2

* error amplifier
* Filter the tail gate, because noise and supply ripple on the bias line reach the
* output through the amplifier's imbalance.
Rtgate bias tgate {100k*rfac}
Ctgate tgate VSS {1p*cfac}
* 10x the reference: the pair stays in weak inversion for gm and noise
Ntail tail tgate VSS VSS nmos_lvt l=40n nfin=400
Nin_fb mirror sense tail VSS nmos_lvt l=40n nfin=200
Nin_ref ea_out ref tail VSS nmos_lvt l=40n nfin=200
* slvt loads: leave ea_out room above the tail at 0.665 V
Nldd mirror mirror VDD VDD pmos_slvt l=40n nfin=150
Nldo ea_out mirror VDD VDD pmos_slvt l=40n nfin=150
* lag-lead, gain 11 to 37 at dc and 5 to 8 at 100 MHz
* Return it to VDD so that ea_out, and the VSG of Ndrive, follow the supply.
Rlag ea_out lag {3k*rfac}
Clag lag VDD {10p*cfac}
Neaoff ea_out pd_n VDD VDD pmos_lvt l=20n nfin=2

* transconductor and mirror chain to the pass gate
* l=20n keeps ea_out light, so its pole stays above the loop's unity-gain frequency
Ndrive drive ea_out VDD VDD pmos_slvt l=20n nfin=200
Ndiode drive drive VSS VSS nmos_lvt l=40n nfin=60
* M = 4
Nmirror gate drive VSS VSS nmos_lvt l=40n nfin=240
* K = 5, the diode holds the pass gate to VDD at every frequency
Ngdiode gate gate VDD VDD pmos_lvt l=20n nfin=1000
* 5000 fins: 0.8 uA a fin at 4 mA, gds/ID 1.1 to 1.7 per volt at 142 mV
Npass VREG gate VDD VDD pmos_lvt l=20n nfin=5000
Ngoff gate pd_n VDD VDD pmos_lvt l=20n nfin=4

* impedance scaler
* C0 current is mirrored by 4 into the chain and by about 18 more onto VREG, so it
* looks like 37 pF below about 130 MHz. Its dc current also loads the drive node,
* so Ndrive works over a 3:1 range instead of 10:1 across the load range.
Cscale sense scale {0.5p*cfac}
Rscale sense scale {7k*rfac}
Nsdiode scale scale VSS VSS nmos_lvt l=40n nfin=10
Nsmirror drive scale VSS VSS nmos_lvt l=40n nfin=40
Nsoff scale PD VSS VSS nmos_lvt l=20n nfin=2

* output decoupling, MOS capacitor, 10000 um2
Cdecap VREG VSS {100p*cfac}

* VREG_OK comparator, trip at 0.66 VDD (84 % of target)
* 4 fins, 1.5 to 4.5 uA: speed is not needed
Nctail ctail bias VSS VSS nmos_lvt l=40n nfin=4
Nc_trip cmirror trip ctail VSS nmos_lvt l=40n nfin=4
Nc_sense low sense ctail VSS nmos_lvt l=40n nfin=4
Ncld cmirror cmirror VDD VDD pmos_slvt l=40n nfin=4
Ncldo low cmirror VDD VDD pmos_slvt l=40n nfin=4

* qualification, 100 ns after the bypass opens or VREG recovers
Rqual done qual {290k*rfac}
Cqual qual VSS {0.5p*cfac}
* rvt: stays off at the comparator's low level
Nqlow qual low VSS VSS nmos_rvt l=20n nfin=2
Nqpd qual PD VSS VSS nmos_lvt l=20n nfin=2
Nokp ok_n qual VDD VDD pmos_lvt l=20n nfin=2
Nokn ok_n qual VSS VSS nmos_lvt l=20n nfin=2
* 4 fins: drives a logic input through its route
Noutp VREG_OK ok_n VDD VDD pmos_lvt l=20n nfin=4
Noutn VREG_OK ok_n VSS VSS nmos_lvt l=20n nfin=4

* wire load
Cw1 pd_n VSS {cwire}
Cw2 top VSS {cwire}
Cw3 tap VSS {cwire}
Cw4 trip VSS {cwire}
Cw5 ref VSS {cwire}
Cw6 timer VSS {cwire}
Cw7 done VSS {cwire}
Cw8 sense VSS {cwire}
Cw9 bias VSS {cwire}
Cw10 bias_p VSS {cwire}
Cw11 bias_r VSS {cwire}
Cw12 tgate VSS {cwire}
Cw13 tail VSS {cwire}
Cw14 mirror VSS {cwire}
Cw15 ea_out VSS {cwire}
Cw16 lag VSS {cwire}
Cw17 drive VSS {cwire}
Cw18 gate VSS {cwire}
Cw19 scale VSS {cwire}
Cw20 VREG VSS {cwire}
Cw21 ctail VSS {cwire}
Cw22 cmirror VSS {cwire}
Cw23 low VSS {cwire}
Cw24 qual VSS {cwire}
Cw25 ok_n VSS {cwire}
Cw26 VREG_OK VSS {cwire}
.ends regulator
