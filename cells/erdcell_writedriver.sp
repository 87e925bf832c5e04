* erdcell write driver
.subckt erdcell_writedriver DATA WR_EN WBL WBLB VDD VSS
* data complement
XDN DATAB DATA VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XDP DATAB DATA VDD VDD sg13_lv_pmos w=0.5u l=0.2u ad=0.145p as=0.145p pd=1.58u ps=1.58u

* WBL low when writing a 0
XLN1 WBL WR_EN NL VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.435p as=0.218p pd=3.58u ps=1.79u $ wide stack, must beat the cell pull-up at sf_hot
XLN2 NL DATAB VSS VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.218p as=0.435p pd=1.79u ps=3.58u
XLP1 WBL WR_EN VDD VDD sg13_lv_pmos w=0.6u l=0.2u ad=0.174p as=0.174p pd=1.78u ps=1.78u $ holds WBL high between writes
XLP2 WBL DATAB VDD VDD sg13_lv_pmos w=0.6u l=0.2u ad=0.174p as=0.174p pd=1.78u ps=1.78u

* WBLB low when writing a 1
XRN1 WBLB WR_EN NR VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.435p as=0.218p pd=3.58u ps=1.79u
XRN2 NR DATA VSS VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.218p as=0.435p pd=1.79u ps=3.58u
XRP1 WBLB WR_EN VDD VDD sg13_lv_pmos w=0.6u l=0.2u ad=0.174p as=0.174p pd=1.78u ps=1.78u
XRP2 WBLB DATA VDD VDD sg13_lv_pmos w=0.6u l=0.2u ad=0.174p as=0.174p pd=1.78u ps=1.78u
.ends erdcell_writedriver
