* erdcell AND2 gate
.subckt erdcell_and2 A B Y VDD VSS
* nand
XN1 YN A N1 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.0435p pd=1.18u ps=0.59u
XN2 N1 B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.0435p as=0.087p pd=0.59u ps=1.18u
XP1 YN A VDD VDD sg13_lv_pmos w=0.3u l=0.3u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XP2 YN B VDD VDD sg13_lv_pmos w=0.3u l=0.3u ad=0.087p as=0.087p pd=1.18u ps=1.18u

* output stage for 8 row gates
* Long L and small widths, because the predecoded address settles while CLK is low.
XON Y YN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XOP Y YN VDD VDD sg13_lv_pmos w=0.6u l=0.3u ad=0.174p as=0.174p pd=1.78u ps=1.78u
.ends erdcell_and2
