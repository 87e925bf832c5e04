* erdcell wordline driver
.subckt erdcell_wldriver SEL0 SEL1 EN ENB WL VDD VSS
* row select, settled before the CLK edge
XN1 WLN SEL0 N1 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.0435p pd=1.18u ps=0.59u
XN2 N1 SEL1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.0435p as=0.087p pd=0.59u ps=1.18u
XP1 WLN SEL0 VDD VDD sg13_lv_pmos w=0.3u l=0.3u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XP2 WLN SEL1 VDD VDD sg13_lv_pmos w=0.3u l=0.3u ad=0.087p as=0.087p pd=1.18u ps=1.18u

* line driver for 16 cells and the wire
* The PMOS source is the port enable, so an idle line has no driver leaking into it.
XDP WL WLN EN VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.348p as=0.348p pd=2.98u ps=2.98u
XDN WL WLN VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
XCN WL ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ pulls the selected line below the PMOS threshold after EN falls
.ends erdcell_wldriver
