* erdcell write driver
.subckt erdcell_writedriver D HOLD WR_EN WBL WBLB VDD VSS
* local complements of HOLD and WR_EN
XHN1 HOLDB HOLD HN VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.0435p pd=1.18u ps=0.59u $ stacked, it is off while the macro idles
XHN2 HN HOLD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.0435p as=0.087p pd=0.59u ps=1.18u
XHP HOLDB HOLD VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XEN1 WR_ENB WR_EN EN VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.0435p pd=1.18u ps=0.59u
XEN2 EN WR_EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.0435p as=0.087p pd=0.59u ps=1.18u
XEP WR_ENB WR_EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u

* data latch, open while HOLD is low, DATAB is its storage node
XIP1 IP D VDD VDD sg13_lv_pmos w=0.3u l=0.2u ad=0.0435p as=0.087p pd=0.59u ps=1.18u
XIP2 DATAB HOLD IP VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.0435p pd=1.18u ps=0.59u
XIN2 DATAB HOLDB IN VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.058p as=0.029p pd=0.98u ps=0.49u
XIN1 IN D VSS VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.029p as=0.058p pd=0.49u ps=0.98u
XFP1 FP DATA VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.0225p as=0.0435p pd=0.45u ps=0.88u $ clocked feedback, it only holds DATAB while HOLD is high
XFP2 DATAB HOLDB FP VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.0435p as=0.0225p pd=0.88u ps=0.45u
XFN2 DATAB HOLD FN VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.0435p as=0.0225p pd=0.88u ps=0.45u
XFN1 FN DATA VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.0225p as=0.0435p pd=0.45u ps=0.88u
XDN DATA DATAB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XDP DATA DATAB VDD VDD sg13_lv_pmos w=0.3u l=0.3u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ long L, it is off while DATA idles low

* WBL low for a 0 and high for a 1, released while WR_EN is low
XLN1 WBL WR_EN NL VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.145p pd=2.58u ps=1.29u $ must beat the cell pull-up at sf_hot
XLN2 NL DATAB VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.145p as=0.29p pd=1.29u ps=2.58u
XLP1 WBL WR_ENB PL VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.145p pd=2.58u ps=1.29u
XLP2 PL DATAB VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.145p as=0.29p pd=1.29u ps=2.58u

* WBLB, the mirror
XRN1 WBLB WR_EN NR VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.145p pd=2.58u ps=1.29u
XRN2 NR DATA VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.145p as=0.29p pd=1.29u ps=2.58u
XRP1 WBLB WR_ENB PR VDD sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.145p pd=2.58u ps=1.29u
XRP2 PR DATA VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.145p as=0.29p pd=1.29u ps=2.58u

* own segment of HOLD and WR_EN, a 2.5 um column pitch on Metal3
XCHOLD HOLD VSS cparasitic c=0.6f
XCWR WR_EN VSS cparasitic c=0.6f
.ends erdcell_writedriver
