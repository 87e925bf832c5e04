* erdcell half-cell
.subckt erdcell_halfcell IN OUT BL WWL VDDA VSS
* storage inverter
XPU OUT IN VDDA VDDA sg13_lv_pmos w=0.15u l=0.2u ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ weakest device, long L cuts its 125 C leakage and helps the write
XPD OUT IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ minimum L, the kit's NMOS leaks more at longer L

* write pass gate
XPG OUT WWL BL VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ as strong as the pull-down, reads go through the separate port
.ends erdcell_halfcell
