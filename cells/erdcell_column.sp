* erdcell column
.subckt erdcell_column Q WBL WBLB
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ PCH_N SAEN VREF VDD VDDA VSS
* word cells
XB0 RBL WBL WBLB RWL0 WWL0 VDDA VSS erdcell_bitcell
XB1 RBL WBL WBLB RWL1 WWL1 VDDA VSS erdcell_bitcell
XB2 RBL WBL WBLB RWL2 WWL2 VDDA VSS erdcell_bitcell
XB3 RBL WBL WBLB RWL3 WWL3 VDDA VSS erdcell_bitcell
XB4 RBL WBL WBLB RWL4 WWL4 VDDA VSS erdcell_bitcell
XB5 RBL WBL WBLB RWL5 WWL5 VDDA VSS erdcell_bitcell
XB6 RBL WBL WBLB RWL6 WWL6 VDDA VSS erdcell_bitcell
XB7 RBL WBL WBLB RWL7 WWL7 VDDA VSS erdcell_bitcell
XB8 RBL WBL WBLB RWL8 WWL8 VDDA VSS erdcell_bitcell
XB9 RBL WBL WBLB RWL9 WWL9 VDDA VSS erdcell_bitcell
XB10 RBL WBL WBLB RWL10 WWL10 VDDA VSS erdcell_bitcell
XB11 RBL WBL WBLB RWL11 WWL11 VDDA VSS erdcell_bitcell
XB12 RBL WBL WBLB RWL12 WWL12 VDDA VSS erdcell_bitcell
XB13 RBL WBL WBLB RWL13 WWL13 VDDA VSS erdcell_bitcell
XB14 RBL WBL WBLB RWL14 WWL14 VDDA VSS erdcell_bitcell
XB15 RBL WBL WBLB RWL15 WWL15 VDDA VSS erdcell_bitcell

* read bitline precharge
XPCH RBL PCH_N VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ twin of the reference switch, so both inputs get the same feedthrough

* sense enable buffer, one amplifier on a few microns of wire
XSAEP SAE SAEN VDD VDD sg13_lv_pmos w=1.5u l=0.3u ad=0.435p as=0.435p pd=3.58u ps=3.58u $ off while idle, L 0.3 leaks 0.6 of L 0.2 at ff, 125 C
XSAEN SAE SAEN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u

XSA RBL VREF PCH_N SAE Q VDD VSS erdcell_sense
.ends erdcell_column
