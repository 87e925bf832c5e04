* erdcell wordline driver
.subckt erdcell_wldriver SEL0 SEL1 EN WL VDD VSS
* row select
XN1 WLN SEL0 N1 VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.174p as=0.087p pd=1.78u ps=0.89u
XN2 N1 SEL1 N2 VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.087p as=0.087p pd=0.89u ps=0.89u
XN3 N2 EN VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.087p as=0.174p pd=0.89u ps=1.78u $ enable at the bottom, the stack is off between cycles
XP1 WLN SEL0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XP2 WLN SEL1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XP3 WLN EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u

* line driver for 16 cells and the wire
XDN WL WLN VSS VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.232p as=0.232p pd=2.18u ps=2.18u
XDP WL WLN VDD VDD sg13_lv_pmos w=1.2u l=0.2u ad=0.348p as=0.348p pd=2.98u ps=2.98u $ long L, it leaks while the line idles low
.ends erdcell_wldriver
