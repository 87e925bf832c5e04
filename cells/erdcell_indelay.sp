* erdcell input delay
.subckt erdcell_indelay A Y VDD VSS
* starved first stage, so an input that changes just after the CLK edge
* reaches its latch after HOLD has closed it
XN1 AB A N1 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.0435p as=0.0225p pd=0.88u ps=0.45u $ stacks, longer L would leak more
XN2 N1 A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.0225p as=0.0435p pd=0.45u ps=0.88u
XP1 AB A P1 VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.0435p as=0.0225p pd=0.88u ps=0.45u
XP2 P1 A VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.0225p as=0.0435p pd=0.45u ps=0.88u
XN3 Y AB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XP3 Y AB VDD VDD sg13_lv_pmos w=0.5u l=0.4u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ long L, off while the input idles low
.ends erdcell_indelay
