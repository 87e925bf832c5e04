readsignal: read signal at the sense instant, 15 cells leaking against it
* supplies, the bench drivers on their own source
VVDD vdd 0 {vdd}
VVDDA vdda 0 {vdd}
VBUF vbuf 0 {vdd}

* reference from its own source through 1 kOhm
VVREF vrefsrc 0 {0.8*vdd}
RVREF vrefsrc vref 1k

* read word 0 on one rising edge
VclkSRC clk_src 0 pwl(0 0 4.000n 0 4.100n {vdd})
XclkBUF clk clk_src vbuf 0 sg13g2_buf_4
Vaddr0SRC addr0_src 0 0
Xaddr0BUF addr0 addr0_src vbuf 0 sg13g2_buf_1
Vaddr1SRC addr1_src 0 0
Xaddr1BUF addr1 addr1_src vbuf 0 sg13g2_buf_1
Vaddr2SRC addr2_src 0 0
Xaddr2BUF addr2 addr2_src vbuf 0 sg13g2_buf_1
Vaddr3SRC addr3_src 0 0
Xaddr3BUF addr3 addr3_src vbuf 0 sg13g2_buf_1
Vdata0SRC data0_src 0 0
Xdata0BUF data0 data0_src vbuf 0 sg13g2_buf_1
Vdata1SRC data1_src 0 0
Xdata1BUF data1 data1_src vbuf 0 sg13g2_buf_1
Vdata2SRC data2_src 0 0
Xdata2BUF data2 data2_src vbuf 0 sg13g2_buf_1
Vdata3SRC data3_src 0 0
Xdata3BUF data3 data3_src vbuf 0 sg13g2_buf_1
Vdata4SRC data4_src 0 0
Xdata4BUF data4 data4_src vbuf 0 sg13g2_buf_1
Vdata5SRC data5_src 0 0
Xdata5BUF data5 data5_src vbuf 0 sg13g2_buf_1
Vdata6SRC data6_src 0 0
Xdata6BUF data6 data6_src vbuf 0 sg13g2_buf_1
Vdata7SRC data7_src 0 0
Xdata7BUF data7 data7_src vbuf 0 sg13g2_buf_1
Vdata8SRC data8_src 0 0
Xdata8BUF data8 data8_src vbuf 0 sg13g2_buf_1
Vdata9SRC data9_src 0 0
Xdata9BUF data9 data9_src vbuf 0 sg13g2_buf_1
Vdata10SRC data10_src 0 0
Xdata10BUF data10 data10_src vbuf 0 sg13g2_buf_1
Vdata11SRC data11_src 0 0
Xdata11BUF data11 data11_src vbuf 0 sg13g2_buf_1
Vdata12SRC data12_src 0 0
Xdata12BUF data12 data12_src vbuf 0 sg13g2_buf_1
Vdata13SRC data13_src 0 0
Xdata13BUF data13 data13_src vbuf 0 sg13g2_buf_1
Vdata14SRC data14_src 0 0
Xdata14BUF data14 data14_src vbuf 0 sg13g2_buf_1
Vdata15SRC data15_src 0 0
Xdata15BUF data15 data15_src vbuf 0 sg13g2_buf_1
VreadSRC read_src 0 {vdd}
XreadBUF read read_src vbuf 0 sg13g2_buf_1
VwriteSRC write_src 0 0
XwriteBUF write write_src vbuf 0 sg13g2_buf_1

* device under test
.include $ROOT/cells/erdcell_core.sp
Xdut clk addr0 addr1 addr2 addr3 data0 data1 data2 data3 data4 data5 data6 data7 data8 data9 data10 data11 data12 data13 data14 data15
+ read write hold q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vref vdd vdda 0 erdcell_core

* output loads
CQ0 q0 0 10f
CQ1 q1 0 10f
CQ2 q2 0 10f
CQ3 q3 0 10f
CQ4 q4 0 10f
CQ5 q5 0 10f
CQ6 q6 0 10f
CQ7 q7 0 10f
CQ8 q8 0 10f
CQ9 q9 0 10f
CQ10 q10 0 10f
CQ11 q11 0 10f
CQ12 q12 0 10f
CQ13 q13 0 10f
CQ14 q14 0 10f
CQ15 q15 0 10f

* millivolt differences are measured
.option reltol=1e-4

* stored data
.ic v(xdut.xcol0.xb0.q)={vdd} v(xdut.xcol0.xb0.qb)=0
.ic v(xdut.xcol0.xb1.qb)={vdd} v(xdut.xcol0.xb1.q)=0
.ic v(xdut.xcol0.xb2.qb)={vdd} v(xdut.xcol0.xb2.q)=0
.ic v(xdut.xcol0.xb3.qb)={vdd} v(xdut.xcol0.xb3.q)=0
.ic v(xdut.xcol0.xb4.qb)={vdd} v(xdut.xcol0.xb4.q)=0
.ic v(xdut.xcol0.xb5.qb)={vdd} v(xdut.xcol0.xb5.q)=0
.ic v(xdut.xcol0.xb6.qb)={vdd} v(xdut.xcol0.xb6.q)=0
.ic v(xdut.xcol0.xb7.qb)={vdd} v(xdut.xcol0.xb7.q)=0
.ic v(xdut.xcol0.xb8.qb)={vdd} v(xdut.xcol0.xb8.q)=0
.ic v(xdut.xcol0.xb9.qb)={vdd} v(xdut.xcol0.xb9.q)=0
.ic v(xdut.xcol0.xb10.qb)={vdd} v(xdut.xcol0.xb10.q)=0
.ic v(xdut.xcol0.xb11.qb)={vdd} v(xdut.xcol0.xb11.q)=0
.ic v(xdut.xcol0.xb12.qb)={vdd} v(xdut.xcol0.xb12.q)=0
.ic v(xdut.xcol0.xb13.qb)={vdd} v(xdut.xcol0.xb13.q)=0
.ic v(xdut.xcol0.xb14.qb)={vdd} v(xdut.xcol0.xb14.q)=0
.ic v(xdut.xcol0.xb15.qb)={vdd} v(xdut.xcol0.xb15.q)=0
.ic v(xdut.xcol1.xb0.qb)={vdd} v(xdut.xcol1.xb0.q)=0
.ic v(xdut.xcol1.xb1.q)={vdd} v(xdut.xcol1.xb1.qb)=0
.ic v(xdut.xcol1.xb2.q)={vdd} v(xdut.xcol1.xb2.qb)=0
.ic v(xdut.xcol1.xb3.q)={vdd} v(xdut.xcol1.xb3.qb)=0
.ic v(xdut.xcol1.xb4.q)={vdd} v(xdut.xcol1.xb4.qb)=0
.ic v(xdut.xcol1.xb5.q)={vdd} v(xdut.xcol1.xb5.qb)=0
.ic v(xdut.xcol1.xb6.q)={vdd} v(xdut.xcol1.xb6.qb)=0
.ic v(xdut.xcol1.xb7.q)={vdd} v(xdut.xcol1.xb7.qb)=0
.ic v(xdut.xcol1.xb8.q)={vdd} v(xdut.xcol1.xb8.qb)=0
.ic v(xdut.xcol1.xb9.q)={vdd} v(xdut.xcol1.xb9.qb)=0
.ic v(xdut.xcol1.xb10.q)={vdd} v(xdut.xcol1.xb10.qb)=0
.ic v(xdut.xcol1.xb11.q)={vdd} v(xdut.xcol1.xb11.qb)=0
.ic v(xdut.xcol1.xb12.q)={vdd} v(xdut.xcol1.xb12.qb)=0
.ic v(xdut.xcol1.xb13.q)={vdd} v(xdut.xcol1.xb13.qb)=0
.ic v(xdut.xcol1.xb14.q)={vdd} v(xdut.xcol1.xb14.qb)=0
.ic v(xdut.xcol1.xb15.q)={vdd} v(xdut.xcol1.xb15.qb)=0
.ic v(xdut.xcol2.xb0.q)={vdd} v(xdut.xcol2.xb0.qb)=0
.ic v(xdut.xcol2.xb1.qb)={vdd} v(xdut.xcol2.xb1.q)=0
.ic v(xdut.xcol2.xb2.qb)={vdd} v(xdut.xcol2.xb2.q)=0
.ic v(xdut.xcol2.xb3.qb)={vdd} v(xdut.xcol2.xb3.q)=0
.ic v(xdut.xcol2.xb4.qb)={vdd} v(xdut.xcol2.xb4.q)=0
.ic v(xdut.xcol2.xb5.qb)={vdd} v(xdut.xcol2.xb5.q)=0
.ic v(xdut.xcol2.xb6.qb)={vdd} v(xdut.xcol2.xb6.q)=0
.ic v(xdut.xcol2.xb7.qb)={vdd} v(xdut.xcol2.xb7.q)=0
.ic v(xdut.xcol2.xb8.qb)={vdd} v(xdut.xcol2.xb8.q)=0
.ic v(xdut.xcol2.xb9.qb)={vdd} v(xdut.xcol2.xb9.q)=0
.ic v(xdut.xcol2.xb10.qb)={vdd} v(xdut.xcol2.xb10.q)=0
.ic v(xdut.xcol2.xb11.qb)={vdd} v(xdut.xcol2.xb11.q)=0
.ic v(xdut.xcol2.xb12.qb)={vdd} v(xdut.xcol2.xb12.q)=0
.ic v(xdut.xcol2.xb13.qb)={vdd} v(xdut.xcol2.xb13.q)=0
.ic v(xdut.xcol2.xb14.qb)={vdd} v(xdut.xcol2.xb14.q)=0
.ic v(xdut.xcol2.xb15.qb)={vdd} v(xdut.xcol2.xb15.q)=0
.ic v(xdut.xcol3.xb0.qb)={vdd} v(xdut.xcol3.xb0.q)=0
.ic v(xdut.xcol3.xb1.q)={vdd} v(xdut.xcol3.xb1.qb)=0
.ic v(xdut.xcol3.xb2.q)={vdd} v(xdut.xcol3.xb2.qb)=0
.ic v(xdut.xcol3.xb3.q)={vdd} v(xdut.xcol3.xb3.qb)=0
.ic v(xdut.xcol3.xb4.q)={vdd} v(xdut.xcol3.xb4.qb)=0
.ic v(xdut.xcol3.xb5.q)={vdd} v(xdut.xcol3.xb5.qb)=0
.ic v(xdut.xcol3.xb6.q)={vdd} v(xdut.xcol3.xb6.qb)=0
.ic v(xdut.xcol3.xb7.q)={vdd} v(xdut.xcol3.xb7.qb)=0
.ic v(xdut.xcol3.xb8.q)={vdd} v(xdut.xcol3.xb8.qb)=0
.ic v(xdut.xcol3.xb9.q)={vdd} v(xdut.xcol3.xb9.qb)=0
.ic v(xdut.xcol3.xb10.q)={vdd} v(xdut.xcol3.xb10.qb)=0
.ic v(xdut.xcol3.xb11.q)={vdd} v(xdut.xcol3.xb11.qb)=0
.ic v(xdut.xcol3.xb12.q)={vdd} v(xdut.xcol3.xb12.qb)=0
.ic v(xdut.xcol3.xb13.q)={vdd} v(xdut.xcol3.xb13.qb)=0
.ic v(xdut.xcol3.xb14.q)={vdd} v(xdut.xcol3.xb14.qb)=0
.ic v(xdut.xcol3.xb15.q)={vdd} v(xdut.xcol3.xb15.qb)=0
.ic v(xdut.xcol4.xb0.q)={vdd} v(xdut.xcol4.xb0.qb)=0
.ic v(xdut.xcol4.xb1.qb)={vdd} v(xdut.xcol4.xb1.q)=0
.ic v(xdut.xcol4.xb2.qb)={vdd} v(xdut.xcol4.xb2.q)=0
.ic v(xdut.xcol4.xb3.qb)={vdd} v(xdut.xcol4.xb3.q)=0
.ic v(xdut.xcol4.xb4.qb)={vdd} v(xdut.xcol4.xb4.q)=0
.ic v(xdut.xcol4.xb5.qb)={vdd} v(xdut.xcol4.xb5.q)=0
.ic v(xdut.xcol4.xb6.qb)={vdd} v(xdut.xcol4.xb6.q)=0
.ic v(xdut.xcol4.xb7.qb)={vdd} v(xdut.xcol4.xb7.q)=0
.ic v(xdut.xcol4.xb8.qb)={vdd} v(xdut.xcol4.xb8.q)=0
.ic v(xdut.xcol4.xb9.qb)={vdd} v(xdut.xcol4.xb9.q)=0
.ic v(xdut.xcol4.xb10.qb)={vdd} v(xdut.xcol4.xb10.q)=0
.ic v(xdut.xcol4.xb11.qb)={vdd} v(xdut.xcol4.xb11.q)=0
.ic v(xdut.xcol4.xb12.qb)={vdd} v(xdut.xcol4.xb12.q)=0
.ic v(xdut.xcol4.xb13.qb)={vdd} v(xdut.xcol4.xb13.q)=0
.ic v(xdut.xcol4.xb14.qb)={vdd} v(xdut.xcol4.xb14.q)=0
.ic v(xdut.xcol4.xb15.qb)={vdd} v(xdut.xcol4.xb15.q)=0
.ic v(xdut.xcol5.xb0.qb)={vdd} v(xdut.xcol5.xb0.q)=0
.ic v(xdut.xcol5.xb1.q)={vdd} v(xdut.xcol5.xb1.qb)=0
.ic v(xdut.xcol5.xb2.q)={vdd} v(xdut.xcol5.xb2.qb)=0
.ic v(xdut.xcol5.xb3.q)={vdd} v(xdut.xcol5.xb3.qb)=0
.ic v(xdut.xcol5.xb4.q)={vdd} v(xdut.xcol5.xb4.qb)=0
.ic v(xdut.xcol5.xb5.q)={vdd} v(xdut.xcol5.xb5.qb)=0
.ic v(xdut.xcol5.xb6.q)={vdd} v(xdut.xcol5.xb6.qb)=0
.ic v(xdut.xcol5.xb7.q)={vdd} v(xdut.xcol5.xb7.qb)=0
.ic v(xdut.xcol5.xb8.q)={vdd} v(xdut.xcol5.xb8.qb)=0
.ic v(xdut.xcol5.xb9.q)={vdd} v(xdut.xcol5.xb9.qb)=0
.ic v(xdut.xcol5.xb10.q)={vdd} v(xdut.xcol5.xb10.qb)=0
.ic v(xdut.xcol5.xb11.q)={vdd} v(xdut.xcol5.xb11.qb)=0
.ic v(xdut.xcol5.xb12.q)={vdd} v(xdut.xcol5.xb12.qb)=0
.ic v(xdut.xcol5.xb13.q)={vdd} v(xdut.xcol5.xb13.qb)=0
.ic v(xdut.xcol5.xb14.q)={vdd} v(xdut.xcol5.xb14.qb)=0
.ic v(xdut.xcol5.xb15.q)={vdd} v(xdut.xcol5.xb15.qb)=0
.ic v(xdut.xcol6.xb0.q)={vdd} v(xdut.xcol6.xb0.qb)=0
.ic v(xdut.xcol6.xb1.qb)={vdd} v(xdut.xcol6.xb1.q)=0
.ic v(xdut.xcol6.xb2.qb)={vdd} v(xdut.xcol6.xb2.q)=0
.ic v(xdut.xcol6.xb3.qb)={vdd} v(xdut.xcol6.xb3.q)=0
.ic v(xdut.xcol6.xb4.qb)={vdd} v(xdut.xcol6.xb4.q)=0
.ic v(xdut.xcol6.xb5.qb)={vdd} v(xdut.xcol6.xb5.q)=0
.ic v(xdut.xcol6.xb6.qb)={vdd} v(xdut.xcol6.xb6.q)=0
.ic v(xdut.xcol6.xb7.qb)={vdd} v(xdut.xcol6.xb7.q)=0
.ic v(xdut.xcol6.xb8.qb)={vdd} v(xdut.xcol6.xb8.q)=0
.ic v(xdut.xcol6.xb9.qb)={vdd} v(xdut.xcol6.xb9.q)=0
.ic v(xdut.xcol6.xb10.qb)={vdd} v(xdut.xcol6.xb10.q)=0
.ic v(xdut.xcol6.xb11.qb)={vdd} v(xdut.xcol6.xb11.q)=0
.ic v(xdut.xcol6.xb12.qb)={vdd} v(xdut.xcol6.xb12.q)=0
.ic v(xdut.xcol6.xb13.qb)={vdd} v(xdut.xcol6.xb13.q)=0
.ic v(xdut.xcol6.xb14.qb)={vdd} v(xdut.xcol6.xb14.q)=0
.ic v(xdut.xcol6.xb15.qb)={vdd} v(xdut.xcol6.xb15.q)=0
.ic v(xdut.xcol7.xb0.qb)={vdd} v(xdut.xcol7.xb0.q)=0
.ic v(xdut.xcol7.xb1.q)={vdd} v(xdut.xcol7.xb1.qb)=0
.ic v(xdut.xcol7.xb2.q)={vdd} v(xdut.xcol7.xb2.qb)=0
.ic v(xdut.xcol7.xb3.q)={vdd} v(xdut.xcol7.xb3.qb)=0
.ic v(xdut.xcol7.xb4.q)={vdd} v(xdut.xcol7.xb4.qb)=0
.ic v(xdut.xcol7.xb5.q)={vdd} v(xdut.xcol7.xb5.qb)=0
.ic v(xdut.xcol7.xb6.q)={vdd} v(xdut.xcol7.xb6.qb)=0
.ic v(xdut.xcol7.xb7.q)={vdd} v(xdut.xcol7.xb7.qb)=0
.ic v(xdut.xcol7.xb8.q)={vdd} v(xdut.xcol7.xb8.qb)=0
.ic v(xdut.xcol7.xb9.q)={vdd} v(xdut.xcol7.xb9.qb)=0
.ic v(xdut.xcol7.xb10.q)={vdd} v(xdut.xcol7.xb10.qb)=0
.ic v(xdut.xcol7.xb11.q)={vdd} v(xdut.xcol7.xb11.qb)=0
.ic v(xdut.xcol7.xb12.q)={vdd} v(xdut.xcol7.xb12.qb)=0
.ic v(xdut.xcol7.xb13.q)={vdd} v(xdut.xcol7.xb13.qb)=0
.ic v(xdut.xcol7.xb14.q)={vdd} v(xdut.xcol7.xb14.qb)=0
.ic v(xdut.xcol7.xb15.q)={vdd} v(xdut.xcol7.xb15.qb)=0
.ic v(xdut.xcol8.xb0.q)={vdd} v(xdut.xcol8.xb0.qb)=0
.ic v(xdut.xcol8.xb1.qb)={vdd} v(xdut.xcol8.xb1.q)=0
.ic v(xdut.xcol8.xb2.qb)={vdd} v(xdut.xcol8.xb2.q)=0
.ic v(xdut.xcol8.xb3.qb)={vdd} v(xdut.xcol8.xb3.q)=0
.ic v(xdut.xcol8.xb4.qb)={vdd} v(xdut.xcol8.xb4.q)=0
.ic v(xdut.xcol8.xb5.qb)={vdd} v(xdut.xcol8.xb5.q)=0
.ic v(xdut.xcol8.xb6.qb)={vdd} v(xdut.xcol8.xb6.q)=0
.ic v(xdut.xcol8.xb7.qb)={vdd} v(xdut.xcol8.xb7.q)=0
.ic v(xdut.xcol8.xb8.qb)={vdd} v(xdut.xcol8.xb8.q)=0
.ic v(xdut.xcol8.xb9.qb)={vdd} v(xdut.xcol8.xb9.q)=0
.ic v(xdut.xcol8.xb10.qb)={vdd} v(xdut.xcol8.xb10.q)=0
.ic v(xdut.xcol8.xb11.qb)={vdd} v(xdut.xcol8.xb11.q)=0
.ic v(xdut.xcol8.xb12.qb)={vdd} v(xdut.xcol8.xb12.q)=0
.ic v(xdut.xcol8.xb13.qb)={vdd} v(xdut.xcol8.xb13.q)=0
.ic v(xdut.xcol8.xb14.qb)={vdd} v(xdut.xcol8.xb14.q)=0
.ic v(xdut.xcol8.xb15.qb)={vdd} v(xdut.xcol8.xb15.q)=0
.ic v(xdut.xcol9.xb0.qb)={vdd} v(xdut.xcol9.xb0.q)=0
.ic v(xdut.xcol9.xb1.q)={vdd} v(xdut.xcol9.xb1.qb)=0
.ic v(xdut.xcol9.xb2.q)={vdd} v(xdut.xcol9.xb2.qb)=0
.ic v(xdut.xcol9.xb3.q)={vdd} v(xdut.xcol9.xb3.qb)=0
.ic v(xdut.xcol9.xb4.q)={vdd} v(xdut.xcol9.xb4.qb)=0
.ic v(xdut.xcol9.xb5.q)={vdd} v(xdut.xcol9.xb5.qb)=0
.ic v(xdut.xcol9.xb6.q)={vdd} v(xdut.xcol9.xb6.qb)=0
.ic v(xdut.xcol9.xb7.q)={vdd} v(xdut.xcol9.xb7.qb)=0
.ic v(xdut.xcol9.xb8.q)={vdd} v(xdut.xcol9.xb8.qb)=0
.ic v(xdut.xcol9.xb9.q)={vdd} v(xdut.xcol9.xb9.qb)=0
.ic v(xdut.xcol9.xb10.q)={vdd} v(xdut.xcol9.xb10.qb)=0
.ic v(xdut.xcol9.xb11.q)={vdd} v(xdut.xcol9.xb11.qb)=0
.ic v(xdut.xcol9.xb12.q)={vdd} v(xdut.xcol9.xb12.qb)=0
.ic v(xdut.xcol9.xb13.q)={vdd} v(xdut.xcol9.xb13.qb)=0
.ic v(xdut.xcol9.xb14.q)={vdd} v(xdut.xcol9.xb14.qb)=0
.ic v(xdut.xcol9.xb15.q)={vdd} v(xdut.xcol9.xb15.qb)=0
.ic v(xdut.xcol10.xb0.q)={vdd} v(xdut.xcol10.xb0.qb)=0
.ic v(xdut.xcol10.xb1.qb)={vdd} v(xdut.xcol10.xb1.q)=0
.ic v(xdut.xcol10.xb2.qb)={vdd} v(xdut.xcol10.xb2.q)=0
.ic v(xdut.xcol10.xb3.qb)={vdd} v(xdut.xcol10.xb3.q)=0
.ic v(xdut.xcol10.xb4.qb)={vdd} v(xdut.xcol10.xb4.q)=0
.ic v(xdut.xcol10.xb5.qb)={vdd} v(xdut.xcol10.xb5.q)=0
.ic v(xdut.xcol10.xb6.qb)={vdd} v(xdut.xcol10.xb6.q)=0
.ic v(xdut.xcol10.xb7.qb)={vdd} v(xdut.xcol10.xb7.q)=0
.ic v(xdut.xcol10.xb8.qb)={vdd} v(xdut.xcol10.xb8.q)=0
.ic v(xdut.xcol10.xb9.qb)={vdd} v(xdut.xcol10.xb9.q)=0
.ic v(xdut.xcol10.xb10.qb)={vdd} v(xdut.xcol10.xb10.q)=0
.ic v(xdut.xcol10.xb11.qb)={vdd} v(xdut.xcol10.xb11.q)=0
.ic v(xdut.xcol10.xb12.qb)={vdd} v(xdut.xcol10.xb12.q)=0
.ic v(xdut.xcol10.xb13.qb)={vdd} v(xdut.xcol10.xb13.q)=0
.ic v(xdut.xcol10.xb14.qb)={vdd} v(xdut.xcol10.xb14.q)=0
.ic v(xdut.xcol10.xb15.qb)={vdd} v(xdut.xcol10.xb15.q)=0
.ic v(xdut.xcol11.xb0.qb)={vdd} v(xdut.xcol11.xb0.q)=0
.ic v(xdut.xcol11.xb1.q)={vdd} v(xdut.xcol11.xb1.qb)=0
.ic v(xdut.xcol11.xb2.q)={vdd} v(xdut.xcol11.xb2.qb)=0
.ic v(xdut.xcol11.xb3.q)={vdd} v(xdut.xcol11.xb3.qb)=0
.ic v(xdut.xcol11.xb4.q)={vdd} v(xdut.xcol11.xb4.qb)=0
.ic v(xdut.xcol11.xb5.q)={vdd} v(xdut.xcol11.xb5.qb)=0
.ic v(xdut.xcol11.xb6.q)={vdd} v(xdut.xcol11.xb6.qb)=0
.ic v(xdut.xcol11.xb7.q)={vdd} v(xdut.xcol11.xb7.qb)=0
.ic v(xdut.xcol11.xb8.q)={vdd} v(xdut.xcol11.xb8.qb)=0
.ic v(xdut.xcol11.xb9.q)={vdd} v(xdut.xcol11.xb9.qb)=0
.ic v(xdut.xcol11.xb10.q)={vdd} v(xdut.xcol11.xb10.qb)=0
.ic v(xdut.xcol11.xb11.q)={vdd} v(xdut.xcol11.xb11.qb)=0
.ic v(xdut.xcol11.xb12.q)={vdd} v(xdut.xcol11.xb12.qb)=0
.ic v(xdut.xcol11.xb13.q)={vdd} v(xdut.xcol11.xb13.qb)=0
.ic v(xdut.xcol11.xb14.q)={vdd} v(xdut.xcol11.xb14.qb)=0
.ic v(xdut.xcol11.xb15.q)={vdd} v(xdut.xcol11.xb15.qb)=0
.ic v(xdut.xcol12.xb0.q)={vdd} v(xdut.xcol12.xb0.qb)=0
.ic v(xdut.xcol12.xb1.qb)={vdd} v(xdut.xcol12.xb1.q)=0
.ic v(xdut.xcol12.xb2.qb)={vdd} v(xdut.xcol12.xb2.q)=0
.ic v(xdut.xcol12.xb3.qb)={vdd} v(xdut.xcol12.xb3.q)=0
.ic v(xdut.xcol12.xb4.qb)={vdd} v(xdut.xcol12.xb4.q)=0
.ic v(xdut.xcol12.xb5.qb)={vdd} v(xdut.xcol12.xb5.q)=0
.ic v(xdut.xcol12.xb6.qb)={vdd} v(xdut.xcol12.xb6.q)=0
.ic v(xdut.xcol12.xb7.qb)={vdd} v(xdut.xcol12.xb7.q)=0
.ic v(xdut.xcol12.xb8.qb)={vdd} v(xdut.xcol12.xb8.q)=0
.ic v(xdut.xcol12.xb9.qb)={vdd} v(xdut.xcol12.xb9.q)=0
.ic v(xdut.xcol12.xb10.qb)={vdd} v(xdut.xcol12.xb10.q)=0
.ic v(xdut.xcol12.xb11.qb)={vdd} v(xdut.xcol12.xb11.q)=0
.ic v(xdut.xcol12.xb12.qb)={vdd} v(xdut.xcol12.xb12.q)=0
.ic v(xdut.xcol12.xb13.qb)={vdd} v(xdut.xcol12.xb13.q)=0
.ic v(xdut.xcol12.xb14.qb)={vdd} v(xdut.xcol12.xb14.q)=0
.ic v(xdut.xcol12.xb15.qb)={vdd} v(xdut.xcol12.xb15.q)=0
.ic v(xdut.xcol13.xb0.qb)={vdd} v(xdut.xcol13.xb0.q)=0
.ic v(xdut.xcol13.xb1.q)={vdd} v(xdut.xcol13.xb1.qb)=0
.ic v(xdut.xcol13.xb2.q)={vdd} v(xdut.xcol13.xb2.qb)=0
.ic v(xdut.xcol13.xb3.q)={vdd} v(xdut.xcol13.xb3.qb)=0
.ic v(xdut.xcol13.xb4.q)={vdd} v(xdut.xcol13.xb4.qb)=0
.ic v(xdut.xcol13.xb5.q)={vdd} v(xdut.xcol13.xb5.qb)=0
.ic v(xdut.xcol13.xb6.q)={vdd} v(xdut.xcol13.xb6.qb)=0
.ic v(xdut.xcol13.xb7.q)={vdd} v(xdut.xcol13.xb7.qb)=0
.ic v(xdut.xcol13.xb8.q)={vdd} v(xdut.xcol13.xb8.qb)=0
.ic v(xdut.xcol13.xb9.q)={vdd} v(xdut.xcol13.xb9.qb)=0
.ic v(xdut.xcol13.xb10.q)={vdd} v(xdut.xcol13.xb10.qb)=0
.ic v(xdut.xcol13.xb11.q)={vdd} v(xdut.xcol13.xb11.qb)=0
.ic v(xdut.xcol13.xb12.q)={vdd} v(xdut.xcol13.xb12.qb)=0
.ic v(xdut.xcol13.xb13.q)={vdd} v(xdut.xcol13.xb13.qb)=0
.ic v(xdut.xcol13.xb14.q)={vdd} v(xdut.xcol13.xb14.qb)=0
.ic v(xdut.xcol13.xb15.q)={vdd} v(xdut.xcol13.xb15.qb)=0
.ic v(xdut.xcol14.xb0.q)={vdd} v(xdut.xcol14.xb0.qb)=0
.ic v(xdut.xcol14.xb1.qb)={vdd} v(xdut.xcol14.xb1.q)=0
.ic v(xdut.xcol14.xb2.qb)={vdd} v(xdut.xcol14.xb2.q)=0
.ic v(xdut.xcol14.xb3.qb)={vdd} v(xdut.xcol14.xb3.q)=0
.ic v(xdut.xcol14.xb4.qb)={vdd} v(xdut.xcol14.xb4.q)=0
.ic v(xdut.xcol14.xb5.qb)={vdd} v(xdut.xcol14.xb5.q)=0
.ic v(xdut.xcol14.xb6.qb)={vdd} v(xdut.xcol14.xb6.q)=0
.ic v(xdut.xcol14.xb7.qb)={vdd} v(xdut.xcol14.xb7.q)=0
.ic v(xdut.xcol14.xb8.qb)={vdd} v(xdut.xcol14.xb8.q)=0
.ic v(xdut.xcol14.xb9.qb)={vdd} v(xdut.xcol14.xb9.q)=0
.ic v(xdut.xcol14.xb10.qb)={vdd} v(xdut.xcol14.xb10.q)=0
.ic v(xdut.xcol14.xb11.qb)={vdd} v(xdut.xcol14.xb11.q)=0
.ic v(xdut.xcol14.xb12.qb)={vdd} v(xdut.xcol14.xb12.q)=0
.ic v(xdut.xcol14.xb13.qb)={vdd} v(xdut.xcol14.xb13.q)=0
.ic v(xdut.xcol14.xb14.qb)={vdd} v(xdut.xcol14.xb14.q)=0
.ic v(xdut.xcol14.xb15.qb)={vdd} v(xdut.xcol14.xb15.q)=0
.ic v(xdut.xcol15.xb0.qb)={vdd} v(xdut.xcol15.xb0.q)=0
.ic v(xdut.xcol15.xb1.q)={vdd} v(xdut.xcol15.xb1.qb)=0
.ic v(xdut.xcol15.xb2.q)={vdd} v(xdut.xcol15.xb2.qb)=0
.ic v(xdut.xcol15.xb3.q)={vdd} v(xdut.xcol15.xb3.qb)=0
.ic v(xdut.xcol15.xb4.q)={vdd} v(xdut.xcol15.xb4.qb)=0
.ic v(xdut.xcol15.xb5.q)={vdd} v(xdut.xcol15.xb5.qb)=0
.ic v(xdut.xcol15.xb6.q)={vdd} v(xdut.xcol15.xb6.qb)=0
.ic v(xdut.xcol15.xb7.q)={vdd} v(xdut.xcol15.xb7.qb)=0
.ic v(xdut.xcol15.xb8.q)={vdd} v(xdut.xcol15.xb8.qb)=0
.ic v(xdut.xcol15.xb9.q)={vdd} v(xdut.xcol15.xb9.qb)=0
.ic v(xdut.xcol15.xb10.q)={vdd} v(xdut.xcol15.xb10.qb)=0
.ic v(xdut.xcol15.xb11.q)={vdd} v(xdut.xcol15.xb11.qb)=0
.ic v(xdut.xcol15.xb12.q)={vdd} v(xdut.xcol15.xb12.qb)=0
.ic v(xdut.xcol15.xb13.q)={vdd} v(xdut.xcol15.xb13.qb)=0
.ic v(xdut.xcol15.xb14.q)={vdd} v(xdut.xcol15.xb14.qb)=0
.ic v(xdut.xcol15.xb15.q)={vdd} v(xdut.xcol15.xb15.qb)=0

* precharged bitlines and reference nodes
.ic v(xdut.xcol0.rbl)={vdd} v(xdut.xcol0.xsa.ref)={0.8*vdd}
.ic v(xdut.xcol1.rbl)={vdd} v(xdut.xcol1.xsa.ref)={0.8*vdd}
.ic v(xdut.xcol2.rbl)={vdd} v(xdut.xcol2.xsa.ref)={0.8*vdd}
.ic v(xdut.xcol3.rbl)={vdd} v(xdut.xcol3.xsa.ref)={0.8*vdd}
.ic v(xdut.xcol4.rbl)={vdd} v(xdut.xcol4.xsa.ref)={0.8*vdd}
.ic v(xdut.xcol5.rbl)={vdd} v(xdut.xcol5.xsa.ref)={0.8*vdd}
.ic v(xdut.xcol6.rbl)={vdd} v(xdut.xcol6.xsa.ref)={0.8*vdd}
.ic v(xdut.xcol7.rbl)={vdd} v(xdut.xcol7.xsa.ref)={0.8*vdd}
.ic v(xdut.xcol8.rbl)={vdd} v(xdut.xcol8.xsa.ref)={0.8*vdd}
.ic v(xdut.xcol9.rbl)={vdd} v(xdut.xcol9.xsa.ref)={0.8*vdd}
.ic v(xdut.xcol10.rbl)={vdd} v(xdut.xcol10.xsa.ref)={0.8*vdd}
.ic v(xdut.xcol11.rbl)={vdd} v(xdut.xcol11.xsa.ref)={0.8*vdd}
.ic v(xdut.xcol12.rbl)={vdd} v(xdut.xcol12.xsa.ref)={0.8*vdd}
.ic v(xdut.xcol13.rbl)={vdd} v(xdut.xcol13.xsa.ref)={0.8*vdd}
.ic v(xdut.xcol14.rbl)={vdd} v(xdut.xcol14.xsa.ref)={0.8*vdd}
.ic v(xdut.xcol15.rbl)={vdd} v(xdut.xcol15.xsa.ref)={0.8*vdd}

.control
save v(vdd) v(xdut.sae) v(xdut.xcol0.rbl) v(xdut.xcol0.xsa.ref) v(xdut.xcol0.xsa.out1) v(xdut.xcol0.xsa.out2) v(xdut.xcol1.rbl) v(xdut.xcol1.xsa.ref) v(xdut.xcol1.xsa.out1) v(xdut.xcol1.xsa.out2) v(xdut.xcol2.rbl) v(xdut.xcol2.xsa.ref) v(xdut.xcol2.xsa.out1) v(xdut.xcol2.xsa.out2) v(xdut.xcol3.rbl) v(xdut.xcol3.xsa.ref) v(xdut.xcol3.xsa.out1) v(xdut.xcol3.xsa.out2) v(xdut.xcol4.rbl) v(xdut.xcol4.xsa.ref) v(xdut.xcol4.xsa.out1) v(xdut.xcol4.xsa.out2) v(xdut.xcol5.rbl) v(xdut.xcol5.xsa.ref) v(xdut.xcol5.xsa.out1) v(xdut.xcol5.xsa.out2) v(xdut.xcol6.rbl) v(xdut.xcol6.xsa.ref) v(xdut.xcol6.xsa.out1) v(xdut.xcol6.xsa.out2) v(xdut.xcol7.rbl) v(xdut.xcol7.xsa.ref) v(xdut.xcol7.xsa.out1) v(xdut.xcol7.xsa.out2) v(xdut.xcol8.rbl) v(xdut.xcol8.xsa.ref) v(xdut.xcol8.xsa.out1) v(xdut.xcol8.xsa.out2) v(xdut.xcol9.rbl) v(xdut.xcol9.xsa.ref) v(xdut.xcol9.xsa.out1) v(xdut.xcol9.xsa.out2) v(xdut.xcol10.rbl) v(xdut.xcol10.xsa.ref) v(xdut.xcol10.xsa.out1) v(xdut.xcol10.xsa.out2) v(xdut.xcol11.rbl) v(xdut.xcol11.xsa.ref) v(xdut.xcol11.xsa.out1) v(xdut.xcol11.xsa.out2) v(xdut.xcol12.rbl) v(xdut.xcol12.xsa.ref) v(xdut.xcol12.xsa.out1) v(xdut.xcol12.xsa.out2) v(xdut.xcol13.rbl) v(xdut.xcol13.xsa.ref) v(xdut.xcol13.xsa.out1) v(xdut.xcol13.xsa.out2) v(xdut.xcol14.rbl) v(xdut.xcol14.xsa.ref) v(xdut.xcol14.xsa.out1) v(xdut.xcol14.xsa.out2) v(xdut.xcol15.rbl) v(xdut.xcol15.xsa.ref) v(xdut.xcol15.xsa.out1) v(xdut.xcol15.xsa.out2)
tran 20p 9.0n uic
meas tran supply find v(vdd) at=1n
let half = supply / 2
meas tran t_sae when v(xdut.sae)=$&half rise=1
let signal = unitvec(16)
let split_signal = unitvec(16)
let diff0 = v(xdut.xcol0.rbl) - v(xdut.xcol0.xsa.ref)
let split0 = v(xdut.xcol0.xsa.out2) - v(xdut.xcol0.xsa.out1)
meas tran s0 find diff0 at=t_sae
meas tran t_split0 when split0=$&half rise=1
meas tran p0 find diff0 at=t_split0
let signal[0] = s0
let split_signal[0] = p0
let diff1 = v(xdut.xcol1.xsa.ref) - v(xdut.xcol1.rbl)
let split1 = v(xdut.xcol1.xsa.out1) - v(xdut.xcol1.xsa.out2)
meas tran s1 find diff1 at=t_sae
meas tran t_split1 when split1=$&half rise=1
meas tran p1 find diff1 at=t_split1
let signal[1] = s1
let split_signal[1] = p1
let diff2 = v(xdut.xcol2.rbl) - v(xdut.xcol2.xsa.ref)
let split2 = v(xdut.xcol2.xsa.out2) - v(xdut.xcol2.xsa.out1)
meas tran s2 find diff2 at=t_sae
meas tran t_split2 when split2=$&half rise=1
meas tran p2 find diff2 at=t_split2
let signal[2] = s2
let split_signal[2] = p2
let diff3 = v(xdut.xcol3.xsa.ref) - v(xdut.xcol3.rbl)
let split3 = v(xdut.xcol3.xsa.out1) - v(xdut.xcol3.xsa.out2)
meas tran s3 find diff3 at=t_sae
meas tran t_split3 when split3=$&half rise=1
meas tran p3 find diff3 at=t_split3
let signal[3] = s3
let split_signal[3] = p3
let diff4 = v(xdut.xcol4.rbl) - v(xdut.xcol4.xsa.ref)
let split4 = v(xdut.xcol4.xsa.out2) - v(xdut.xcol4.xsa.out1)
meas tran s4 find diff4 at=t_sae
meas tran t_split4 when split4=$&half rise=1
meas tran p4 find diff4 at=t_split4
let signal[4] = s4
let split_signal[4] = p4
let diff5 = v(xdut.xcol5.xsa.ref) - v(xdut.xcol5.rbl)
let split5 = v(xdut.xcol5.xsa.out1) - v(xdut.xcol5.xsa.out2)
meas tran s5 find diff5 at=t_sae
meas tran t_split5 when split5=$&half rise=1
meas tran p5 find diff5 at=t_split5
let signal[5] = s5
let split_signal[5] = p5
let diff6 = v(xdut.xcol6.rbl) - v(xdut.xcol6.xsa.ref)
let split6 = v(xdut.xcol6.xsa.out2) - v(xdut.xcol6.xsa.out1)
meas tran s6 find diff6 at=t_sae
meas tran t_split6 when split6=$&half rise=1
meas tran p6 find diff6 at=t_split6
let signal[6] = s6
let split_signal[6] = p6
let diff7 = v(xdut.xcol7.xsa.ref) - v(xdut.xcol7.rbl)
let split7 = v(xdut.xcol7.xsa.out1) - v(xdut.xcol7.xsa.out2)
meas tran s7 find diff7 at=t_sae
meas tran t_split7 when split7=$&half rise=1
meas tran p7 find diff7 at=t_split7
let signal[7] = s7
let split_signal[7] = p7
let diff8 = v(xdut.xcol8.rbl) - v(xdut.xcol8.xsa.ref)
let split8 = v(xdut.xcol8.xsa.out2) - v(xdut.xcol8.xsa.out1)
meas tran s8 find diff8 at=t_sae
meas tran t_split8 when split8=$&half rise=1
meas tran p8 find diff8 at=t_split8
let signal[8] = s8
let split_signal[8] = p8
let diff9 = v(xdut.xcol9.xsa.ref) - v(xdut.xcol9.rbl)
let split9 = v(xdut.xcol9.xsa.out1) - v(xdut.xcol9.xsa.out2)
meas tran s9 find diff9 at=t_sae
meas tran t_split9 when split9=$&half rise=1
meas tran p9 find diff9 at=t_split9
let signal[9] = s9
let split_signal[9] = p9
let diff10 = v(xdut.xcol10.rbl) - v(xdut.xcol10.xsa.ref)
let split10 = v(xdut.xcol10.xsa.out2) - v(xdut.xcol10.xsa.out1)
meas tran s10 find diff10 at=t_sae
meas tran t_split10 when split10=$&half rise=1
meas tran p10 find diff10 at=t_split10
let signal[10] = s10
let split_signal[10] = p10
let diff11 = v(xdut.xcol11.xsa.ref) - v(xdut.xcol11.rbl)
let split11 = v(xdut.xcol11.xsa.out1) - v(xdut.xcol11.xsa.out2)
meas tran s11 find diff11 at=t_sae
meas tran t_split11 when split11=$&half rise=1
meas tran p11 find diff11 at=t_split11
let signal[11] = s11
let split_signal[11] = p11
let diff12 = v(xdut.xcol12.rbl) - v(xdut.xcol12.xsa.ref)
let split12 = v(xdut.xcol12.xsa.out2) - v(xdut.xcol12.xsa.out1)
meas tran s12 find diff12 at=t_sae
meas tran t_split12 when split12=$&half rise=1
meas tran p12 find diff12 at=t_split12
let signal[12] = s12
let split_signal[12] = p12
let diff13 = v(xdut.xcol13.xsa.ref) - v(xdut.xcol13.rbl)
let split13 = v(xdut.xcol13.xsa.out1) - v(xdut.xcol13.xsa.out2)
meas tran s13 find diff13 at=t_sae
meas tran t_split13 when split13=$&half rise=1
meas tran p13 find diff13 at=t_split13
let signal[13] = s13
let split_signal[13] = p13
let diff14 = v(xdut.xcol14.rbl) - v(xdut.xcol14.xsa.ref)
let split14 = v(xdut.xcol14.xsa.out2) - v(xdut.xcol14.xsa.out1)
meas tran s14 find diff14 at=t_sae
meas tran t_split14 when split14=$&half rise=1
meas tran p14 find diff14 at=t_split14
let signal[14] = s14
let split_signal[14] = p14
let diff15 = v(xdut.xcol15.xsa.ref) - v(xdut.xcol15.rbl)
let split15 = v(xdut.xcol15.xsa.out1) - v(xdut.xcol15.xsa.out2)
meas tran s15 find diff15 at=t_sae
meas tran t_split15 when split15=$&half rise=1
meas tran p15 find diff15 at=t_split15
let signal[15] = s15
let split_signal[15] = p15
let signal_mv = vecmin(signal) * 1000
let split_signal_mv = vecmin(split_signal) * 1000
let sae_ns = (t_sae - 4.0e-9) * 1e9
echo "signal_mv = $&signal_mv"
echo "split_signal_mv = $&split_signal_mv"
echo "sae_ns = $&sae_ns"
.endc
.end
