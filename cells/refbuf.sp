* Reference input buffer

.subckt refbuf REF_IN FREF VDD VSS

* first stage sees the 100 ps pad edge
* 2 fins: light load on the pad, a taper of 3 into the output stage
Np1 mid REF_IN VDD VDD pmos_lvt l=20n nfin=2
Nn1 mid REF_IN VSS VSS nmos_lvt l=20n nfin=2

* output stage
* 6 fins: under 13 ps edge into the TDC tree and the retimer at every corner
Np2 FREF mid VDD VDD pmos_lvt l=20n nfin=6
Nn2 FREF mid VSS VSS nmos_lvt l=20n nfin=6

* wire load
C1 mid VSS {cwire}
C2 FREF VSS {cwire}
.ends
