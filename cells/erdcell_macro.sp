* erdcell macro
.subckt erdcell_macro CLK RST_N CE WE A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ VREF VDD VDDA VSS
* input delays, the hold time after CLK
XDCE CE CED VDD VSS erdcell_indelay
XDWE WE WED VDD VSS erdcell_indelay
XDA0 A0 AD0 VDD VSS erdcell_indelay
XDA1 A1 AD1 VDD VSS erdcell_indelay
XDA2 A2 AD2 VDD VSS erdcell_indelay
XDA3 A3 AD3 VDD VSS erdcell_indelay
XDD0 D0 DD0 VDD VSS erdcell_indelay
XDD1 D1 DD1 VDD VSS erdcell_indelay
XDD2 D2 DD2 VDD VSS erdcell_indelay
XDD3 D3 DD3 VDD VSS erdcell_indelay
XDD4 D4 DD4 VDD VSS erdcell_indelay
XDD5 D5 DD5 VDD VSS erdcell_indelay
XDD6 D6 DD6 VDD VSS erdcell_indelay
XDD7 D7 DD7 VDD VSS erdcell_indelay
XDD8 D8 DD8 VDD VSS erdcell_indelay
XDD9 D9 DD9 VDD VSS erdcell_indelay
XDD10 D10 DD10 VDD VSS erdcell_indelay
XDD11 D11 DD11 VDD VSS erdcell_indelay
XDD12 D12 DD12 VDD VSS erdcell_indelay
XDD13 D13 DD13 VDD VSS erdcell_indelay
XDD14 D14 DD14 VDD VSS erdcell_indelay
XDD15 D15 DD15 VDD VSS erdcell_indelay

* control latches, the data latches are in the write drivers
XCTRL HOLD RST_N CED WED AD0 AD1 AD2 AD3
+ ADDR0 ADDR1 ADDR2 ADDR3 READ WRITE VDD VSS erdcell_ctrl

* array, timing, data latches and sensing
XCORE CLK ADDR0 ADDR1 ADDR2 ADDR3
+ DD0 DD1 DD2 DD3 DD4 DD5 DD6 DD7 DD8 DD9 DD10 DD11 DD12 DD13 DD14 DD15
+ READ WRITE HOLD
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ VREF VDD VDDA VSS erdcell_core
.ends erdcell_macro
