* column_wires test case, a few wires of an extracted column
.subckt erdcell_column Q RWL0 WWL0 PCH_N SAEN VREF VDD VSS
Cw0 RWL0 VSS 1.0e-15
Cw1 RWL0 RWL1 0.5e-15
Cw2 RWL0 WWL0 0.25e-15
Cw3 WWL0 VSS 2.0e-15
Cw4 sae VSS 3.0e-15
Cw5 sae xsa_x1 1.0e-15
Cw6 xsa_x2 sae 1.0e-15
Cw7 sae xsa_tail 0.5e-15
Cw8 sae xsa_t1 0.25e-15
Cw9 sae xsa_out1 0.75e-15
Cw10 PCH_N VREF 2.0e-15
Cw11 PCH_N rbl 1.0e-15
Cw12 PCH_N xsa_ref 1.0e-15
Cw13 PCH_N VDD 0.5e-15
Cw14 VREF VSS 2.0e-15
Cw15 rbl VSS 10.0e-15
Cw16 rbl sae 0.25e-15
Cw17 xsa_ref VSS 12.0e-15
Cw18 xsa_ref rbl 0.5e-15
Cw19 SAEN VSS 1.5e-15
Cw20 SAEN sae 0.5e-15
X0 rbl RWL0 xb0_rmid VSS sg13_lv_nmos w=0.3u l=0.13u
.ends erdcell_column
