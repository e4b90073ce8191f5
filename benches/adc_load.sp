* ADC sampling load

* Eight sampling switches on one clock phase, with 40 fF of route
* The source and drain of each switch sit at the 0.35 V input common mode behind the
* input network's 50 ohm, so the gate charge flows through it as in the ADC.
.subckt adc_load IN VSS
Vcm cm VSS 0.35
N1 s1 IN d1 VSS nmos_lvt l=20n nfin=32
N2 s2 IN d2 VSS nmos_lvt l=20n nfin=32
N3 s3 IN d3 VSS nmos_lvt l=20n nfin=32
N4 s4 IN d4 VSS nmos_lvt l=20n nfin=32
N5 s5 IN d5 VSS nmos_lvt l=20n nfin=32
N6 s6 IN d6 VSS nmos_lvt l=20n nfin=32
N7 s7 IN d7 VSS nmos_lvt l=20n nfin=32
N8 s8 IN d8 VSS nmos_lvt l=20n nfin=32
Rs1 s1 cm {50*rfac}
Rs2 s2 cm {50*rfac}
Rs3 s3 cm {50*rfac}
Rs4 s4 cm {50*rfac}
Rs5 s5 cm {50*rfac}
Rs6 s6 cm {50*rfac}
Rs7 s7 cm {50*rfac}
Rs8 s8 cm {50*rfac}
Rd1 d1 cm {50*rfac}
Rd2 d2 cm {50*rfac}
Rd3 d3 cm {50*rfac}
Rd4 d4 cm {50*rfac}
Rd5 d5 cm {50*rfac}
Rd6 d6 cm {50*rfac}
Rd7 d7 cm {50*rfac}
Rd8 d8 cm {50*rfac}
Croute IN VSS {40f*cfac}
.ends
