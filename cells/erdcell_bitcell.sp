* erdcell 8T bitcell
.subckt erdcell_bitcell RBL WBL WBLB RWL WWL VDDA VSS
* storage loop
XQ QB Q WBL WWL VDDA VSS erdcell_halfcell
XQB Q QB WBLB WWL VDDA VSS erdcell_halfcell

* read port, a stored 0 (QB high) discharges RBL
XRPD RMID QB VSS VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.058p as=0.116p pd=0.69u ps=1.38u
XRPG RBL RWL RMID VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.116p as=0.058p pd=1.38u ps=0.69u $ drain on RBL, its junction is part of the bitline load
.ends erdcell_bitcell
