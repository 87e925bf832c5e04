* erdcell 8T bitcell
.subckt erdcell_bitcell RBL WBL WBLB RWL WWL VDDA VSS
* storage loop
XQ QB Q WBL WWL VDDA VSS erdcell_halfcell
XQB Q QB WBLB WWL VDDA VSS erdcell_halfcell

* read port, a stored 0 (QB high) discharges RBL
XRPD RMID QB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.0435p as=0.087p pd=0.59u ps=1.18u $ a contacted drain stays 0.30 um wide
XRPG RBL RWL RMID VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.0435p pd=1.18u ps=0.59u $ drain on RBL, its junction is part of the bitline load
.ends erdcell_bitcell
