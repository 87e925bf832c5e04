* erdcell row decoder
.subckt erdcell_decoder A0 A1 A2 A3 WL_EN READ WRITE
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ VDD VSS
* address complements
XI0N A0B A0 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.116p as=0.116p pd=1.38u ps=1.38u
XI0P A0B A0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
XI1N A1B A1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.116p as=0.116p pd=1.38u ps=1.38u
XI1P A1B A1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
XI2N A2B A2 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.116p as=0.116p pd=1.38u ps=1.38u
XI2P A2B A2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
XI3N A3B A3 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.116p as=0.116p pd=1.38u ps=1.38u
XI3P A3B A3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u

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

* port enables
XREN WL_EN READ REN VDD VSS erdcell_and2
XWEN WL_EN WRITE WEN VDD VSS erdcell_and2

* read wordlines
XR0 LO0 HI0 REN RWL0 VDD VSS erdcell_wldriver
XR1 LO1 HI0 REN RWL1 VDD VSS erdcell_wldriver
XR2 LO2 HI0 REN RWL2 VDD VSS erdcell_wldriver
XR3 LO3 HI0 REN RWL3 VDD VSS erdcell_wldriver
XR4 LO0 HI1 REN RWL4 VDD VSS erdcell_wldriver
XR5 LO1 HI1 REN RWL5 VDD VSS erdcell_wldriver
XR6 LO2 HI1 REN RWL6 VDD VSS erdcell_wldriver
XR7 LO3 HI1 REN RWL7 VDD VSS erdcell_wldriver
XR8 LO0 HI2 REN RWL8 VDD VSS erdcell_wldriver
XR9 LO1 HI2 REN RWL9 VDD VSS erdcell_wldriver
XR10 LO2 HI2 REN RWL10 VDD VSS erdcell_wldriver
XR11 LO3 HI2 REN RWL11 VDD VSS erdcell_wldriver
XR12 LO0 HI3 REN RWL12 VDD VSS erdcell_wldriver
XR13 LO1 HI3 REN RWL13 VDD VSS erdcell_wldriver
XR14 LO2 HI3 REN RWL14 VDD VSS erdcell_wldriver
XR15 LO3 HI3 REN RWL15 VDD VSS erdcell_wldriver

* write wordlines
XW0 LO0 HI0 WEN WWL0 VDD VSS erdcell_wldriver
XW1 LO1 HI0 WEN WWL1 VDD VSS erdcell_wldriver
XW2 LO2 HI0 WEN WWL2 VDD VSS erdcell_wldriver
XW3 LO3 HI0 WEN WWL3 VDD VSS erdcell_wldriver
XW4 LO0 HI1 WEN WWL4 VDD VSS erdcell_wldriver
XW5 LO1 HI1 WEN WWL5 VDD VSS erdcell_wldriver
XW6 LO2 HI1 WEN WWL6 VDD VSS erdcell_wldriver
XW7 LO3 HI1 WEN WWL7 VDD VSS erdcell_wldriver
XW8 LO0 HI2 WEN WWL8 VDD VSS erdcell_wldriver
XW9 LO1 HI2 WEN WWL9 VDD VSS erdcell_wldriver
XW10 LO2 HI2 WEN WWL10 VDD VSS erdcell_wldriver
XW11 LO3 HI2 WEN WWL11 VDD VSS erdcell_wldriver
XW12 LO0 HI3 WEN WWL12 VDD VSS erdcell_wldriver
XW13 LO1 HI3 WEN WWL13 VDD VSS erdcell_wldriver
XW14 LO2 HI3 WEN WWL14 VDD VSS erdcell_wldriver
XW15 LO3 HI3 WEN WWL15 VDD VSS erdcell_wldriver
.ends erdcell_decoder
