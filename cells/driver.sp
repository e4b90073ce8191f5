* ADC clock driver

* Inverter
.subckt driver_inv A Y VDD VSS nfin=1 pfin=1
Nn Y A VSS VSS nmos_lvt l=20n nfin={nfin}
Np Y A VDD VDD pmos_lvt l=20n nfin={pfin}
.ends

.subckt driver CKV DCC0 DCC1 DCC2 DCC3 CLK_P CLK_N VDD VSS

* Input stage
* 4 fins: drives the 36 fins of the trim stage
Xin CKV ckb VDD VSS driver_inv nfin=4 pfin=4

* Duty trim
* Each code bit turns on a pull-down leg and turns off a pull-up leg of the same weight,
* so a higher code shortens the high phase. Code 8 has eight fins of legs on each side,
* counting the fixed pull-up leg.
* 2 fins: the untrimmed part sets the range, about +4 to -3 % at 3 GHz
Nbn a ckb VSS VSS nmos_lvt l=20n nfin=2
Nbp a ckb VDD VDD pmos_lvt l=20n nfin=2
* 1 to 8 fins: binary legs
Ntn0 a ckb sn0 VSS nmos_lvt l=20n nfin=1
Ntn1 a ckb sn1 VSS nmos_lvt l=20n nfin=2
Ntn2 a ckb sn2 VSS nmos_lvt l=20n nfin=4
Ntn3 a ckb sn3 VSS nmos_lvt l=20n nfin=8
Nsn0 sn0 DCC0 VSS VSS nmos_lvt l=20n nfin=1
Nsn1 sn1 DCC1 VSS VSS nmos_lvt l=20n nfin=2
Nsn2 sn2 DCC2 VSS VSS nmos_lvt l=20n nfin=4
Nsn3 sn3 DCC3 VSS VSS nmos_lvt l=20n nfin=8
Ntp0 a ckb sp0 VDD pmos_lvt l=20n nfin=1
Ntp1 a ckb sp1 VDD pmos_lvt l=20n nfin=2
Ntp2 a ckb sp2 VDD pmos_lvt l=20n nfin=4
Ntp3 a ckb sp3 VDD pmos_lvt l=20n nfin=8
Nsp0 sp0 DCC0 VDD VDD pmos_lvt l=20n nfin=1
Nsp1 sp1 DCC1 VDD VDD pmos_lvt l=20n nfin=2
Nsp2 sp2 DCC2 VDD VDD pmos_lvt l=20n nfin=4
Nsp3 sp3 DCC3 VDD VDD pmos_lvt l=20n nfin=8
* 1 fin: the fixed leg that balances code 8
Ntpf a ckb spf VDD pmos_lvt l=20n nfin=1
Nspf spf VSS VDD VDD pmos_lvt l=20n nfin=1

* Splitter, an inverter against a pass gate of matched delay
* 2 fins: delay of the pass gate below
Xsp a p1 VDD VSS driver_inv nfin=2 pfin=2
* 2 fins: delay of the inverter above
Ngn a VDD n1 VSS nmos_lvt l=20n nfin=2
Ngp a VSS n1 VDD pmos_lvt l=20n nfin=2

* Phase aligners
* 1 fin: weak against the splitter
Xap1 p1 n1 VDD VSS driver_inv
Xan1 n1 p1 VDD VSS driver_inv
* 2 fins: weak against the 4-fin stage
Xap2 p2 n2 VDD VSS driver_inv nfin=2 pfin=2
Xan2 n2 p2 VDD VSS driver_inv nfin=2 pfin=2

* Output buffers
* 4 fins: taper of four
Xbp1 p1 p2 VDD VSS driver_inv nfin=4 pfin=4
Xbn1 n1 n2 VDD VSS driver_inv nfin=4 pfin=4
* 16 and 20 fins: taper of four
Xbp2 p2 p3 VDD VSS driver_inv nfin=16 pfin=20
Xbn2 n2 n3 VDD VSS driver_inv nfin=16 pfin=20
* 60 and 76 fins: 17 ps edge into the ADC load at ss
Xbp3 p3 CLK_P VDD VSS driver_inv nfin=60 pfin=76
Xbn3 n3 CLK_N VDD VSS driver_inv nfin=60 pfin=76

* Wire load
C1 ckb VSS {cwire}
C2 a VSS {cwire}
C3 sn0 VSS {cwire}
C4 sn1 VSS {cwire}
C5 sn2 VSS {cwire}
C6 sn3 VSS {cwire}
C7 sp0 VSS {cwire}
C8 sp1 VSS {cwire}
C9 sp2 VSS {cwire}
C10 sp3 VSS {cwire}
C11 spf VSS {cwire}
C12 p1 VSS {cwire}
C13 n1 VSS {cwire}
C14 p2 VSS {cwire}
C15 n2 VSS {cwire}
C16 p3 VSS {cwire}
C17 n3 VSS {cwire}
C18 CLK_P VSS {cwire}
C19 CLK_N VSS {cwire}
.ends
