leak_clocked: supply current with the clock running and the inputs still
* supplies, the bench drivers on their own source
VVDD vdd 0 {vdd}
VVDDA vdda 0 {vdd}
VBUF vbuf 0 {vdd}

* reference from its own source through 1 kOhm
VVREF vrefsrc 0 {0.8*vdd}
RVREF vrefsrc vref 1k

* clock running, no access enabled
VclkSRC clk_src 0 pwl(0 0 10.000n 0 10.100n {vdd} 15.000n {vdd} 15.100n 0 20.000n 0 20.100n {vdd} 25.000n {vdd} 25.100n 0 30.000n 0 30.100n {vdd} 35.000n {vdd} 35.100n 0 40.000n 0 40.100n {vdd} 45.000n {vdd} 45.100n 0 50.000n 0 50.100n {vdd} 55.000n {vdd} 55.100n 0 60.000n 0 60.100n {vdd} 65.000n {vdd} 65.100n 0)
XclkBUF clk clk_src vbuf 0 sg13g2_buf_4
Vrst_nSRC rst_n_src 0 {vdd}
Xrst_nBUF rst_n rst_n_src vbuf 0 sg13g2_buf_1
VceSRC ce_src 0 0
XceBUF ce ce_src vbuf 0 sg13g2_buf_1
VweSRC we_src 0 0
XweBUF we we_src vbuf 0 sg13g2_buf_1
Va0SRC a0_src 0 0
Xa0BUF a0 a0_src vbuf 0 sg13g2_buf_1
Va1SRC a1_src 0 0
Xa1BUF a1 a1_src vbuf 0 sg13g2_buf_1
Va2SRC a2_src 0 0
Xa2BUF a2 a2_src vbuf 0 sg13g2_buf_1
Va3SRC a3_src 0 0
Xa3BUF a3 a3_src vbuf 0 sg13g2_buf_1
Vd0SRC d0_src 0 0
Xd0BUF d0 d0_src vbuf 0 sg13g2_buf_1
Vd1SRC d1_src 0 0
Xd1BUF d1 d1_src vbuf 0 sg13g2_buf_1
Vd2SRC d2_src 0 0
Xd2BUF d2 d2_src vbuf 0 sg13g2_buf_1
Vd3SRC d3_src 0 0
Xd3BUF d3 d3_src vbuf 0 sg13g2_buf_1
Vd4SRC d4_src 0 0
Xd4BUF d4 d4_src vbuf 0 sg13g2_buf_1
Vd5SRC d5_src 0 0
Xd5BUF d5 d5_src vbuf 0 sg13g2_buf_1
Vd6SRC d6_src 0 0
Xd6BUF d6 d6_src vbuf 0 sg13g2_buf_1
Vd7SRC d7_src 0 0
Xd7BUF d7 d7_src vbuf 0 sg13g2_buf_1
Vd8SRC d8_src 0 0
Xd8BUF d8 d8_src vbuf 0 sg13g2_buf_1
Vd9SRC d9_src 0 0
Xd9BUF d9 d9_src vbuf 0 sg13g2_buf_1
Vd10SRC d10_src 0 0
Xd10BUF d10 d10_src vbuf 0 sg13g2_buf_1
Vd11SRC d11_src 0 0
Xd11BUF d11 d11_src vbuf 0 sg13g2_buf_1
Vd12SRC d12_src 0 0
Xd12BUF d12 d12_src vbuf 0 sg13g2_buf_1
Vd13SRC d13_src 0 0
Xd13BUF d13 d13_src vbuf 0 sg13g2_buf_1
Vd14SRC d14_src 0 0
Xd14BUF d14 d14_src vbuf 0 sg13g2_buf_1
Vd15SRC d15_src 0 0
Xd15BUF d15 d15_src vbuf 0 sg13g2_buf_1

* device under test
.include $ROOT/cells/erdcell_core.sp
.include $ROOT/cells/erdcell_macro.sp
Xdut clk rst_n ce we a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vref vdd vdda 0 erdcell_macro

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

* every cell holds 0
.ic v(xdut.xcore.xcol0.xb0.qb)={vdd} v(xdut.xcore.xcol0.xb0.q)=0
.ic v(xdut.xcore.xcol0.xb1.qb)={vdd} v(xdut.xcore.xcol0.xb1.q)=0
.ic v(xdut.xcore.xcol0.xb2.qb)={vdd} v(xdut.xcore.xcol0.xb2.q)=0
.ic v(xdut.xcore.xcol0.xb3.qb)={vdd} v(xdut.xcore.xcol0.xb3.q)=0
.ic v(xdut.xcore.xcol0.xb4.qb)={vdd} v(xdut.xcore.xcol0.xb4.q)=0
.ic v(xdut.xcore.xcol0.xb5.qb)={vdd} v(xdut.xcore.xcol0.xb5.q)=0
.ic v(xdut.xcore.xcol0.xb6.qb)={vdd} v(xdut.xcore.xcol0.xb6.q)=0
.ic v(xdut.xcore.xcol0.xb7.qb)={vdd} v(xdut.xcore.xcol0.xb7.q)=0
.ic v(xdut.xcore.xcol0.xb8.qb)={vdd} v(xdut.xcore.xcol0.xb8.q)=0
.ic v(xdut.xcore.xcol0.xb9.qb)={vdd} v(xdut.xcore.xcol0.xb9.q)=0
.ic v(xdut.xcore.xcol0.xb10.qb)={vdd} v(xdut.xcore.xcol0.xb10.q)=0
.ic v(xdut.xcore.xcol0.xb11.qb)={vdd} v(xdut.xcore.xcol0.xb11.q)=0
.ic v(xdut.xcore.xcol0.xb12.qb)={vdd} v(xdut.xcore.xcol0.xb12.q)=0
.ic v(xdut.xcore.xcol0.xb13.qb)={vdd} v(xdut.xcore.xcol0.xb13.q)=0
.ic v(xdut.xcore.xcol0.xb14.qb)={vdd} v(xdut.xcore.xcol0.xb14.q)=0
.ic v(xdut.xcore.xcol0.xb15.qb)={vdd} v(xdut.xcore.xcol0.xb15.q)=0
.ic v(xdut.xcore.xcol1.xb0.qb)={vdd} v(xdut.xcore.xcol1.xb0.q)=0
.ic v(xdut.xcore.xcol1.xb1.qb)={vdd} v(xdut.xcore.xcol1.xb1.q)=0
.ic v(xdut.xcore.xcol1.xb2.qb)={vdd} v(xdut.xcore.xcol1.xb2.q)=0
.ic v(xdut.xcore.xcol1.xb3.qb)={vdd} v(xdut.xcore.xcol1.xb3.q)=0
.ic v(xdut.xcore.xcol1.xb4.qb)={vdd} v(xdut.xcore.xcol1.xb4.q)=0
.ic v(xdut.xcore.xcol1.xb5.qb)={vdd} v(xdut.xcore.xcol1.xb5.q)=0
.ic v(xdut.xcore.xcol1.xb6.qb)={vdd} v(xdut.xcore.xcol1.xb6.q)=0
.ic v(xdut.xcore.xcol1.xb7.qb)={vdd} v(xdut.xcore.xcol1.xb7.q)=0
.ic v(xdut.xcore.xcol1.xb8.qb)={vdd} v(xdut.xcore.xcol1.xb8.q)=0
.ic v(xdut.xcore.xcol1.xb9.qb)={vdd} v(xdut.xcore.xcol1.xb9.q)=0
.ic v(xdut.xcore.xcol1.xb10.qb)={vdd} v(xdut.xcore.xcol1.xb10.q)=0
.ic v(xdut.xcore.xcol1.xb11.qb)={vdd} v(xdut.xcore.xcol1.xb11.q)=0
.ic v(xdut.xcore.xcol1.xb12.qb)={vdd} v(xdut.xcore.xcol1.xb12.q)=0
.ic v(xdut.xcore.xcol1.xb13.qb)={vdd} v(xdut.xcore.xcol1.xb13.q)=0
.ic v(xdut.xcore.xcol1.xb14.qb)={vdd} v(xdut.xcore.xcol1.xb14.q)=0
.ic v(xdut.xcore.xcol1.xb15.qb)={vdd} v(xdut.xcore.xcol1.xb15.q)=0
.ic v(xdut.xcore.xcol2.xb0.qb)={vdd} v(xdut.xcore.xcol2.xb0.q)=0
.ic v(xdut.xcore.xcol2.xb1.qb)={vdd} v(xdut.xcore.xcol2.xb1.q)=0
.ic v(xdut.xcore.xcol2.xb2.qb)={vdd} v(xdut.xcore.xcol2.xb2.q)=0
.ic v(xdut.xcore.xcol2.xb3.qb)={vdd} v(xdut.xcore.xcol2.xb3.q)=0
.ic v(xdut.xcore.xcol2.xb4.qb)={vdd} v(xdut.xcore.xcol2.xb4.q)=0
.ic v(xdut.xcore.xcol2.xb5.qb)={vdd} v(xdut.xcore.xcol2.xb5.q)=0
.ic v(xdut.xcore.xcol2.xb6.qb)={vdd} v(xdut.xcore.xcol2.xb6.q)=0
.ic v(xdut.xcore.xcol2.xb7.qb)={vdd} v(xdut.xcore.xcol2.xb7.q)=0
.ic v(xdut.xcore.xcol2.xb8.qb)={vdd} v(xdut.xcore.xcol2.xb8.q)=0
.ic v(xdut.xcore.xcol2.xb9.qb)={vdd} v(xdut.xcore.xcol2.xb9.q)=0
.ic v(xdut.xcore.xcol2.xb10.qb)={vdd} v(xdut.xcore.xcol2.xb10.q)=0
.ic v(xdut.xcore.xcol2.xb11.qb)={vdd} v(xdut.xcore.xcol2.xb11.q)=0
.ic v(xdut.xcore.xcol2.xb12.qb)={vdd} v(xdut.xcore.xcol2.xb12.q)=0
.ic v(xdut.xcore.xcol2.xb13.qb)={vdd} v(xdut.xcore.xcol2.xb13.q)=0
.ic v(xdut.xcore.xcol2.xb14.qb)={vdd} v(xdut.xcore.xcol2.xb14.q)=0
.ic v(xdut.xcore.xcol2.xb15.qb)={vdd} v(xdut.xcore.xcol2.xb15.q)=0
.ic v(xdut.xcore.xcol3.xb0.qb)={vdd} v(xdut.xcore.xcol3.xb0.q)=0
.ic v(xdut.xcore.xcol3.xb1.qb)={vdd} v(xdut.xcore.xcol3.xb1.q)=0
.ic v(xdut.xcore.xcol3.xb2.qb)={vdd} v(xdut.xcore.xcol3.xb2.q)=0
.ic v(xdut.xcore.xcol3.xb3.qb)={vdd} v(xdut.xcore.xcol3.xb3.q)=0
.ic v(xdut.xcore.xcol3.xb4.qb)={vdd} v(xdut.xcore.xcol3.xb4.q)=0
.ic v(xdut.xcore.xcol3.xb5.qb)={vdd} v(xdut.xcore.xcol3.xb5.q)=0
.ic v(xdut.xcore.xcol3.xb6.qb)={vdd} v(xdut.xcore.xcol3.xb6.q)=0
.ic v(xdut.xcore.xcol3.xb7.qb)={vdd} v(xdut.xcore.xcol3.xb7.q)=0
.ic v(xdut.xcore.xcol3.xb8.qb)={vdd} v(xdut.xcore.xcol3.xb8.q)=0
.ic v(xdut.xcore.xcol3.xb9.qb)={vdd} v(xdut.xcore.xcol3.xb9.q)=0
.ic v(xdut.xcore.xcol3.xb10.qb)={vdd} v(xdut.xcore.xcol3.xb10.q)=0
.ic v(xdut.xcore.xcol3.xb11.qb)={vdd} v(xdut.xcore.xcol3.xb11.q)=0
.ic v(xdut.xcore.xcol3.xb12.qb)={vdd} v(xdut.xcore.xcol3.xb12.q)=0
.ic v(xdut.xcore.xcol3.xb13.qb)={vdd} v(xdut.xcore.xcol3.xb13.q)=0
.ic v(xdut.xcore.xcol3.xb14.qb)={vdd} v(xdut.xcore.xcol3.xb14.q)=0
.ic v(xdut.xcore.xcol3.xb15.qb)={vdd} v(xdut.xcore.xcol3.xb15.q)=0
.ic v(xdut.xcore.xcol4.xb0.qb)={vdd} v(xdut.xcore.xcol4.xb0.q)=0
.ic v(xdut.xcore.xcol4.xb1.qb)={vdd} v(xdut.xcore.xcol4.xb1.q)=0
.ic v(xdut.xcore.xcol4.xb2.qb)={vdd} v(xdut.xcore.xcol4.xb2.q)=0
.ic v(xdut.xcore.xcol4.xb3.qb)={vdd} v(xdut.xcore.xcol4.xb3.q)=0
.ic v(xdut.xcore.xcol4.xb4.qb)={vdd} v(xdut.xcore.xcol4.xb4.q)=0
.ic v(xdut.xcore.xcol4.xb5.qb)={vdd} v(xdut.xcore.xcol4.xb5.q)=0
.ic v(xdut.xcore.xcol4.xb6.qb)={vdd} v(xdut.xcore.xcol4.xb6.q)=0
.ic v(xdut.xcore.xcol4.xb7.qb)={vdd} v(xdut.xcore.xcol4.xb7.q)=0
.ic v(xdut.xcore.xcol4.xb8.qb)={vdd} v(xdut.xcore.xcol4.xb8.q)=0
.ic v(xdut.xcore.xcol4.xb9.qb)={vdd} v(xdut.xcore.xcol4.xb9.q)=0
.ic v(xdut.xcore.xcol4.xb10.qb)={vdd} v(xdut.xcore.xcol4.xb10.q)=0
.ic v(xdut.xcore.xcol4.xb11.qb)={vdd} v(xdut.xcore.xcol4.xb11.q)=0
.ic v(xdut.xcore.xcol4.xb12.qb)={vdd} v(xdut.xcore.xcol4.xb12.q)=0
.ic v(xdut.xcore.xcol4.xb13.qb)={vdd} v(xdut.xcore.xcol4.xb13.q)=0
.ic v(xdut.xcore.xcol4.xb14.qb)={vdd} v(xdut.xcore.xcol4.xb14.q)=0
.ic v(xdut.xcore.xcol4.xb15.qb)={vdd} v(xdut.xcore.xcol4.xb15.q)=0
.ic v(xdut.xcore.xcol5.xb0.qb)={vdd} v(xdut.xcore.xcol5.xb0.q)=0
.ic v(xdut.xcore.xcol5.xb1.qb)={vdd} v(xdut.xcore.xcol5.xb1.q)=0
.ic v(xdut.xcore.xcol5.xb2.qb)={vdd} v(xdut.xcore.xcol5.xb2.q)=0
.ic v(xdut.xcore.xcol5.xb3.qb)={vdd} v(xdut.xcore.xcol5.xb3.q)=0
.ic v(xdut.xcore.xcol5.xb4.qb)={vdd} v(xdut.xcore.xcol5.xb4.q)=0
.ic v(xdut.xcore.xcol5.xb5.qb)={vdd} v(xdut.xcore.xcol5.xb5.q)=0
.ic v(xdut.xcore.xcol5.xb6.qb)={vdd} v(xdut.xcore.xcol5.xb6.q)=0
.ic v(xdut.xcore.xcol5.xb7.qb)={vdd} v(xdut.xcore.xcol5.xb7.q)=0
.ic v(xdut.xcore.xcol5.xb8.qb)={vdd} v(xdut.xcore.xcol5.xb8.q)=0
.ic v(xdut.xcore.xcol5.xb9.qb)={vdd} v(xdut.xcore.xcol5.xb9.q)=0
.ic v(xdut.xcore.xcol5.xb10.qb)={vdd} v(xdut.xcore.xcol5.xb10.q)=0
.ic v(xdut.xcore.xcol5.xb11.qb)={vdd} v(xdut.xcore.xcol5.xb11.q)=0
.ic v(xdut.xcore.xcol5.xb12.qb)={vdd} v(xdut.xcore.xcol5.xb12.q)=0
.ic v(xdut.xcore.xcol5.xb13.qb)={vdd} v(xdut.xcore.xcol5.xb13.q)=0
.ic v(xdut.xcore.xcol5.xb14.qb)={vdd} v(xdut.xcore.xcol5.xb14.q)=0
.ic v(xdut.xcore.xcol5.xb15.qb)={vdd} v(xdut.xcore.xcol5.xb15.q)=0
.ic v(xdut.xcore.xcol6.xb0.qb)={vdd} v(xdut.xcore.xcol6.xb0.q)=0
.ic v(xdut.xcore.xcol6.xb1.qb)={vdd} v(xdut.xcore.xcol6.xb1.q)=0
.ic v(xdut.xcore.xcol6.xb2.qb)={vdd} v(xdut.xcore.xcol6.xb2.q)=0
.ic v(xdut.xcore.xcol6.xb3.qb)={vdd} v(xdut.xcore.xcol6.xb3.q)=0
.ic v(xdut.xcore.xcol6.xb4.qb)={vdd} v(xdut.xcore.xcol6.xb4.q)=0
.ic v(xdut.xcore.xcol6.xb5.qb)={vdd} v(xdut.xcore.xcol6.xb5.q)=0
.ic v(xdut.xcore.xcol6.xb6.qb)={vdd} v(xdut.xcore.xcol6.xb6.q)=0
.ic v(xdut.xcore.xcol6.xb7.qb)={vdd} v(xdut.xcore.xcol6.xb7.q)=0
.ic v(xdut.xcore.xcol6.xb8.qb)={vdd} v(xdut.xcore.xcol6.xb8.q)=0
.ic v(xdut.xcore.xcol6.xb9.qb)={vdd} v(xdut.xcore.xcol6.xb9.q)=0
.ic v(xdut.xcore.xcol6.xb10.qb)={vdd} v(xdut.xcore.xcol6.xb10.q)=0
.ic v(xdut.xcore.xcol6.xb11.qb)={vdd} v(xdut.xcore.xcol6.xb11.q)=0
.ic v(xdut.xcore.xcol6.xb12.qb)={vdd} v(xdut.xcore.xcol6.xb12.q)=0
.ic v(xdut.xcore.xcol6.xb13.qb)={vdd} v(xdut.xcore.xcol6.xb13.q)=0
.ic v(xdut.xcore.xcol6.xb14.qb)={vdd} v(xdut.xcore.xcol6.xb14.q)=0
.ic v(xdut.xcore.xcol6.xb15.qb)={vdd} v(xdut.xcore.xcol6.xb15.q)=0
.ic v(xdut.xcore.xcol7.xb0.qb)={vdd} v(xdut.xcore.xcol7.xb0.q)=0
.ic v(xdut.xcore.xcol7.xb1.qb)={vdd} v(xdut.xcore.xcol7.xb1.q)=0
.ic v(xdut.xcore.xcol7.xb2.qb)={vdd} v(xdut.xcore.xcol7.xb2.q)=0
.ic v(xdut.xcore.xcol7.xb3.qb)={vdd} v(xdut.xcore.xcol7.xb3.q)=0
.ic v(xdut.xcore.xcol7.xb4.qb)={vdd} v(xdut.xcore.xcol7.xb4.q)=0
.ic v(xdut.xcore.xcol7.xb5.qb)={vdd} v(xdut.xcore.xcol7.xb5.q)=0
.ic v(xdut.xcore.xcol7.xb6.qb)={vdd} v(xdut.xcore.xcol7.xb6.q)=0
.ic v(xdut.xcore.xcol7.xb7.qb)={vdd} v(xdut.xcore.xcol7.xb7.q)=0
.ic v(xdut.xcore.xcol7.xb8.qb)={vdd} v(xdut.xcore.xcol7.xb8.q)=0
.ic v(xdut.xcore.xcol7.xb9.qb)={vdd} v(xdut.xcore.xcol7.xb9.q)=0
.ic v(xdut.xcore.xcol7.xb10.qb)={vdd} v(xdut.xcore.xcol7.xb10.q)=0
.ic v(xdut.xcore.xcol7.xb11.qb)={vdd} v(xdut.xcore.xcol7.xb11.q)=0
.ic v(xdut.xcore.xcol7.xb12.qb)={vdd} v(xdut.xcore.xcol7.xb12.q)=0
.ic v(xdut.xcore.xcol7.xb13.qb)={vdd} v(xdut.xcore.xcol7.xb13.q)=0
.ic v(xdut.xcore.xcol7.xb14.qb)={vdd} v(xdut.xcore.xcol7.xb14.q)=0
.ic v(xdut.xcore.xcol7.xb15.qb)={vdd} v(xdut.xcore.xcol7.xb15.q)=0
.ic v(xdut.xcore.xcol8.xb0.qb)={vdd} v(xdut.xcore.xcol8.xb0.q)=0
.ic v(xdut.xcore.xcol8.xb1.qb)={vdd} v(xdut.xcore.xcol8.xb1.q)=0
.ic v(xdut.xcore.xcol8.xb2.qb)={vdd} v(xdut.xcore.xcol8.xb2.q)=0
.ic v(xdut.xcore.xcol8.xb3.qb)={vdd} v(xdut.xcore.xcol8.xb3.q)=0
.ic v(xdut.xcore.xcol8.xb4.qb)={vdd} v(xdut.xcore.xcol8.xb4.q)=0
.ic v(xdut.xcore.xcol8.xb5.qb)={vdd} v(xdut.xcore.xcol8.xb5.q)=0
.ic v(xdut.xcore.xcol8.xb6.qb)={vdd} v(xdut.xcore.xcol8.xb6.q)=0
.ic v(xdut.xcore.xcol8.xb7.qb)={vdd} v(xdut.xcore.xcol8.xb7.q)=0
.ic v(xdut.xcore.xcol8.xb8.qb)={vdd} v(xdut.xcore.xcol8.xb8.q)=0
.ic v(xdut.xcore.xcol8.xb9.qb)={vdd} v(xdut.xcore.xcol8.xb9.q)=0
.ic v(xdut.xcore.xcol8.xb10.qb)={vdd} v(xdut.xcore.xcol8.xb10.q)=0
.ic v(xdut.xcore.xcol8.xb11.qb)={vdd} v(xdut.xcore.xcol8.xb11.q)=0
.ic v(xdut.xcore.xcol8.xb12.qb)={vdd} v(xdut.xcore.xcol8.xb12.q)=0
.ic v(xdut.xcore.xcol8.xb13.qb)={vdd} v(xdut.xcore.xcol8.xb13.q)=0
.ic v(xdut.xcore.xcol8.xb14.qb)={vdd} v(xdut.xcore.xcol8.xb14.q)=0
.ic v(xdut.xcore.xcol8.xb15.qb)={vdd} v(xdut.xcore.xcol8.xb15.q)=0
.ic v(xdut.xcore.xcol9.xb0.qb)={vdd} v(xdut.xcore.xcol9.xb0.q)=0
.ic v(xdut.xcore.xcol9.xb1.qb)={vdd} v(xdut.xcore.xcol9.xb1.q)=0
.ic v(xdut.xcore.xcol9.xb2.qb)={vdd} v(xdut.xcore.xcol9.xb2.q)=0
.ic v(xdut.xcore.xcol9.xb3.qb)={vdd} v(xdut.xcore.xcol9.xb3.q)=0
.ic v(xdut.xcore.xcol9.xb4.qb)={vdd} v(xdut.xcore.xcol9.xb4.q)=0
.ic v(xdut.xcore.xcol9.xb5.qb)={vdd} v(xdut.xcore.xcol9.xb5.q)=0
.ic v(xdut.xcore.xcol9.xb6.qb)={vdd} v(xdut.xcore.xcol9.xb6.q)=0
.ic v(xdut.xcore.xcol9.xb7.qb)={vdd} v(xdut.xcore.xcol9.xb7.q)=0
.ic v(xdut.xcore.xcol9.xb8.qb)={vdd} v(xdut.xcore.xcol9.xb8.q)=0
.ic v(xdut.xcore.xcol9.xb9.qb)={vdd} v(xdut.xcore.xcol9.xb9.q)=0
.ic v(xdut.xcore.xcol9.xb10.qb)={vdd} v(xdut.xcore.xcol9.xb10.q)=0
.ic v(xdut.xcore.xcol9.xb11.qb)={vdd} v(xdut.xcore.xcol9.xb11.q)=0
.ic v(xdut.xcore.xcol9.xb12.qb)={vdd} v(xdut.xcore.xcol9.xb12.q)=0
.ic v(xdut.xcore.xcol9.xb13.qb)={vdd} v(xdut.xcore.xcol9.xb13.q)=0
.ic v(xdut.xcore.xcol9.xb14.qb)={vdd} v(xdut.xcore.xcol9.xb14.q)=0
.ic v(xdut.xcore.xcol9.xb15.qb)={vdd} v(xdut.xcore.xcol9.xb15.q)=0
.ic v(xdut.xcore.xcol10.xb0.qb)={vdd} v(xdut.xcore.xcol10.xb0.q)=0
.ic v(xdut.xcore.xcol10.xb1.qb)={vdd} v(xdut.xcore.xcol10.xb1.q)=0
.ic v(xdut.xcore.xcol10.xb2.qb)={vdd} v(xdut.xcore.xcol10.xb2.q)=0
.ic v(xdut.xcore.xcol10.xb3.qb)={vdd} v(xdut.xcore.xcol10.xb3.q)=0
.ic v(xdut.xcore.xcol10.xb4.qb)={vdd} v(xdut.xcore.xcol10.xb4.q)=0
.ic v(xdut.xcore.xcol10.xb5.qb)={vdd} v(xdut.xcore.xcol10.xb5.q)=0
.ic v(xdut.xcore.xcol10.xb6.qb)={vdd} v(xdut.xcore.xcol10.xb6.q)=0
.ic v(xdut.xcore.xcol10.xb7.qb)={vdd} v(xdut.xcore.xcol10.xb7.q)=0
.ic v(xdut.xcore.xcol10.xb8.qb)={vdd} v(xdut.xcore.xcol10.xb8.q)=0
.ic v(xdut.xcore.xcol10.xb9.qb)={vdd} v(xdut.xcore.xcol10.xb9.q)=0
.ic v(xdut.xcore.xcol10.xb10.qb)={vdd} v(xdut.xcore.xcol10.xb10.q)=0
.ic v(xdut.xcore.xcol10.xb11.qb)={vdd} v(xdut.xcore.xcol10.xb11.q)=0
.ic v(xdut.xcore.xcol10.xb12.qb)={vdd} v(xdut.xcore.xcol10.xb12.q)=0
.ic v(xdut.xcore.xcol10.xb13.qb)={vdd} v(xdut.xcore.xcol10.xb13.q)=0
.ic v(xdut.xcore.xcol10.xb14.qb)={vdd} v(xdut.xcore.xcol10.xb14.q)=0
.ic v(xdut.xcore.xcol10.xb15.qb)={vdd} v(xdut.xcore.xcol10.xb15.q)=0
.ic v(xdut.xcore.xcol11.xb0.qb)={vdd} v(xdut.xcore.xcol11.xb0.q)=0
.ic v(xdut.xcore.xcol11.xb1.qb)={vdd} v(xdut.xcore.xcol11.xb1.q)=0
.ic v(xdut.xcore.xcol11.xb2.qb)={vdd} v(xdut.xcore.xcol11.xb2.q)=0
.ic v(xdut.xcore.xcol11.xb3.qb)={vdd} v(xdut.xcore.xcol11.xb3.q)=0
.ic v(xdut.xcore.xcol11.xb4.qb)={vdd} v(xdut.xcore.xcol11.xb4.q)=0
.ic v(xdut.xcore.xcol11.xb5.qb)={vdd} v(xdut.xcore.xcol11.xb5.q)=0
.ic v(xdut.xcore.xcol11.xb6.qb)={vdd} v(xdut.xcore.xcol11.xb6.q)=0
.ic v(xdut.xcore.xcol11.xb7.qb)={vdd} v(xdut.xcore.xcol11.xb7.q)=0
.ic v(xdut.xcore.xcol11.xb8.qb)={vdd} v(xdut.xcore.xcol11.xb8.q)=0
.ic v(xdut.xcore.xcol11.xb9.qb)={vdd} v(xdut.xcore.xcol11.xb9.q)=0
.ic v(xdut.xcore.xcol11.xb10.qb)={vdd} v(xdut.xcore.xcol11.xb10.q)=0
.ic v(xdut.xcore.xcol11.xb11.qb)={vdd} v(xdut.xcore.xcol11.xb11.q)=0
.ic v(xdut.xcore.xcol11.xb12.qb)={vdd} v(xdut.xcore.xcol11.xb12.q)=0
.ic v(xdut.xcore.xcol11.xb13.qb)={vdd} v(xdut.xcore.xcol11.xb13.q)=0
.ic v(xdut.xcore.xcol11.xb14.qb)={vdd} v(xdut.xcore.xcol11.xb14.q)=0
.ic v(xdut.xcore.xcol11.xb15.qb)={vdd} v(xdut.xcore.xcol11.xb15.q)=0
.ic v(xdut.xcore.xcol12.xb0.qb)={vdd} v(xdut.xcore.xcol12.xb0.q)=0
.ic v(xdut.xcore.xcol12.xb1.qb)={vdd} v(xdut.xcore.xcol12.xb1.q)=0
.ic v(xdut.xcore.xcol12.xb2.qb)={vdd} v(xdut.xcore.xcol12.xb2.q)=0
.ic v(xdut.xcore.xcol12.xb3.qb)={vdd} v(xdut.xcore.xcol12.xb3.q)=0
.ic v(xdut.xcore.xcol12.xb4.qb)={vdd} v(xdut.xcore.xcol12.xb4.q)=0
.ic v(xdut.xcore.xcol12.xb5.qb)={vdd} v(xdut.xcore.xcol12.xb5.q)=0
.ic v(xdut.xcore.xcol12.xb6.qb)={vdd} v(xdut.xcore.xcol12.xb6.q)=0
.ic v(xdut.xcore.xcol12.xb7.qb)={vdd} v(xdut.xcore.xcol12.xb7.q)=0
.ic v(xdut.xcore.xcol12.xb8.qb)={vdd} v(xdut.xcore.xcol12.xb8.q)=0
.ic v(xdut.xcore.xcol12.xb9.qb)={vdd} v(xdut.xcore.xcol12.xb9.q)=0
.ic v(xdut.xcore.xcol12.xb10.qb)={vdd} v(xdut.xcore.xcol12.xb10.q)=0
.ic v(xdut.xcore.xcol12.xb11.qb)={vdd} v(xdut.xcore.xcol12.xb11.q)=0
.ic v(xdut.xcore.xcol12.xb12.qb)={vdd} v(xdut.xcore.xcol12.xb12.q)=0
.ic v(xdut.xcore.xcol12.xb13.qb)={vdd} v(xdut.xcore.xcol12.xb13.q)=0
.ic v(xdut.xcore.xcol12.xb14.qb)={vdd} v(xdut.xcore.xcol12.xb14.q)=0
.ic v(xdut.xcore.xcol12.xb15.qb)={vdd} v(xdut.xcore.xcol12.xb15.q)=0
.ic v(xdut.xcore.xcol13.xb0.qb)={vdd} v(xdut.xcore.xcol13.xb0.q)=0
.ic v(xdut.xcore.xcol13.xb1.qb)={vdd} v(xdut.xcore.xcol13.xb1.q)=0
.ic v(xdut.xcore.xcol13.xb2.qb)={vdd} v(xdut.xcore.xcol13.xb2.q)=0
.ic v(xdut.xcore.xcol13.xb3.qb)={vdd} v(xdut.xcore.xcol13.xb3.q)=0
.ic v(xdut.xcore.xcol13.xb4.qb)={vdd} v(xdut.xcore.xcol13.xb4.q)=0
.ic v(xdut.xcore.xcol13.xb5.qb)={vdd} v(xdut.xcore.xcol13.xb5.q)=0
.ic v(xdut.xcore.xcol13.xb6.qb)={vdd} v(xdut.xcore.xcol13.xb6.q)=0
.ic v(xdut.xcore.xcol13.xb7.qb)={vdd} v(xdut.xcore.xcol13.xb7.q)=0
.ic v(xdut.xcore.xcol13.xb8.qb)={vdd} v(xdut.xcore.xcol13.xb8.q)=0
.ic v(xdut.xcore.xcol13.xb9.qb)={vdd} v(xdut.xcore.xcol13.xb9.q)=0
.ic v(xdut.xcore.xcol13.xb10.qb)={vdd} v(xdut.xcore.xcol13.xb10.q)=0
.ic v(xdut.xcore.xcol13.xb11.qb)={vdd} v(xdut.xcore.xcol13.xb11.q)=0
.ic v(xdut.xcore.xcol13.xb12.qb)={vdd} v(xdut.xcore.xcol13.xb12.q)=0
.ic v(xdut.xcore.xcol13.xb13.qb)={vdd} v(xdut.xcore.xcol13.xb13.q)=0
.ic v(xdut.xcore.xcol13.xb14.qb)={vdd} v(xdut.xcore.xcol13.xb14.q)=0
.ic v(xdut.xcore.xcol13.xb15.qb)={vdd} v(xdut.xcore.xcol13.xb15.q)=0
.ic v(xdut.xcore.xcol14.xb0.qb)={vdd} v(xdut.xcore.xcol14.xb0.q)=0
.ic v(xdut.xcore.xcol14.xb1.qb)={vdd} v(xdut.xcore.xcol14.xb1.q)=0
.ic v(xdut.xcore.xcol14.xb2.qb)={vdd} v(xdut.xcore.xcol14.xb2.q)=0
.ic v(xdut.xcore.xcol14.xb3.qb)={vdd} v(xdut.xcore.xcol14.xb3.q)=0
.ic v(xdut.xcore.xcol14.xb4.qb)={vdd} v(xdut.xcore.xcol14.xb4.q)=0
.ic v(xdut.xcore.xcol14.xb5.qb)={vdd} v(xdut.xcore.xcol14.xb5.q)=0
.ic v(xdut.xcore.xcol14.xb6.qb)={vdd} v(xdut.xcore.xcol14.xb6.q)=0
.ic v(xdut.xcore.xcol14.xb7.qb)={vdd} v(xdut.xcore.xcol14.xb7.q)=0
.ic v(xdut.xcore.xcol14.xb8.qb)={vdd} v(xdut.xcore.xcol14.xb8.q)=0
.ic v(xdut.xcore.xcol14.xb9.qb)={vdd} v(xdut.xcore.xcol14.xb9.q)=0
.ic v(xdut.xcore.xcol14.xb10.qb)={vdd} v(xdut.xcore.xcol14.xb10.q)=0
.ic v(xdut.xcore.xcol14.xb11.qb)={vdd} v(xdut.xcore.xcol14.xb11.q)=0
.ic v(xdut.xcore.xcol14.xb12.qb)={vdd} v(xdut.xcore.xcol14.xb12.q)=0
.ic v(xdut.xcore.xcol14.xb13.qb)={vdd} v(xdut.xcore.xcol14.xb13.q)=0
.ic v(xdut.xcore.xcol14.xb14.qb)={vdd} v(xdut.xcore.xcol14.xb14.q)=0
.ic v(xdut.xcore.xcol14.xb15.qb)={vdd} v(xdut.xcore.xcol14.xb15.q)=0
.ic v(xdut.xcore.xcol15.xb0.qb)={vdd} v(xdut.xcore.xcol15.xb0.q)=0
.ic v(xdut.xcore.xcol15.xb1.qb)={vdd} v(xdut.xcore.xcol15.xb1.q)=0
.ic v(xdut.xcore.xcol15.xb2.qb)={vdd} v(xdut.xcore.xcol15.xb2.q)=0
.ic v(xdut.xcore.xcol15.xb3.qb)={vdd} v(xdut.xcore.xcol15.xb3.q)=0
.ic v(xdut.xcore.xcol15.xb4.qb)={vdd} v(xdut.xcore.xcol15.xb4.q)=0
.ic v(xdut.xcore.xcol15.xb5.qb)={vdd} v(xdut.xcore.xcol15.xb5.q)=0
.ic v(xdut.xcore.xcol15.xb6.qb)={vdd} v(xdut.xcore.xcol15.xb6.q)=0
.ic v(xdut.xcore.xcol15.xb7.qb)={vdd} v(xdut.xcore.xcol15.xb7.q)=0
.ic v(xdut.xcore.xcol15.xb8.qb)={vdd} v(xdut.xcore.xcol15.xb8.q)=0
.ic v(xdut.xcore.xcol15.xb9.qb)={vdd} v(xdut.xcore.xcol15.xb9.q)=0
.ic v(xdut.xcore.xcol15.xb10.qb)={vdd} v(xdut.xcore.xcol15.xb10.q)=0
.ic v(xdut.xcore.xcol15.xb11.qb)={vdd} v(xdut.xcore.xcol15.xb11.q)=0
.ic v(xdut.xcore.xcol15.xb12.qb)={vdd} v(xdut.xcore.xcol15.xb12.q)=0
.ic v(xdut.xcore.xcol15.xb13.qb)={vdd} v(xdut.xcore.xcol15.xb13.q)=0
.ic v(xdut.xcore.xcol15.xb14.qb)={vdd} v(xdut.xcore.xcol15.xb14.q)=0
.ic v(xdut.xcore.xcol15.xb15.qb)={vdd} v(xdut.xcore.xcol15.xb15.q)=0

.control
save i(vvdd) i(vvdda)
tran 50p 60n uic
meas tran vdd_avg avg i(vvdd) from=40n to=60n
meas tran vdda_avg avg i(vvdda) from=40n to=60n
let periphery_na = -vdd_avg / 256 * 1e9
let cell_na = -vdda_avg / 256 * 1e9
let per_bit_na = periphery_na + cell_na
echo "per_bit_na = $&per_bit_na"
echo "cell_na = $&cell_na"
echo "periphery_na = $&periphery_na"
.endc
.end
