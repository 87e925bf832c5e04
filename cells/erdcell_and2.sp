* erdcell AND2 gate
.subckt erdcell_and2 A B Y VDD VSS
* nand
XN1 YN A N1 VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.174p as=0.087p pd=1.78u ps=0.89u
XN2 N1 B VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.087p as=0.174p pd=0.89u ps=1.78u
XP1 YN A VDD VDD sg13_lv_pmos w=0.4u l=0.13u ad=0.116p as=0.116p pd=1.38u ps=1.38u
XP2 YN B VDD VDD sg13_lv_pmos w=0.4u l=0.13u ad=0.116p as=0.116p pd=1.38u ps=1.38u

* output stage, drives up to 16 row gates
XON Y YN VSS VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.232p as=0.232p pd=2.18u ps=2.18u
XOP Y YN VDD VDD sg13_lv_pmos w=1.2u l=0.15u ad=0.348p as=0.348p pd=2.98u ps=2.98u
.ends erdcell_and2
