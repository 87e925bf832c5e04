* erdcell row decoder
.subckt erdcell_decoder A0 A1 A2 A3 WL_EN READ WRITE
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ VDD VSS
* address complements
XI0N A0B A0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XI0P A0B A0 VDD VDD sg13_lv_pmos w=0.4u l=0.3u ad=0.116p as=0.116p pd=1.38u ps=1.38u
XI1N A1B A1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XI1P A1B A1 VDD VDD sg13_lv_pmos w=0.4u l=0.3u ad=0.116p as=0.116p pd=1.38u ps=1.38u
XI2N A2B A2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XI2P A2B A2 VDD VDD sg13_lv_pmos w=0.4u l=0.3u ad=0.116p as=0.116p pd=1.38u ps=1.38u
XI3N A3B A3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
XI3P A3B A3 VDD VDD sg13_lv_pmos w=0.4u l=0.3u ad=0.116p as=0.116p pd=1.38u ps=1.38u

* predecode A1 A0, each line feeds 8 row gates
XPA0 A1B A0B LO0 VDD VSS erdcell_and2
XPA1 A1B A0 LO1 VDD VSS erdcell_and2
XPA2 A1 A0B LO2 VDD VSS erdcell_and2
XPA3 A1 A0 LO3 VDD VSS erdcell_and2

* predecode A3 A2
XPB0 A3B A2B HI0 VDD VSS erdcell_and2
XPB1 A3B A2 HI1 VDD VSS erdcell_and2
XPB2 A3 A2B HI2 VDD VSS erdcell_and2
XPB3 A3 A2 HI3 VDD VSS erdcell_and2

* read port enable, the source of every RWL driver
XRE1N RENB WL_EN RE1 VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.145p pd=2.58u ps=1.29u
XRE2N RE1 READ VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.145p as=0.29p pd=1.29u ps=2.58u
XRE1P RENB WL_EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
XRE2P RENB READ VDD VDD sg13_lv_pmos w=0.6u l=0.3u ad=0.174p as=0.174p pd=1.78u ps=1.78u
XRE3N REN RENB VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XRE3P REN RENB VDD VDD sg13_lv_pmos w=5u l=0.2u ad=1.45p as=1.45p pd=10.58u ps=10.58u $ one RWL and 16 driver sources, L 0.2 halves its idle leakage for 2/3 of the drive

* write port enable, the source of every WWL driver
XWE1N WENB WL_EN WE1 VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.145p pd=2.58u ps=1.29u
XWE2N WE1 WRITE VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.145p as=0.29p pd=1.29u ps=2.58u
XWE1P WENB WL_EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
XWE2P WENB WRITE VDD VDD sg13_lv_pmos w=0.6u l=0.3u ad=0.174p as=0.174p pd=1.78u ps=1.78u
XWE3N WEN WENB VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XWE3P WEN WENB VDD VDD sg13_lv_pmos w=4u l=0.3u ad=1.16p as=1.16p pd=8.58u ps=8.58u

* read wordlines
XR0 LO0 HI0 REN RENB RWL0 VDD VSS erdcell_wldriver
XR1 LO1 HI0 REN RENB RWL1 VDD VSS erdcell_wldriver
XR2 LO2 HI0 REN RENB RWL2 VDD VSS erdcell_wldriver
XR3 LO3 HI0 REN RENB RWL3 VDD VSS erdcell_wldriver
XR4 LO0 HI1 REN RENB RWL4 VDD VSS erdcell_wldriver
XR5 LO1 HI1 REN RENB RWL5 VDD VSS erdcell_wldriver
XR6 LO2 HI1 REN RENB RWL6 VDD VSS erdcell_wldriver
XR7 LO3 HI1 REN RENB RWL7 VDD VSS erdcell_wldriver
XR8 LO0 HI2 REN RENB RWL8 VDD VSS erdcell_wldriver
XR9 LO1 HI2 REN RENB RWL9 VDD VSS erdcell_wldriver
XR10 LO2 HI2 REN RENB RWL10 VDD VSS erdcell_wldriver
XR11 LO3 HI2 REN RENB RWL11 VDD VSS erdcell_wldriver
XR12 LO0 HI3 REN RENB RWL12 VDD VSS erdcell_wldriver
XR13 LO1 HI3 REN RENB RWL13 VDD VSS erdcell_wldriver
XR14 LO2 HI3 REN RENB RWL14 VDD VSS erdcell_wldriver
XR15 LO3 HI3 REN RENB RWL15 VDD VSS erdcell_wldriver

* write wordlines
XW0 LO0 HI0 WEN WENB WWL0 VDD VSS erdcell_wldriver
XW1 LO1 HI0 WEN WENB WWL1 VDD VSS erdcell_wldriver
XW2 LO2 HI0 WEN WENB WWL2 VDD VSS erdcell_wldriver
XW3 LO3 HI0 WEN WENB WWL3 VDD VSS erdcell_wldriver
XW4 LO0 HI1 WEN WENB WWL4 VDD VSS erdcell_wldriver
XW5 LO1 HI1 WEN WENB WWL5 VDD VSS erdcell_wldriver
XW6 LO2 HI1 WEN WENB WWL6 VDD VSS erdcell_wldriver
XW7 LO3 HI1 WEN WENB WWL7 VDD VSS erdcell_wldriver
XW8 LO0 HI2 WEN WENB WWL8 VDD VSS erdcell_wldriver
XW9 LO1 HI2 WEN WENB WWL9 VDD VSS erdcell_wldriver
XW10 LO2 HI2 WEN WENB WWL10 VDD VSS erdcell_wldriver
XW11 LO3 HI2 WEN WENB WWL11 VDD VSS erdcell_wldriver
XW12 LO0 HI3 WEN WENB WWL12 VDD VSS erdcell_wldriver
XW13 LO1 HI3 WEN WENB WWL13 VDD VSS erdcell_wldriver
XW14 LO2 HI3 WEN WENB WWL14 VDD VSS erdcell_wldriver
XW15 LO3 HI3 WEN WENB WWL15 VDD VSS erdcell_wldriver
.ends erdcell_decoder
