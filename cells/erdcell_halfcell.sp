* erdcell half-cell
.subckt erdcell_halfcell IN OUT BL WWL VDDA VSS
* storage inverter
XPU OUT IN VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ weakest device, long L cuts its 125 C leakage and helps the write
XPD OUT IN VSS VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.058p as=0.058p pd=0.98u ps=0.98u $ minimum L, the kit's NMOS leaks more at longer L (0.3 um wide at ff_hot, 2.1 nA at L 0.13 um, 7.0 nA at 0.2 um)

* write pass gate
XPG OUT WWL BL VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.058p as=0.058p pd=0.98u ps=0.98u $ as narrow as the pull-down, reads go through the separate port
.ends erdcell_halfcell
