* basalt-tick oscillator regulator
.subckt regulator VDD PD HOLD VREG VREG_OK VSS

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
* weak inversion, 15 to 45 uA over the corners, 1:8 at l=40n
* Every device is drawn as 8 or 10 parallel instances, so each instance's 20 mV
* offset averages as a larger device would. The current follows the offsets
* exponentially, and a tail current far from nominal unbalances the amplifier and
* its supply rejection with it.
Nbref1 bias bias VSS VSS nmos_lvt l=40n nfin=5
Nbref2 bias bias VSS VSS nmos_lvt l=40n nfin=5
Nbref3 bias bias VSS VSS nmos_lvt l=40n nfin=5
Nbref4 bias bias VSS VSS nmos_lvt l=40n nfin=5
Nbref5 bias bias VSS VSS nmos_lvt l=40n nfin=5
Nbref6 bias bias VSS VSS nmos_lvt l=40n nfin=5
Nbref7 bias bias VSS VSS nmos_lvt l=40n nfin=5
Nbref8 bias bias VSS VSS nmos_lvt l=40n nfin=5
Nbdeg1 bias_p bias bias_r VSS nmos_lvt l=40n nfin=40
Nbdeg2 bias_p bias bias_r VSS nmos_lvt l=40n nfin=40
Nbdeg3 bias_p bias bias_r VSS nmos_lvt l=40n nfin=40
Nbdeg4 bias_p bias bias_r VSS nmos_lvt l=40n nfin=40
Nbdeg5 bias_p bias bias_r VSS nmos_lvt l=40n nfin=40
Nbdeg6 bias_p bias bias_r VSS nmos_lvt l=40n nfin=40
Nbdeg7 bias_p bias bias_r VSS nmos_lvt l=40n nfin=40
Nbdeg8 bias_p bias bias_r VSS nmos_lvt l=40n nfin=40
Rbdeg bias_r VSS {3k*rfac}
Nbpd1 bias_p bias_p VDD VDD pmos_slvt l=40n nfin=2
Nbpd2 bias_p bias_p VDD VDD pmos_slvt l=40n nfin=2
Nbpd3 bias_p bias_p VDD VDD pmos_slvt l=40n nfin=2
Nbpd4 bias_p bias_p VDD VDD pmos_slvt l=40n nfin=2
Nbpd5 bias_p bias_p VDD VDD pmos_slvt l=40n nfin=2
Nbpd6 bias_p bias_p VDD VDD pmos_slvt l=40n nfin=2
Nbpd7 bias_p bias_p VDD VDD pmos_slvt l=40n nfin=2
Nbpd8 bias_p bias_p VDD VDD pmos_slvt l=40n nfin=2
Nbpd9 bias_p bias_p VDD VDD pmos_slvt l=40n nfin=2
Nbpd10 bias_p bias_p VDD VDD pmos_slvt l=40n nfin=2
Nbpm1 bias bias_p VDD VDD pmos_slvt l=40n nfin=2
Nbpm2 bias bias_p VDD VDD pmos_slvt l=40n nfin=2
Nbpm3 bias bias_p VDD VDD pmos_slvt l=40n nfin=2
Nbpm4 bias bias_p VDD VDD pmos_slvt l=40n nfin=2
Nbpm5 bias bias_p VDD VDD pmos_slvt l=40n nfin=2
Nbpm6 bias bias_p VDD VDD pmos_slvt l=40n nfin=2
Nbpm7 bias bias_p VDD VDD pmos_slvt l=40n nfin=2
Nbpm8 bias bias_p VDD VDD pmos_slvt l=40n nfin=2
Nbpm9 bias bias_p VDD VDD pmos_slvt l=40n nfin=2
Nbpm10 bias bias_p VDD VDD pmos_slvt l=40n nfin=2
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
* 10 parallel instances, like the reference, so the tail current holds under mismatch
Ntail1 tail tgate VSS VSS nmos_lvt l=40n nfin=40
Ntail2 tail tgate VSS VSS nmos_lvt l=40n nfin=40
Ntail3 tail tgate VSS VSS nmos_lvt l=40n nfin=40
Ntail4 tail tgate VSS VSS nmos_lvt l=40n nfin=40
Ntail5 tail tgate VSS VSS nmos_lvt l=40n nfin=40
Ntail6 tail tgate VSS VSS nmos_lvt l=40n nfin=40
Ntail7 tail tgate VSS VSS nmos_lvt l=40n nfin=40
Ntail8 tail tgate VSS VSS nmos_lvt l=40n nfin=40
Ntail9 tail tgate VSS VSS nmos_lvt l=40n nfin=40
Ntail10 tail tgate VSS VSS nmos_lvt l=40n nfin=40
* Each side of the pair is drawn as 20 parallel instances and each side of the load
* as 15, so the 20 mV threshold offset of each instance averages to 4.5 and 5.2 mV,
* as a device of the whole size would. The amplifier's offset is the VREG offset.
Nin_fb1 mirror sense tail VSS nmos_lvt l=40n nfin=10
Nin_fb2 mirror sense tail VSS nmos_lvt l=40n nfin=10
Nin_fb3 mirror sense tail VSS nmos_lvt l=40n nfin=10
Nin_fb4 mirror sense tail VSS nmos_lvt l=40n nfin=10
Nin_fb5 mirror sense tail VSS nmos_lvt l=40n nfin=10
Nin_fb6 mirror sense tail VSS nmos_lvt l=40n nfin=10
Nin_fb7 mirror sense tail VSS nmos_lvt l=40n nfin=10
Nin_fb8 mirror sense tail VSS nmos_lvt l=40n nfin=10
Nin_fb9 mirror sense tail VSS nmos_lvt l=40n nfin=10
Nin_fb10 mirror sense tail VSS nmos_lvt l=40n nfin=10
Nin_fb11 mirror sense tail VSS nmos_lvt l=40n nfin=10
Nin_fb12 mirror sense tail VSS nmos_lvt l=40n nfin=10
Nin_fb13 mirror sense tail VSS nmos_lvt l=40n nfin=10
Nin_fb14 mirror sense tail VSS nmos_lvt l=40n nfin=10
Nin_fb15 mirror sense tail VSS nmos_lvt l=40n nfin=10
Nin_fb16 mirror sense tail VSS nmos_lvt l=40n nfin=10
Nin_fb17 mirror sense tail VSS nmos_lvt l=40n nfin=10
Nin_fb18 mirror sense tail VSS nmos_lvt l=40n nfin=10
Nin_fb19 mirror sense tail VSS nmos_lvt l=40n nfin=10
Nin_fb20 mirror sense tail VSS nmos_lvt l=40n nfin=10
Nin_ref1 ea_out ref tail VSS nmos_lvt l=40n nfin=10
Nin_ref2 ea_out ref tail VSS nmos_lvt l=40n nfin=10
Nin_ref3 ea_out ref tail VSS nmos_lvt l=40n nfin=10
Nin_ref4 ea_out ref tail VSS nmos_lvt l=40n nfin=10
Nin_ref5 ea_out ref tail VSS nmos_lvt l=40n nfin=10
Nin_ref6 ea_out ref tail VSS nmos_lvt l=40n nfin=10
Nin_ref7 ea_out ref tail VSS nmos_lvt l=40n nfin=10
Nin_ref8 ea_out ref tail VSS nmos_lvt l=40n nfin=10
Nin_ref9 ea_out ref tail VSS nmos_lvt l=40n nfin=10
Nin_ref10 ea_out ref tail VSS nmos_lvt l=40n nfin=10
Nin_ref11 ea_out ref tail VSS nmos_lvt l=40n nfin=10
Nin_ref12 ea_out ref tail VSS nmos_lvt l=40n nfin=10
Nin_ref13 ea_out ref tail VSS nmos_lvt l=40n nfin=10
Nin_ref14 ea_out ref tail VSS nmos_lvt l=40n nfin=10
Nin_ref15 ea_out ref tail VSS nmos_lvt l=40n nfin=10
Nin_ref16 ea_out ref tail VSS nmos_lvt l=40n nfin=10
Nin_ref17 ea_out ref tail VSS nmos_lvt l=40n nfin=10
Nin_ref18 ea_out ref tail VSS nmos_lvt l=40n nfin=10
Nin_ref19 ea_out ref tail VSS nmos_lvt l=40n nfin=10
Nin_ref20 ea_out ref tail VSS nmos_lvt l=40n nfin=10
* slvt loads: leave ea_out room above the tail at 0.665 V
Nldd1 mirror mirror VDD VDD pmos_slvt l=40n nfin=10
Nldd2 mirror mirror VDD VDD pmos_slvt l=40n nfin=10
Nldd3 mirror mirror VDD VDD pmos_slvt l=40n nfin=10
Nldd4 mirror mirror VDD VDD pmos_slvt l=40n nfin=10
Nldd5 mirror mirror VDD VDD pmos_slvt l=40n nfin=10
Nldd6 mirror mirror VDD VDD pmos_slvt l=40n nfin=10
Nldd7 mirror mirror VDD VDD pmos_slvt l=40n nfin=10
Nldd8 mirror mirror VDD VDD pmos_slvt l=40n nfin=10
Nldd9 mirror mirror VDD VDD pmos_slvt l=40n nfin=10
Nldd10 mirror mirror VDD VDD pmos_slvt l=40n nfin=10
Nldd11 mirror mirror VDD VDD pmos_slvt l=40n nfin=10
Nldd12 mirror mirror VDD VDD pmos_slvt l=40n nfin=10
Nldd13 mirror mirror VDD VDD pmos_slvt l=40n nfin=10
Nldd14 mirror mirror VDD VDD pmos_slvt l=40n nfin=10
Nldd15 mirror mirror VDD VDD pmos_slvt l=40n nfin=10
Nldo1 ea_out mirror VDD VDD pmos_slvt l=40n nfin=10
Nldo2 ea_out mirror VDD VDD pmos_slvt l=40n nfin=10
Nldo3 ea_out mirror VDD VDD pmos_slvt l=40n nfin=10
Nldo4 ea_out mirror VDD VDD pmos_slvt l=40n nfin=10
Nldo5 ea_out mirror VDD VDD pmos_slvt l=40n nfin=10
Nldo6 ea_out mirror VDD VDD pmos_slvt l=40n nfin=10
Nldo7 ea_out mirror VDD VDD pmos_slvt l=40n nfin=10
Nldo8 ea_out mirror VDD VDD pmos_slvt l=40n nfin=10
Nldo9 ea_out mirror VDD VDD pmos_slvt l=40n nfin=10
Nldo10 ea_out mirror VDD VDD pmos_slvt l=40n nfin=10
Nldo11 ea_out mirror VDD VDD pmos_slvt l=40n nfin=10
Nldo12 ea_out mirror VDD VDD pmos_slvt l=40n nfin=10
Nldo13 ea_out mirror VDD VDD pmos_slvt l=40n nfin=10
Nldo14 ea_out mirror VDD VDD pmos_slvt l=40n nfin=10
Nldo15 ea_out mirror VDD VDD pmos_slvt l=40n nfin=10
* lag-lead, gain 11 to 37 at dc and 2 to 3 at 100 MHz
* Return it to VDD so that ea_out, and the VSG of Ndrive, follow the supply. Rlag is
* low because Ndrive also carries the scaler's current, and its gm would otherwise
* put the loop's crossover past 3 GHz at ff.
Rlag ea_out lag {1.2k*rfac}
Clag lag VDD {20p*cfac}
Neaoff ea_out pd_n VDD VDD pmos_lvt l=20n nfin=2

* transconductor and mirror chain to the pass gate
* l=20n keeps ea_out light, so its pole stays above the loop's unity-gain frequency.
* 500 fins in 10 instances for matching: about 0.2 mA of load share plus 0.6 mA for
* the scaler, sized so that the amplifier balances near the middle of the load range.
Ndrive1 drive ea_out VDD VDD pmos_slvt l=20n nfin=50
Ndrive2 drive ea_out VDD VDD pmos_slvt l=20n nfin=50
Ndrive3 drive ea_out VDD VDD pmos_slvt l=20n nfin=50
Ndrive4 drive ea_out VDD VDD pmos_slvt l=20n nfin=50
Ndrive5 drive ea_out VDD VDD pmos_slvt l=20n nfin=50
Ndrive6 drive ea_out VDD VDD pmos_slvt l=20n nfin=50
Ndrive7 drive ea_out VDD VDD pmos_slvt l=20n nfin=50
Ndrive8 drive ea_out VDD VDD pmos_slvt l=20n nfin=50
Ndrive9 drive ea_out VDD VDD pmos_slvt l=20n nfin=50
Ndrive10 drive ea_out VDD VDD pmos_slvt l=20n nfin=50
Ndiode drive drive VSS VSS nmos_lvt l=40n nfin=60
* M = 4
Nmirror gate drive VSS VSS nmos_lvt l=40n nfin=240
* K = 5, the diode holds the pass gate to VDD at every frequency
Ngdiode gate gate VDD VDD pmos_lvt l=20n nfin=1000
* 5000 fins: 0.8 uA a fin at 4 mA, gds/ID 1.1 to 1.7 per volt at 142 mV
Npass VREG gate VDD VDD pmos_lvt l=20n nfin=5000
Ngoff gate pd_n VDD VDD pmos_lvt l=20n nfin=4

* impedance scaler
* C0 current is mirrored by 4 into the drive node and by 20 more onto VREG (N = 80,
* N*C0 = 40 pF). The diode is biased at about 150 uA, so C0 stays capacitive up to
* 1 to 2 GHz and leads the amplifier's path at the loop's crossover.
Cscale sense scale {0.5p*cfac}
* l=20n: keeps the drive node light at 0.5 mA load, where its pole is lowest
Nsdiode scale scale VSS VSS nmos_lvt l=20n nfin=120
Nsmirror drive scale VSS VSS nmos_lvt l=20n nfin=480
Nsoff scale PD VSS VSS nmos_lvt l=20n nfin=2
* Bias the diode from a PMOS mirror on the sense line, whose gate follows VREG, so that
* no resistive path from VREG reaches the scale node and C0 alone carries its signal.
* 1:6 in parallel instances, because the diode current sets the drive node's share.
Nsref1 sbias sbias sense sense pmos_lvt l=40n nfin=2
Nsref2 sbias sbias sense sense pmos_lvt l=40n nfin=2
Nsref3 sbias sbias sense sense pmos_lvt l=40n nfin=2
Nsref4 sbias sbias sense sense pmos_lvt l=40n nfin=2
Rsbias sbias VSS {9k*rfac}
Nssrc1 scale sbias sense sense pmos_lvt l=40n nfin=6
Nssrc2 scale sbias sense sense pmos_lvt l=40n nfin=6
Nssrc3 scale sbias sense sense pmos_lvt l=40n nfin=6
Nssrc4 scale sbias sense sense pmos_lvt l=40n nfin=6
Nssrc5 scale sbias sense sense pmos_lvt l=40n nfin=6
Nssrc6 scale sbias sense sense pmos_lvt l=40n nfin=6
Nssrc7 scale sbias sense sense pmos_lvt l=40n nfin=6
Nssrc8 scale sbias sense sense pmos_lvt l=40n nfin=6
Cwsbias sbias VSS {cwire}

* output decoupling, MOS capacitor, 7500 um2
* Sized for 45 deg of phase margin at ff and 0.5 mA with C0 in place. The loop
* crosses over at 0.5 to 2.5 GHz over the corners and loads.
Cdecap VREG VSS {75p*cfac}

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
