* basalt-tick oscillator regulator
.subckt regulator VDD PD HOLD VREG VREG_OK VSS

* power-down inverter
* 2 fins: drives gates and two high-value resistors only
Nnpdp pd_n PD VDD VDD pmos_lvt l=20n nfin=2
Nnpdn pd_n PD VSS VSS nmos_lvt l=20n nfin=2

* reference divider, cut at the top under PD
* 64 fins: 100 ohm on, taken out of Rtop
* Taps from the top: tap (0.786 VDD), rise (95 % of tap) for VREG_OK, lock_f and
* lock_r (0.496 and 0.478 VDD) for the lockout.
Ntop top PD VDD VDD pmos_lvt l=20n nfin=64
Rtop top tap {4.18k*rfac}
Rrise tap rise {786*rfac}
Rlockf rise lock_f {5.014k*rfac}
Rlockr lock_f lock_r {360*rfac}
Rbot lock_r VSS {9.56k*rfac}

* reference filter, 53 Hz, with start-up bypass
* Rfilt stands for a subthreshold pseudo-resistor. Cfilt must be MOM, because gate
* leakage into this node would move the reference.
Rfilt tap ref {300meg*rfac}
Cfilt ref VSS {10p*cfac}
* sram, 8 fins: 2 to 3 k on, 0.8 G off at 125 C
Nbypass ref release tap ref pmos_sram l=20n nfin=8

* bypass release, NOR of PD, HOLD and the lockout
* The logic holds HOLD high while VREG_OK is low, and the lockout closes the bypass
* while the logic has too little supply to do so. A gate on VREG_OK itself closed a
* loop through the 300 Mohm node that the operating point search could not follow.
Nrelp1 rel_s1 PD VDD VDD pmos_lvt l=20n nfin=2
Nrelp2 rel_s2 HOLD rel_s1 VDD pmos_lvt l=20n nfin=2
Nrelp3 release vdd_low rel_s2 VDD pmos_lvt l=20n nfin=2
Nreln1 release PD VSS VSS nmos_lvt l=20n nfin=1
Nreln2 release HOLD VSS VSS nmos_lvt l=20n nfin=1
Nreln3 release vdd_low VSS VSS nmos_lvt l=20n nfin=1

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
Nbpd1 bias_p bias_p ref_pd VDD pmos_slvt l=40n nfin=2
Nbpd2 bias_p bias_p ref_pd VDD pmos_slvt l=40n nfin=2
Nbpd3 bias_p bias_p ref_pd VDD pmos_slvt l=40n nfin=2
Nbpd4 bias_p bias_p ref_pd VDD pmos_slvt l=40n nfin=2
Nbpd5 bias_p bias_p ref_pd VDD pmos_slvt l=40n nfin=2
Nbpd6 bias_p bias_p ref_pd VDD pmos_slvt l=40n nfin=2
Nbpd7 bias_p bias_p ref_pd VDD pmos_slvt l=40n nfin=2
Nbpd8 bias_p bias_p ref_pd VDD pmos_slvt l=40n nfin=2
Nbpd9 bias_p bias_p ref_pd VDD pmos_slvt l=40n nfin=2
Nbpd10 bias_p bias_p ref_pd VDD pmos_slvt l=40n nfin=2
Nbpm1 bias bias_p ref_pm VDD pmos_slvt l=40n nfin=2
Nbpm2 bias bias_p ref_pm VDD pmos_slvt l=40n nfin=2
Nbpm3 bias bias_p ref_pm VDD pmos_slvt l=40n nfin=2
Nbpm4 bias bias_p ref_pm VDD pmos_slvt l=40n nfin=2
Nbpm5 bias bias_p ref_pm VDD pmos_slvt l=40n nfin=2
Nbpm6 bias bias_p ref_pm VDD pmos_slvt l=40n nfin=2
Nbpm7 bias bias_p ref_pm VDD pmos_slvt l=40n nfin=2
Nbpm8 bias bias_p ref_pm VDD pmos_slvt l=40n nfin=2
Nbpm9 bias bias_p ref_pm VDD pmos_slvt l=40n nfin=2
Nbpm10 bias bias_p ref_pm VDD pmos_slvt l=40n nfin=2
* Degenerate both sides of the PMOS mirror, 45 to 135 mV, so that the instances'
* offsets move the reference current about a third as much.
Rbpd VDD ref_pd {3k*rfac}
Rbpm VDD ref_pm {3k*rfac}
* Rstart feeds 0.3 to 0.5 uA, enough to start the reference at -40 C.
Rstart pd_n bias {1meg*rfac}
Nbpoff bias_p pd_n VDD VDD pmos_lvt l=20n nfin=2
Nboff bias PD VSS VSS nmos_lvt l=20n nfin=2

* error amplifier
* The tail takes its own degenerated copy of the reference current instead of a bare
* mirror from the bias line, because the amplifier's gain at 100 MHz, and the supply
* rejection with it, follows the tail current. 60 to 180 mV across Rtdiode and Rtail
* cuts the mirror's offset sensitivity about threefold. The bias line is left as it
* was for the comparator.
Ntref1 tref bias_p tref_s VDD pmos_slvt l=40n nfin=2
Ntref2 tref bias_p tref_s VDD pmos_slvt l=40n nfin=2
Ntref3 tref bias_p tref_s VDD pmos_slvt l=40n nfin=2
Ntref4 tref bias_p tref_s VDD pmos_slvt l=40n nfin=2
Ntref5 tref bias_p tref_s VDD pmos_slvt l=40n nfin=2
Ntref6 tref bias_p tref_s VDD pmos_slvt l=40n nfin=2
Ntref7 tref bias_p tref_s VDD pmos_slvt l=40n nfin=2
Ntref8 tref bias_p tref_s VDD pmos_slvt l=40n nfin=2
Ntref9 tref bias_p tref_s VDD pmos_slvt l=40n nfin=2
Ntref10 tref bias_p tref_s VDD pmos_slvt l=40n nfin=2
Rtref VDD tref_s {3k*rfac}
Ntdiode1 tref tref tdiode_s VSS nmos_lvt l=40n nfin=4
Ntdiode2 tref tref tdiode_s VSS nmos_lvt l=40n nfin=4
Ntdiode3 tref tref tdiode_s VSS nmos_lvt l=40n nfin=4
Ntdiode4 tref tref tdiode_s VSS nmos_lvt l=40n nfin=4
Ntdiode5 tref tref tdiode_s VSS nmos_lvt l=40n nfin=4
Ntdiode6 tref tref tdiode_s VSS nmos_lvt l=40n nfin=4
Ntdiode7 tref tref tdiode_s VSS nmos_lvt l=40n nfin=4
Ntdiode8 tref tref tdiode_s VSS nmos_lvt l=40n nfin=4
Ntdiode9 tref tref tdiode_s VSS nmos_lvt l=40n nfin=4
Ntdiode10 tref tref tdiode_s VSS nmos_lvt l=40n nfin=4
Rtdiode tdiode_s VSS {4k*rfac}
* Filter the tail gate, because noise and supply ripple on its bias reach the
* output through the amplifier's imbalance.
Rtgate tref tgate {100k*rfac}
Ctgate tgate VSS {1p*cfac}
* 10x the reference: the pair stays in weak inversion for gm and noise
Ntail1 tail tgate tail_s VSS nmos_lvt l=40n nfin=40
Ntail2 tail tgate tail_s VSS nmos_lvt l=40n nfin=40
Ntail3 tail tgate tail_s VSS nmos_lvt l=40n nfin=40
Ntail4 tail tgate tail_s VSS nmos_lvt l=40n nfin=40
Ntail5 tail tgate tail_s VSS nmos_lvt l=40n nfin=40
Ntail6 tail tgate tail_s VSS nmos_lvt l=40n nfin=40
Ntail7 tail tgate tail_s VSS nmos_lvt l=40n nfin=40
Ntail8 tail tgate tail_s VSS nmos_lvt l=40n nfin=40
Ntail9 tail tgate tail_s VSS nmos_lvt l=40n nfin=40
Ntail10 tail tgate tail_s VSS nmos_lvt l=40n nfin=40
Rtail tail_s VSS {400*rfac}
* Each side of the pair is drawn as 40 parallel instances of 5 fins, the same 200
* fins as 20 of 10, so each instance's 20 mV averages to 3.2 mV a side, as a device
* of the whole size would. The pair's offset reaches VREG one for one.
Nin_fb1 mirror sense tail VSS nmos_lvt l=40n nfin=5
Nin_fb2 mirror sense tail VSS nmos_lvt l=40n nfin=5
Nin_fb3 mirror sense tail VSS nmos_lvt l=40n nfin=5
Nin_fb4 mirror sense tail VSS nmos_lvt l=40n nfin=5
Nin_fb5 mirror sense tail VSS nmos_lvt l=40n nfin=5
Nin_fb6 mirror sense tail VSS nmos_lvt l=40n nfin=5
Nin_fb7 mirror sense tail VSS nmos_lvt l=40n nfin=5
Nin_fb8 mirror sense tail VSS nmos_lvt l=40n nfin=5
Nin_fb9 mirror sense tail VSS nmos_lvt l=40n nfin=5
Nin_fb10 mirror sense tail VSS nmos_lvt l=40n nfin=5
Nin_fb11 mirror sense tail VSS nmos_lvt l=40n nfin=5
Nin_fb12 mirror sense tail VSS nmos_lvt l=40n nfin=5
Nin_fb13 mirror sense tail VSS nmos_lvt l=40n nfin=5
Nin_fb14 mirror sense tail VSS nmos_lvt l=40n nfin=5
Nin_fb15 mirror sense tail VSS nmos_lvt l=40n nfin=5
Nin_fb16 mirror sense tail VSS nmos_lvt l=40n nfin=5
Nin_fb17 mirror sense tail VSS nmos_lvt l=40n nfin=5
Nin_fb18 mirror sense tail VSS nmos_lvt l=40n nfin=5
Nin_fb19 mirror sense tail VSS nmos_lvt l=40n nfin=5
Nin_fb20 mirror sense tail VSS nmos_lvt l=40n nfin=5
Nin_fb21 mirror sense tail VSS nmos_lvt l=40n nfin=5
Nin_fb22 mirror sense tail VSS nmos_lvt l=40n nfin=5
Nin_fb23 mirror sense tail VSS nmos_lvt l=40n nfin=5
Nin_fb24 mirror sense tail VSS nmos_lvt l=40n nfin=5
Nin_fb25 mirror sense tail VSS nmos_lvt l=40n nfin=5
Nin_fb26 mirror sense tail VSS nmos_lvt l=40n nfin=5
Nin_fb27 mirror sense tail VSS nmos_lvt l=40n nfin=5
Nin_fb28 mirror sense tail VSS nmos_lvt l=40n nfin=5
Nin_fb29 mirror sense tail VSS nmos_lvt l=40n nfin=5
Nin_fb30 mirror sense tail VSS nmos_lvt l=40n nfin=5
Nin_fb31 mirror sense tail VSS nmos_lvt l=40n nfin=5
Nin_fb32 mirror sense tail VSS nmos_lvt l=40n nfin=5
Nin_fb33 mirror sense tail VSS nmos_lvt l=40n nfin=5
Nin_fb34 mirror sense tail VSS nmos_lvt l=40n nfin=5
Nin_fb35 mirror sense tail VSS nmos_lvt l=40n nfin=5
Nin_fb36 mirror sense tail VSS nmos_lvt l=40n nfin=5
Nin_fb37 mirror sense tail VSS nmos_lvt l=40n nfin=5
Nin_fb38 mirror sense tail VSS nmos_lvt l=40n nfin=5
Nin_fb39 mirror sense tail VSS nmos_lvt l=40n nfin=5
Nin_fb40 mirror sense tail VSS nmos_lvt l=40n nfin=5
Nin_ref1 ea_out ref tail VSS nmos_lvt l=40n nfin=5
Nin_ref2 ea_out ref tail VSS nmos_lvt l=40n nfin=5
Nin_ref3 ea_out ref tail VSS nmos_lvt l=40n nfin=5
Nin_ref4 ea_out ref tail VSS nmos_lvt l=40n nfin=5
Nin_ref5 ea_out ref tail VSS nmos_lvt l=40n nfin=5
Nin_ref6 ea_out ref tail VSS nmos_lvt l=40n nfin=5
Nin_ref7 ea_out ref tail VSS nmos_lvt l=40n nfin=5
Nin_ref8 ea_out ref tail VSS nmos_lvt l=40n nfin=5
Nin_ref9 ea_out ref tail VSS nmos_lvt l=40n nfin=5
Nin_ref10 ea_out ref tail VSS nmos_lvt l=40n nfin=5
Nin_ref11 ea_out ref tail VSS nmos_lvt l=40n nfin=5
Nin_ref12 ea_out ref tail VSS nmos_lvt l=40n nfin=5
Nin_ref13 ea_out ref tail VSS nmos_lvt l=40n nfin=5
Nin_ref14 ea_out ref tail VSS nmos_lvt l=40n nfin=5
Nin_ref15 ea_out ref tail VSS nmos_lvt l=40n nfin=5
Nin_ref16 ea_out ref tail VSS nmos_lvt l=40n nfin=5
Nin_ref17 ea_out ref tail VSS nmos_lvt l=40n nfin=5
Nin_ref18 ea_out ref tail VSS nmos_lvt l=40n nfin=5
Nin_ref19 ea_out ref tail VSS nmos_lvt l=40n nfin=5
Nin_ref20 ea_out ref tail VSS nmos_lvt l=40n nfin=5
Nin_ref21 ea_out ref tail VSS nmos_lvt l=40n nfin=5
Nin_ref22 ea_out ref tail VSS nmos_lvt l=40n nfin=5
Nin_ref23 ea_out ref tail VSS nmos_lvt l=40n nfin=5
Nin_ref24 ea_out ref tail VSS nmos_lvt l=40n nfin=5
Nin_ref25 ea_out ref tail VSS nmos_lvt l=40n nfin=5
Nin_ref26 ea_out ref tail VSS nmos_lvt l=40n nfin=5
Nin_ref27 ea_out ref tail VSS nmos_lvt l=40n nfin=5
Nin_ref28 ea_out ref tail VSS nmos_lvt l=40n nfin=5
Nin_ref29 ea_out ref tail VSS nmos_lvt l=40n nfin=5
Nin_ref30 ea_out ref tail VSS nmos_lvt l=40n nfin=5
Nin_ref31 ea_out ref tail VSS nmos_lvt l=40n nfin=5
Nin_ref32 ea_out ref tail VSS nmos_lvt l=40n nfin=5
Nin_ref33 ea_out ref tail VSS nmos_lvt l=40n nfin=5
Nin_ref34 ea_out ref tail VSS nmos_lvt l=40n nfin=5
Nin_ref35 ea_out ref tail VSS nmos_lvt l=40n nfin=5
Nin_ref36 ea_out ref tail VSS nmos_lvt l=40n nfin=5
Nin_ref37 ea_out ref tail VSS nmos_lvt l=40n nfin=5
Nin_ref38 ea_out ref tail VSS nmos_lvt l=40n nfin=5
Nin_ref39 ea_out ref tail VSS nmos_lvt l=40n nfin=5
Nin_ref40 ea_out ref tail VSS nmos_lvt l=40n nfin=5
* slvt loads: leave ea_out room above the tail at 0.665 V
* Each side of the load is 15 instances over 400 ohm (35 to 60 mV), which cuts the
* loads' share of the VREG offset from 0.8 to 0.4 of their own offset. From about
* 500 ohm the output side leaves saturation at ss and the rejection falls.
Nldd1 mirror mirror ldd_s VDD pmos_slvt l=40n nfin=10
Nldd2 mirror mirror ldd_s VDD pmos_slvt l=40n nfin=10
Nldd3 mirror mirror ldd_s VDD pmos_slvt l=40n nfin=10
Nldd4 mirror mirror ldd_s VDD pmos_slvt l=40n nfin=10
Nldd5 mirror mirror ldd_s VDD pmos_slvt l=40n nfin=10
Nldd6 mirror mirror ldd_s VDD pmos_slvt l=40n nfin=10
Nldd7 mirror mirror ldd_s VDD pmos_slvt l=40n nfin=10
Nldd8 mirror mirror ldd_s VDD pmos_slvt l=40n nfin=10
Nldd9 mirror mirror ldd_s VDD pmos_slvt l=40n nfin=10
Nldd10 mirror mirror ldd_s VDD pmos_slvt l=40n nfin=10
Nldd11 mirror mirror ldd_s VDD pmos_slvt l=40n nfin=10
Nldd12 mirror mirror ldd_s VDD pmos_slvt l=40n nfin=10
Nldd13 mirror mirror ldd_s VDD pmos_slvt l=40n nfin=10
Nldd14 mirror mirror ldd_s VDD pmos_slvt l=40n nfin=10
Nldd15 mirror mirror ldd_s VDD pmos_slvt l=40n nfin=10
Nldo1 ea_out mirror ldo_s VDD pmos_slvt l=40n nfin=10
Nldo2 ea_out mirror ldo_s VDD pmos_slvt l=40n nfin=10
Nldo3 ea_out mirror ldo_s VDD pmos_slvt l=40n nfin=10
Nldo4 ea_out mirror ldo_s VDD pmos_slvt l=40n nfin=10
Nldo5 ea_out mirror ldo_s VDD pmos_slvt l=40n nfin=10
Nldo6 ea_out mirror ldo_s VDD pmos_slvt l=40n nfin=10
Nldo7 ea_out mirror ldo_s VDD pmos_slvt l=40n nfin=10
Nldo8 ea_out mirror ldo_s VDD pmos_slvt l=40n nfin=10
Nldo9 ea_out mirror ldo_s VDD pmos_slvt l=40n nfin=10
Nldo10 ea_out mirror ldo_s VDD pmos_slvt l=40n nfin=10
Nldo11 ea_out mirror ldo_s VDD pmos_slvt l=40n nfin=10
Nldo12 ea_out mirror ldo_s VDD pmos_slvt l=40n nfin=10
Nldo13 ea_out mirror ldo_s VDD pmos_slvt l=40n nfin=10
Nldo14 ea_out mirror ldo_s VDD pmos_slvt l=40n nfin=10
Nldo15 ea_out mirror ldo_s VDD pmos_slvt l=40n nfin=10
Rldd VDD ldd_s {400*rfac}
Rldo VDD ldo_s {400*rfac}
* lag-lead, gain 11 to 37 at dc and 2 to 3 at 100 MHz
* Return it to VDD so that ea_out, and the VSG of Ndrive, follow the supply. Rlag is
* low because Ndrive also carries part of the scaler's current, and its gm would
* otherwise put the loop's crossover past 3 GHz at ff.
Rlag ea_out lag {1.2k*rfac}
Clag lag VDD {20p*cfac}
Neaoff ea_out pd_n VDD VDD pmos_lvt l=20n nfin=2

* transconductor and mirror chain to the pass gate
* l=20n keeps ea_out light, so its pole stays above the loop's unity-gain frequency.
* 500 fins in 10 instances for matching: 0.03 to 0.3 mA of load share plus 0.2 to
* 0.4 mA of the scaler's current, so Ndrive stays in weak inversion for gm and the
* amplifier balances near the middle of the load range.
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
* The chain's devices are parallel instances too, so that mismatch leaves the
* ratios M and K, and the pass device's share of the loop gain, near nominal.
Ndiode1 drive drive VSS VSS nmos_lvt l=40n nfin=12
Ndiode2 drive drive VSS VSS nmos_lvt l=40n nfin=12
Ndiode3 drive drive VSS VSS nmos_lvt l=40n nfin=12
Ndiode4 drive drive VSS VSS nmos_lvt l=40n nfin=12
Ndiode5 drive drive VSS VSS nmos_lvt l=40n nfin=12
* M = 4
Nmirror1 gate drive VSS VSS nmos_lvt l=40n nfin=12
Nmirror2 gate drive VSS VSS nmos_lvt l=40n nfin=12
Nmirror3 gate drive VSS VSS nmos_lvt l=40n nfin=12
Nmirror4 gate drive VSS VSS nmos_lvt l=40n nfin=12
Nmirror5 gate drive VSS VSS nmos_lvt l=40n nfin=12
Nmirror6 gate drive VSS VSS nmos_lvt l=40n nfin=12
Nmirror7 gate drive VSS VSS nmos_lvt l=40n nfin=12
Nmirror8 gate drive VSS VSS nmos_lvt l=40n nfin=12
Nmirror9 gate drive VSS VSS nmos_lvt l=40n nfin=12
Nmirror10 gate drive VSS VSS nmos_lvt l=40n nfin=12
Nmirror11 gate drive VSS VSS nmos_lvt l=40n nfin=12
Nmirror12 gate drive VSS VSS nmos_lvt l=40n nfin=12
Nmirror13 gate drive VSS VSS nmos_lvt l=40n nfin=12
Nmirror14 gate drive VSS VSS nmos_lvt l=40n nfin=12
Nmirror15 gate drive VSS VSS nmos_lvt l=40n nfin=12
Nmirror16 gate drive VSS VSS nmos_lvt l=40n nfin=12
Nmirror17 gate drive VSS VSS nmos_lvt l=40n nfin=12
Nmirror18 gate drive VSS VSS nmos_lvt l=40n nfin=12
Nmirror19 gate drive VSS VSS nmos_lvt l=40n nfin=12
Nmirror20 gate drive VSS VSS nmos_lvt l=40n nfin=12
* K = 5, the diode holds the pass gate to VDD at every frequency
Ngdiode1 gate gate VDD VDD pmos_lvt l=20n nfin=100
Ngdiode2 gate gate VDD VDD pmos_lvt l=20n nfin=100
Ngdiode3 gate gate VDD VDD pmos_lvt l=20n nfin=100
Ngdiode4 gate gate VDD VDD pmos_lvt l=20n nfin=100
Ngdiode5 gate gate VDD VDD pmos_lvt l=20n nfin=100
Ngdiode6 gate gate VDD VDD pmos_lvt l=20n nfin=100
Ngdiode7 gate gate VDD VDD pmos_lvt l=20n nfin=100
Ngdiode8 gate gate VDD VDD pmos_lvt l=20n nfin=100
Ngdiode9 gate gate VDD VDD pmos_lvt l=20n nfin=100
Ngdiode10 gate gate VDD VDD pmos_lvt l=20n nfin=100
* 5000 fins: 0.8 uA a fin at 4 mA, gds/ID 1.1 to 1.7 per volt at 142 mV
Npass1 VREG gate VDD VDD pmos_lvt l=20n nfin=500
Npass2 VREG gate VDD VDD pmos_lvt l=20n nfin=500
Npass3 VREG gate VDD VDD pmos_lvt l=20n nfin=500
Npass4 VREG gate VDD VDD pmos_lvt l=20n nfin=500
Npass5 VREG gate VDD VDD pmos_lvt l=20n nfin=500
Npass6 VREG gate VDD VDD pmos_lvt l=20n nfin=500
Npass7 VREG gate VDD VDD pmos_lvt l=20n nfin=500
Npass8 VREG gate VDD VDD pmos_lvt l=20n nfin=500
Npass9 VREG gate VDD VDD pmos_lvt l=20n nfin=500
Npass10 VREG gate VDD VDD pmos_lvt l=20n nfin=500
Ngoff gate pd_n VDD VDD pmos_lvt l=20n nfin=4

* impedance scaler
* C0 current is mirrored by 8 into the drive node and by 20 more onto VREG (N = 160,
* N*C0 = 40 pF). The diode carries 70 to 120 uA, so C0's corner lies above the
* loop's crossover at every corner and load.
Cscale sense scale {0.25p*cfac}
* l=20n: keeps the scale node light, so the diode's gm and not its gate load sets
* C0's corner. 4 and 16 instances, so the ratio holds under mismatch.
Nsdiode1 scale scale VSS VSS nmos_lvt l=20n nfin=30
Nsdiode2 scale scale VSS VSS nmos_lvt l=20n nfin=30
Nsdiode3 scale scale VSS VSS nmos_lvt l=20n nfin=30
Nsdiode4 scale scale VSS VSS nmos_lvt l=20n nfin=30
Nsmirror1 drive scale VSS VSS nmos_lvt l=20n nfin=60
Nsmirror2 drive scale VSS VSS nmos_lvt l=20n nfin=60
Nsmirror3 drive scale VSS VSS nmos_lvt l=20n nfin=60
Nsmirror4 drive scale VSS VSS nmos_lvt l=20n nfin=60
Nsmirror5 drive scale VSS VSS nmos_lvt l=20n nfin=60
Nsmirror6 drive scale VSS VSS nmos_lvt l=20n nfin=60
Nsmirror7 drive scale VSS VSS nmos_lvt l=20n nfin=60
Nsmirror8 drive scale VSS VSS nmos_lvt l=20n nfin=60
Nsmirror9 drive scale VSS VSS nmos_lvt l=20n nfin=60
Nsmirror10 drive scale VSS VSS nmos_lvt l=20n nfin=60
Nsmirror11 drive scale VSS VSS nmos_lvt l=20n nfin=60
Nsmirror12 drive scale VSS VSS nmos_lvt l=20n nfin=60
Nsmirror13 drive scale VSS VSS nmos_lvt l=20n nfin=60
Nsmirror14 drive scale VSS VSS nmos_lvt l=20n nfin=60
Nsmirror15 drive scale VSS VSS nmos_lvt l=20n nfin=60
Nsmirror16 drive scale VSS VSS nmos_lvt l=20n nfin=60
Nsoff scale PD VSS VSS nmos_lvt l=20n nfin=2

* scaler bias from the constant-gm reference
* The sources' gate is filtered to VDD, because bias_p alone lags VDD at 100 MHz
* under its gate load, and that VSG ripple reached the scale node at 67 uA/V.
Rsgate bias_p sgate {100k*rfac}
Csgate sgate VDD {1p*cfac}
* 5.2 times the reference in 8 instances, degenerated like the reference, and
* cascoded, so that VDD reaches the scale node only through the cascode. Less
* current put C0's corner under the crossover at ss_cold and 4 to 5 mA.
Nsbias1 sbias_d sgate sbias_s VDD pmos_slvt l=40n nfin=13
Nsbias2 sbias_d sgate sbias_s VDD pmos_slvt l=40n nfin=13
Nsbias3 sbias_d sgate sbias_s VDD pmos_slvt l=40n nfin=13
Nsbias4 sbias_d sgate sbias_s VDD pmos_slvt l=40n nfin=13
Nsbias5 sbias_d sgate sbias_s VDD pmos_slvt l=40n nfin=13
Nsbias6 sbias_d sgate sbias_s VDD pmos_slvt l=40n nfin=13
Nsbias7 sbias_d sgate sbias_s VDD pmos_slvt l=40n nfin=13
Nsbias8 sbias_d sgate sbias_s VDD pmos_slvt l=40n nfin=13
Rsbias VDD sbias_s {577*rfac}
Nsbcas scale casc sbias_d VDD pmos_slvt l=20n nfin=104
* About 30 % of the scaler's mirror current is sourced into the drive node, so the
* transconductor carries less and the crossover falls. Ndrive carries the rest, a
* difference of two mirrored currents, and Ndrive's gm sets the loop's admittance
* at 100 MHz. With half sourced, one mismatch seed cut Ndrive's current by 60 %
* and the rejection at ss to 27 dB.
Ndsrc1 dsrc_d sgate dsrc_s VDD pmos_slvt l=40n nfin=26
Ndsrc2 dsrc_d sgate dsrc_s VDD pmos_slvt l=40n nfin=26
Ndsrc3 dsrc_d sgate dsrc_s VDD pmos_slvt l=40n nfin=26
Ndsrc4 dsrc_d sgate dsrc_s VDD pmos_slvt l=40n nfin=26
Ndsrc5 dsrc_d sgate dsrc_s VDD pmos_slvt l=40n nfin=26
Ndsrc6 dsrc_d sgate dsrc_s VDD pmos_slvt l=40n nfin=26
Ndsrc7 dsrc_d sgate dsrc_s VDD pmos_slvt l=40n nfin=26
Ndsrc8 dsrc_d sgate dsrc_s VDD pmos_slvt l=40n nfin=26
Ndsrc9 dsrc_d sgate dsrc_s VDD pmos_slvt l=40n nfin=26
Ndsrc10 dsrc_d sgate dsrc_s VDD pmos_slvt l=40n nfin=26
Ndsrc11 dsrc_d sgate dsrc_s VDD pmos_slvt l=40n nfin=26
Ndsrc12 dsrc_d sgate dsrc_s VDD pmos_slvt l=40n nfin=26
Rdsrc VDD dsrc_s {288*rfac}
Ndscas drive casc dsrc_d VDD pmos_slvt l=20n nfin=312
* cascode gate, 0.37 to 0.44 V below VDD
* The dense 1-fin diode puts the gate low enough that each source keeps 0.1 V or
* more across it, and high enough that the drive node's cascode keeps 80 mV at ss
* and 5 mA, where the drive node sits highest.
Ncasn casc bias VSS VSS nmos_lvt l=40n nfin=10
Ncasp casc casc cas_s VDD pmos_slvt l=40n nfin=1
Rcas VDD cas_s {6k*rfac}
Ccas casc VDD {0.5p*cfac}

* output decoupling, MOS capacitor, 5500 um2
* Sized for 45 deg of phase margin with C0 in place, 45.6 deg at ff and 0.5 mA,
* where the margin is least. Without C0 the same 45 deg needs about 89 pF.
Cdecap VREG VSS {55p*cfac}

* rise comparator, VREG within 5 % of the unfiltered divider's target
* 4 fins, 1.5 to 4.5 uA: speed is not needed
Nctail ctail bias VSS VSS nmos_lvt l=40n nfin=4
* Under PD the tail is off and the pair's sources would float, and the operating
* point with PD high failed at tt and ff with them
Nctpd ctail PD VSS VSS nmos_lvt l=20n nfin=1
* 16 instances a side of the pair and 8 of the loads, each load side degenerated by
* 40 k, so the 20 mV per-device offsets average to under 10 mV at the input. The
* threshold must stay under the settled VREG at every seed.
Nc_th1 cmirror rise ctail VSS nmos_lvt l=40n nfin=1
Nc_th2 cmirror rise ctail VSS nmos_lvt l=40n nfin=1
Nc_th3 cmirror rise ctail VSS nmos_lvt l=40n nfin=1
Nc_th4 cmirror rise ctail VSS nmos_lvt l=40n nfin=1
Nc_th5 cmirror rise ctail VSS nmos_lvt l=40n nfin=1
Nc_th6 cmirror rise ctail VSS nmos_lvt l=40n nfin=1
Nc_th7 cmirror rise ctail VSS nmos_lvt l=40n nfin=1
Nc_th8 cmirror rise ctail VSS nmos_lvt l=40n nfin=1
Nc_th9 cmirror rise ctail VSS nmos_lvt l=40n nfin=1
Nc_th10 cmirror rise ctail VSS nmos_lvt l=40n nfin=1
Nc_th11 cmirror rise ctail VSS nmos_lvt l=40n nfin=1
Nc_th12 cmirror rise ctail VSS nmos_lvt l=40n nfin=1
Nc_th13 cmirror rise ctail VSS nmos_lvt l=40n nfin=1
Nc_th14 cmirror rise ctail VSS nmos_lvt l=40n nfin=1
Nc_th15 cmirror rise ctail VSS nmos_lvt l=40n nfin=1
Nc_th16 cmirror rise ctail VSS nmos_lvt l=40n nfin=1
Nc_sense1 low sense ctail VSS nmos_lvt l=40n nfin=1
Nc_sense2 low sense ctail VSS nmos_lvt l=40n nfin=1
Nc_sense3 low sense ctail VSS nmos_lvt l=40n nfin=1
Nc_sense4 low sense ctail VSS nmos_lvt l=40n nfin=1
Nc_sense5 low sense ctail VSS nmos_lvt l=40n nfin=1
Nc_sense6 low sense ctail VSS nmos_lvt l=40n nfin=1
Nc_sense7 low sense ctail VSS nmos_lvt l=40n nfin=1
Nc_sense8 low sense ctail VSS nmos_lvt l=40n nfin=1
Nc_sense9 low sense ctail VSS nmos_lvt l=40n nfin=1
Nc_sense10 low sense ctail VSS nmos_lvt l=40n nfin=1
Nc_sense11 low sense ctail VSS nmos_lvt l=40n nfin=1
Nc_sense12 low sense ctail VSS nmos_lvt l=40n nfin=1
Nc_sense13 low sense ctail VSS nmos_lvt l=40n nfin=1
Nc_sense14 low sense ctail VSS nmos_lvt l=40n nfin=1
Nc_sense15 low sense ctail VSS nmos_lvt l=40n nfin=1
Nc_sense16 low sense ctail VSS nmos_lvt l=40n nfin=1
Rcdeg1 VDD cdeg1 {40k*rfac}
Rcdeg2 VDD cdeg2 {40k*rfac}
* slvt loads: leave the pair room above the tail at 0.665 V
Ncld1 cmirror cmirror cdeg1 VDD pmos_slvt l=40n nfin=1
Ncld2 cmirror cmirror cdeg1 VDD pmos_slvt l=40n nfin=1
Ncld3 cmirror cmirror cdeg1 VDD pmos_slvt l=40n nfin=1
Ncld4 cmirror cmirror cdeg1 VDD pmos_slvt l=40n nfin=1
Ncld5 cmirror cmirror cdeg1 VDD pmos_slvt l=40n nfin=1
Ncld6 cmirror cmirror cdeg1 VDD pmos_slvt l=40n nfin=1
Ncld7 cmirror cmirror cdeg1 VDD pmos_slvt l=40n nfin=1
Ncld8 cmirror cmirror cdeg1 VDD pmos_slvt l=40n nfin=1
Ncldo1 low cmirror cdeg2 VDD pmos_slvt l=40n nfin=1
Ncldo2 low cmirror cdeg2 VDD pmos_slvt l=40n nfin=1
Ncldo3 low cmirror cdeg2 VDD pmos_slvt l=40n nfin=1
Ncldo4 low cmirror cdeg2 VDD pmos_slvt l=40n nfin=1
Ncldo5 low cmirror cdeg2 VDD pmos_slvt l=40n nfin=1
Ncldo6 low cmirror cdeg2 VDD pmos_slvt l=40n nfin=1
Ncldo7 low cmirror cdeg2 VDD pmos_slvt l=40n nfin=1
Ncldo8 low cmirror cdeg2 VDD pmos_slvt l=40n nfin=1
* Restore the output to the rails, because its low level is the tail node at about
* 0.3 V. The resistor holds the output low while the comparator has no bias.
Nrisep rise_ok low VDD VDD pmos_lvt l=20n nfin=1
Rrise_ok rise_ok VSS {1meg*rfac}
* The rise condition counts only while HOLD is high.
Nrisehold rise_ok HOLD VDD VDD pmos_lvt l=20n nfin=1

* brown-out comparator, VREG against the filtered reference less about 80 mV (85 %)
* rvt against lvt sets 67 mV at every corner and 12 against 8 instances about 14 mV
* more. The reference holds the settled divider's target once HOLD has dropped, so a
* supply step moves both inputs together.
Nbtail btail bias VSS VSS nmos_lvt l=40n nfin=4
Nbtpd btail PD VSS VSS nmos_lvt l=20n nfin=1
Nb_ref1 bmirror ref btail VSS nmos_rvt l=40n nfin=1
Nb_ref2 bmirror ref btail VSS nmos_rvt l=40n nfin=1
Nb_ref3 bmirror ref btail VSS nmos_rvt l=40n nfin=1
Nb_ref4 bmirror ref btail VSS nmos_rvt l=40n nfin=1
Nb_ref5 bmirror ref btail VSS nmos_rvt l=40n nfin=1
Nb_ref6 bmirror ref btail VSS nmos_rvt l=40n nfin=1
Nb_ref7 bmirror ref btail VSS nmos_rvt l=40n nfin=1
Nb_ref8 bmirror ref btail VSS nmos_rvt l=40n nfin=1
Nb_sense1 blow sense btail VSS nmos_lvt l=40n nfin=1
Nb_sense2 blow sense btail VSS nmos_lvt l=40n nfin=1
Nb_sense3 blow sense btail VSS nmos_lvt l=40n nfin=1
Nb_sense4 blow sense btail VSS nmos_lvt l=40n nfin=1
Nb_sense5 blow sense btail VSS nmos_lvt l=40n nfin=1
Nb_sense6 blow sense btail VSS nmos_lvt l=40n nfin=1
Nb_sense7 blow sense btail VSS nmos_lvt l=40n nfin=1
Nb_sense8 blow sense btail VSS nmos_lvt l=40n nfin=1
Nb_sense9 blow sense btail VSS nmos_lvt l=40n nfin=1
Nb_sense10 blow sense btail VSS nmos_lvt l=40n nfin=1
Nb_sense11 blow sense btail VSS nmos_lvt l=40n nfin=1
Nb_sense12 blow sense btail VSS nmos_lvt l=40n nfin=1
Rbdeg1 VDD bdeg1 {40k*rfac}
Rbdeg2 VDD bdeg2 {40k*rfac}
Nbld1 bmirror bmirror bdeg1 VDD pmos_slvt l=40n nfin=1
Nbld2 bmirror bmirror bdeg1 VDD pmos_slvt l=40n nfin=1
Nbld3 bmirror bmirror bdeg1 VDD pmos_slvt l=40n nfin=1
Nbld4 bmirror bmirror bdeg1 VDD pmos_slvt l=40n nfin=1
Nbldo1 blow bmirror bdeg2 VDD pmos_slvt l=40n nfin=1
Nbldo2 blow bmirror bdeg2 VDD pmos_slvt l=40n nfin=1
Nbldo3 blow bmirror bdeg2 VDD pmos_slvt l=40n nfin=1
Nbldo4 blow bmirror bdeg2 VDD pmos_slvt l=40n nfin=1
Nbrownp brown_ok blow VDD VDD pmos_lvt l=20n nfin=1
Rbrown_ok brown_ok VSS {1meg*rfac}

* lockout tap select, lock_r while HOLD is high, lock_f once it is low
* HOLD, not VREG_OK, selects the brown-out levels, so the cell has no latch of its
* own. A latch through VREG_OK made the operating point fail at tt and ff.
Nholdp hold_n HOLD VDD VDD pmos_lvt l=20n nfin=1
Nholdn hold_n HOLD VSS VSS nmos_lvt l=20n nfin=1
Nlkr lock HOLD lock_r VSS nmos_lvt l=20n nfin=2
Nlkf lock hold_n lock_f VSS nmos_lvt l=20n nfin=2

* supply lockout, lock against bias, so VDD against bias over 0.478 (rising) or 0.496
* The taps and bias meet at about 0.26 V, so the comparator is a mirror against an
* nmos_lvt l=40n copy of the reference diode, with no tail. 8 and 4 instances a side,
* degenerated by 10 k: the VDD offset stays under 25 mV sigma.
Nla1 vdd_ok bias VSS VSS nmos_lvt l=40n nfin=1
Nla2 vdd_ok bias VSS VSS nmos_lvt l=40n nfin=1
Nla3 vdd_ok bias VSS VSS nmos_lvt l=40n nfin=1
Nla4 vdd_ok bias VSS VSS nmos_lvt l=40n nfin=1
Nla5 vdd_ok bias VSS VSS nmos_lvt l=40n nfin=1
Nla6 vdd_ok bias VSS VSS nmos_lvt l=40n nfin=1
Nla7 vdd_ok bias VSS VSS nmos_lvt l=40n nfin=1
Nla8 vdd_ok bias VSS VSS nmos_lvt l=40n nfin=1
Nlb1 lmirror lock VSS VSS nmos_lvt l=40n nfin=1
Nlb2 lmirror lock VSS VSS nmos_lvt l=40n nfin=1
Nlb3 lmirror lock VSS VSS nmos_lvt l=40n nfin=1
Nlb4 lmirror lock VSS VSS nmos_lvt l=40n nfin=1
Nlb5 lmirror lock VSS VSS nmos_lvt l=40n nfin=1
Nlb6 lmirror lock VSS VSS nmos_lvt l=40n nfin=1
Nlb7 lmirror lock VSS VSS nmos_lvt l=40n nfin=1
Nlb8 lmirror lock VSS VSS nmos_lvt l=40n nfin=1
Rldeg1 VDD ldeg1 {10k*rfac}
Rldeg2 VDD ldeg2 {10k*rfac}
Nlld1 lmirror lmirror ldeg1 VDD pmos_slvt l=40n nfin=2
Nlld2 lmirror lmirror ldeg1 VDD pmos_slvt l=40n nfin=2
Nlld3 lmirror lmirror ldeg1 VDD pmos_slvt l=40n nfin=2
Nlld4 lmirror lmirror ldeg1 VDD pmos_slvt l=40n nfin=2
Nllo1 vdd_ok lmirror ldeg2 VDD pmos_slvt l=40n nfin=2
Nllo2 vdd_ok lmirror ldeg2 VDD pmos_slvt l=40n nfin=2
Nllo3 vdd_ok lmirror ldeg2 VDD pmos_slvt l=40n nfin=2
Nllo4 vdd_ok lmirror ldeg2 VDD pmos_slvt l=40n nfin=2
Nvlowp vdd_low vdd_ok VDD VDD pmos_lvt l=20n nfin=1
Nvlown vdd_low vdd_ok VSS VSS nmos_lvt l=20n nfin=1

* all conditions
* A NAND of three, so that every stack node is tied in the operating point
Nnokp1 nok vdd_ok VDD VDD pmos_lvt l=20n nfin=2
Nnokp2 nok brown_ok VDD VDD pmos_lvt l=20n nfin=2
Nnokp3 nok rise_ok VDD VDD pmos_lvt l=20n nfin=2
Nnokn1 nok vdd_ok nok_s1 VSS nmos_lvt l=20n nfin=2
Nnokn2 nok_s1 brown_ok nok_s2 VSS nmos_lvt l=20n nfin=2
Nnokn3 nok_s2 rise_ok VSS VSS nmos_lvt l=20n nfin=2
Nbothp both nok VDD VDD pmos_lvt l=20n nfin=2
Nbothn both nok VSS VSS nmos_lvt l=20n nfin=2

* qualification, 100 ns rise, immediate fall
Rqual both qual {290k*rfac}
Cqual qual VSS {0.5p*cfac}
Nqdis qual nok VSS VSS nmos_lvt l=20n nfin=2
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
Cw5 ref VSS {cwire}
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
Cw27 ref_pd VSS {cwire}
Cw28 ref_pm VSS {cwire}
Cw29 tref VSS {cwire}
Cw30 tref_s VSS {cwire}
Cw31 tdiode_s VSS {cwire}
Cw32 tail_s VSS {cwire}
Cw33 ldd_s VSS {cwire}
Cw34 ldo_s VSS {cwire}
Cw35 sgate VSS {cwire}
Cw36 sbias_s VSS {cwire}
Cw37 sbias_d VSS {cwire}
Cw38 dsrc_s VSS {cwire}
Cw39 dsrc_d VSS {cwire}
Cw40 casc VSS {cwire}
Cw41 cas_s VSS {cwire}
Cw21 ctail VSS {cwire}
Cw22 cmirror VSS {cwire}
Cw23 low VSS {cwire}
Cw24 qual VSS {cwire}
Cw25 ok_n VSS {cwire}
Cw26 VREG_OK VSS {cwire}
Cw4 rise VSS {cwire}
Cw6 rise_ok VSS {cwire}
Cw7 release VSS {cwire}
Cwrel1 rel_s1 VSS {cwire}
Cwrel2 rel_s2 VSS {cwire}
Cwlockf lock_f VSS {cwire}
Cwlockr lock_r VSS {cwire}
Cwholdn hold_n VSS {cwire}
Cwcdeg1 cdeg1 VSS {cwire}
Cwcdeg2 cdeg2 VSS {cwire}
Cwbtail btail VSS {cwire}
Cwbmirror bmirror VSS {cwire}
Cwblow blow VSS {cwire}
Cwbdeg1 bdeg1 VSS {cwire}
Cwbdeg2 bdeg2 VSS {cwire}
Cwbrownok brown_ok VSS {cwire}
Cwlock lock VSS {cwire}
Cwlmirror lmirror VSS {cwire}
Cwldeg1 ldeg1 VSS {cwire}
Cwldeg2 ldeg2 VSS {cwire}
Cwvddok vdd_ok VSS {cwire}
Cwvddlow vdd_low VSS {cwire}
Cwnok nok VSS {cwire}
Cwnoks1 nok_s1 VSS {cwire}
Cwnoks2 nok_s2 VSS {cwire}
Cwboth both VSS {cwire}
.ends regulator
