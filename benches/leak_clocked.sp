leak_clocked: supply current with the clock running and no access, both stored patterns
* Typed out by benches/make_benches.py: change the script, not this file.
* bench drivers on their own source
VBUF vbuf 0 {vdd}

* supplies and reference of the macro holding all zeros
VVDDzeros vddzeros 0 {vdd}
VVDDAzeros vddazeros 0 {vdd}
VVREFzeros vrefsrczeros 0 {0.83*vdd}
RVREFzeros vrefsrczeros vrefzeros 1k

* supplies and reference of the macro holding the checkerboard
VVDDboard vddboard 0 {vdd}
VVDDAboard vddaboard 0 {vdd}
VVREFboard vrefsrcboard 0 {0.83*vdd}
RVREFboard vrefsrcboard vrefboard 1k

* clock running, no access enabled
VclkSRC clk_src 0 pwl(0 0 10.000n 0 10.100n {vdd} 15.000n {vdd} 15.100n 0 20.000n 0 20.100n {vdd} 25.000n {vdd} 25.100n 0 30.000n 0 30.100n {vdd} 35.000n {vdd} 35.100n 0 40.000n 0 40.100n {vdd} 45.000n {vdd} 45.100n 0 50.000n 0 50.100n {vdd} 55.000n {vdd} 55.100n 0 60.000n 0 60.100n {vdd} 65.000n {vdd} 65.100n 0 70.000n 0 70.100n {vdd} 75.000n {vdd} 75.100n 0 80.000n 0 80.100n {vdd} 85.000n {vdd} 85.100n 0 90.000n 0 90.100n {vdd} 95.000n {vdd} 95.100n 0 100.000n 0 100.100n {vdd} 105.000n {vdd} 105.100n 0)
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
Xdutzeros clk rst_n ce we a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0zeros q1zeros q2zeros q3zeros q4zeros q5zeros q6zeros q7zeros q8zeros q9zeros q10zeros q11zeros q12zeros q13zeros q14zeros q15zeros vrefzeros vddzeros vddazeros 0 erdcell_macro
Xdutboard clk rst_n ce we a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0board q1board q2board q3board q4board q5board q6board q7board q8board q9board q10board q11board q12board q13board q14board q15board vrefboard vddboard vddaboard 0 erdcell_macro

* output loads of zeros
CQ0zeros q0zeros 0 10f
CQ1zeros q1zeros 0 10f
CQ2zeros q2zeros 0 10f
CQ3zeros q3zeros 0 10f
CQ4zeros q4zeros 0 10f
CQ5zeros q5zeros 0 10f
CQ6zeros q6zeros 0 10f
CQ7zeros q7zeros 0 10f
CQ8zeros q8zeros 0 10f
CQ9zeros q9zeros 0 10f
CQ10zeros q10zeros 0 10f
CQ11zeros q11zeros 0 10f
CQ12zeros q12zeros 0 10f
CQ13zeros q13zeros 0 10f
CQ14zeros q14zeros 0 10f
CQ15zeros q15zeros 0 10f

* output loads of board
CQ0board q0board 0 10f
CQ1board q1board 0 10f
CQ2board q2board 0 10f
CQ3board q3board 0 10f
CQ4board q4board 0 10f
CQ5board q5board 0 10f
CQ6board q6board 0 10f
CQ7board q7board 0 10f
CQ8board q8board 0 10f
CQ9board q9board 0 10f
CQ10board q10board 0 10f
CQ11board q11board 0 10f
CQ12board q12board 0 10f
CQ13board q13board 0 10f
CQ14board q14board 0 10f
CQ15board q15board 0 10f

* stored all zeros
.ic v(xdutzeros.xcore.xcol0.xb0_qb)={vdd} v(xdutzeros.xcore.xcol0.xb0_q)=0
.ic v(xdutzeros.xcore.xcol0.xb1_qb)={vdd} v(xdutzeros.xcore.xcol0.xb1_q)=0
.ic v(xdutzeros.xcore.xcol0.xb2_qb)={vdd} v(xdutzeros.xcore.xcol0.xb2_q)=0
.ic v(xdutzeros.xcore.xcol0.xb3_qb)={vdd} v(xdutzeros.xcore.xcol0.xb3_q)=0
.ic v(xdutzeros.xcore.xcol0.xb4_qb)={vdd} v(xdutzeros.xcore.xcol0.xb4_q)=0
.ic v(xdutzeros.xcore.xcol0.xb5_qb)={vdd} v(xdutzeros.xcore.xcol0.xb5_q)=0
.ic v(xdutzeros.xcore.xcol0.xb6_qb)={vdd} v(xdutzeros.xcore.xcol0.xb6_q)=0
.ic v(xdutzeros.xcore.xcol0.xb7_qb)={vdd} v(xdutzeros.xcore.xcol0.xb7_q)=0
.ic v(xdutzeros.xcore.xcol0.xb8_qb)={vdd} v(xdutzeros.xcore.xcol0.xb8_q)=0
.ic v(xdutzeros.xcore.xcol0.xb9_qb)={vdd} v(xdutzeros.xcore.xcol0.xb9_q)=0
.ic v(xdutzeros.xcore.xcol0.xb10_qb)={vdd} v(xdutzeros.xcore.xcol0.xb10_q)=0
.ic v(xdutzeros.xcore.xcol0.xb11_qb)={vdd} v(xdutzeros.xcore.xcol0.xb11_q)=0
.ic v(xdutzeros.xcore.xcol0.xb12_qb)={vdd} v(xdutzeros.xcore.xcol0.xb12_q)=0
.ic v(xdutzeros.xcore.xcol0.xb13_qb)={vdd} v(xdutzeros.xcore.xcol0.xb13_q)=0
.ic v(xdutzeros.xcore.xcol0.xb14_qb)={vdd} v(xdutzeros.xcore.xcol0.xb14_q)=0
.ic v(xdutzeros.xcore.xcol0.xb15_qb)={vdd} v(xdutzeros.xcore.xcol0.xb15_q)=0
.ic v(xdutzeros.xcore.xcol1.xb0_qb)={vdd} v(xdutzeros.xcore.xcol1.xb0_q)=0
.ic v(xdutzeros.xcore.xcol1.xb1_qb)={vdd} v(xdutzeros.xcore.xcol1.xb1_q)=0
.ic v(xdutzeros.xcore.xcol1.xb2_qb)={vdd} v(xdutzeros.xcore.xcol1.xb2_q)=0
.ic v(xdutzeros.xcore.xcol1.xb3_qb)={vdd} v(xdutzeros.xcore.xcol1.xb3_q)=0
.ic v(xdutzeros.xcore.xcol1.xb4_qb)={vdd} v(xdutzeros.xcore.xcol1.xb4_q)=0
.ic v(xdutzeros.xcore.xcol1.xb5_qb)={vdd} v(xdutzeros.xcore.xcol1.xb5_q)=0
.ic v(xdutzeros.xcore.xcol1.xb6_qb)={vdd} v(xdutzeros.xcore.xcol1.xb6_q)=0
.ic v(xdutzeros.xcore.xcol1.xb7_qb)={vdd} v(xdutzeros.xcore.xcol1.xb7_q)=0
.ic v(xdutzeros.xcore.xcol1.xb8_qb)={vdd} v(xdutzeros.xcore.xcol1.xb8_q)=0
.ic v(xdutzeros.xcore.xcol1.xb9_qb)={vdd} v(xdutzeros.xcore.xcol1.xb9_q)=0
.ic v(xdutzeros.xcore.xcol1.xb10_qb)={vdd} v(xdutzeros.xcore.xcol1.xb10_q)=0
.ic v(xdutzeros.xcore.xcol1.xb11_qb)={vdd} v(xdutzeros.xcore.xcol1.xb11_q)=0
.ic v(xdutzeros.xcore.xcol1.xb12_qb)={vdd} v(xdutzeros.xcore.xcol1.xb12_q)=0
.ic v(xdutzeros.xcore.xcol1.xb13_qb)={vdd} v(xdutzeros.xcore.xcol1.xb13_q)=0
.ic v(xdutzeros.xcore.xcol1.xb14_qb)={vdd} v(xdutzeros.xcore.xcol1.xb14_q)=0
.ic v(xdutzeros.xcore.xcol1.xb15_qb)={vdd} v(xdutzeros.xcore.xcol1.xb15_q)=0
.ic v(xdutzeros.xcore.xcol2.xb0_qb)={vdd} v(xdutzeros.xcore.xcol2.xb0_q)=0
.ic v(xdutzeros.xcore.xcol2.xb1_qb)={vdd} v(xdutzeros.xcore.xcol2.xb1_q)=0
.ic v(xdutzeros.xcore.xcol2.xb2_qb)={vdd} v(xdutzeros.xcore.xcol2.xb2_q)=0
.ic v(xdutzeros.xcore.xcol2.xb3_qb)={vdd} v(xdutzeros.xcore.xcol2.xb3_q)=0
.ic v(xdutzeros.xcore.xcol2.xb4_qb)={vdd} v(xdutzeros.xcore.xcol2.xb4_q)=0
.ic v(xdutzeros.xcore.xcol2.xb5_qb)={vdd} v(xdutzeros.xcore.xcol2.xb5_q)=0
.ic v(xdutzeros.xcore.xcol2.xb6_qb)={vdd} v(xdutzeros.xcore.xcol2.xb6_q)=0
.ic v(xdutzeros.xcore.xcol2.xb7_qb)={vdd} v(xdutzeros.xcore.xcol2.xb7_q)=0
.ic v(xdutzeros.xcore.xcol2.xb8_qb)={vdd} v(xdutzeros.xcore.xcol2.xb8_q)=0
.ic v(xdutzeros.xcore.xcol2.xb9_qb)={vdd} v(xdutzeros.xcore.xcol2.xb9_q)=0
.ic v(xdutzeros.xcore.xcol2.xb10_qb)={vdd} v(xdutzeros.xcore.xcol2.xb10_q)=0
.ic v(xdutzeros.xcore.xcol2.xb11_qb)={vdd} v(xdutzeros.xcore.xcol2.xb11_q)=0
.ic v(xdutzeros.xcore.xcol2.xb12_qb)={vdd} v(xdutzeros.xcore.xcol2.xb12_q)=0
.ic v(xdutzeros.xcore.xcol2.xb13_qb)={vdd} v(xdutzeros.xcore.xcol2.xb13_q)=0
.ic v(xdutzeros.xcore.xcol2.xb14_qb)={vdd} v(xdutzeros.xcore.xcol2.xb14_q)=0
.ic v(xdutzeros.xcore.xcol2.xb15_qb)={vdd} v(xdutzeros.xcore.xcol2.xb15_q)=0
.ic v(xdutzeros.xcore.xcol3.xb0_qb)={vdd} v(xdutzeros.xcore.xcol3.xb0_q)=0
.ic v(xdutzeros.xcore.xcol3.xb1_qb)={vdd} v(xdutzeros.xcore.xcol3.xb1_q)=0
.ic v(xdutzeros.xcore.xcol3.xb2_qb)={vdd} v(xdutzeros.xcore.xcol3.xb2_q)=0
.ic v(xdutzeros.xcore.xcol3.xb3_qb)={vdd} v(xdutzeros.xcore.xcol3.xb3_q)=0
.ic v(xdutzeros.xcore.xcol3.xb4_qb)={vdd} v(xdutzeros.xcore.xcol3.xb4_q)=0
.ic v(xdutzeros.xcore.xcol3.xb5_qb)={vdd} v(xdutzeros.xcore.xcol3.xb5_q)=0
.ic v(xdutzeros.xcore.xcol3.xb6_qb)={vdd} v(xdutzeros.xcore.xcol3.xb6_q)=0
.ic v(xdutzeros.xcore.xcol3.xb7_qb)={vdd} v(xdutzeros.xcore.xcol3.xb7_q)=0
.ic v(xdutzeros.xcore.xcol3.xb8_qb)={vdd} v(xdutzeros.xcore.xcol3.xb8_q)=0
.ic v(xdutzeros.xcore.xcol3.xb9_qb)={vdd} v(xdutzeros.xcore.xcol3.xb9_q)=0
.ic v(xdutzeros.xcore.xcol3.xb10_qb)={vdd} v(xdutzeros.xcore.xcol3.xb10_q)=0
.ic v(xdutzeros.xcore.xcol3.xb11_qb)={vdd} v(xdutzeros.xcore.xcol3.xb11_q)=0
.ic v(xdutzeros.xcore.xcol3.xb12_qb)={vdd} v(xdutzeros.xcore.xcol3.xb12_q)=0
.ic v(xdutzeros.xcore.xcol3.xb13_qb)={vdd} v(xdutzeros.xcore.xcol3.xb13_q)=0
.ic v(xdutzeros.xcore.xcol3.xb14_qb)={vdd} v(xdutzeros.xcore.xcol3.xb14_q)=0
.ic v(xdutzeros.xcore.xcol3.xb15_qb)={vdd} v(xdutzeros.xcore.xcol3.xb15_q)=0
.ic v(xdutzeros.xcore.xcol4.xb0_qb)={vdd} v(xdutzeros.xcore.xcol4.xb0_q)=0
.ic v(xdutzeros.xcore.xcol4.xb1_qb)={vdd} v(xdutzeros.xcore.xcol4.xb1_q)=0
.ic v(xdutzeros.xcore.xcol4.xb2_qb)={vdd} v(xdutzeros.xcore.xcol4.xb2_q)=0
.ic v(xdutzeros.xcore.xcol4.xb3_qb)={vdd} v(xdutzeros.xcore.xcol4.xb3_q)=0
.ic v(xdutzeros.xcore.xcol4.xb4_qb)={vdd} v(xdutzeros.xcore.xcol4.xb4_q)=0
.ic v(xdutzeros.xcore.xcol4.xb5_qb)={vdd} v(xdutzeros.xcore.xcol4.xb5_q)=0
.ic v(xdutzeros.xcore.xcol4.xb6_qb)={vdd} v(xdutzeros.xcore.xcol4.xb6_q)=0
.ic v(xdutzeros.xcore.xcol4.xb7_qb)={vdd} v(xdutzeros.xcore.xcol4.xb7_q)=0
.ic v(xdutzeros.xcore.xcol4.xb8_qb)={vdd} v(xdutzeros.xcore.xcol4.xb8_q)=0
.ic v(xdutzeros.xcore.xcol4.xb9_qb)={vdd} v(xdutzeros.xcore.xcol4.xb9_q)=0
.ic v(xdutzeros.xcore.xcol4.xb10_qb)={vdd} v(xdutzeros.xcore.xcol4.xb10_q)=0
.ic v(xdutzeros.xcore.xcol4.xb11_qb)={vdd} v(xdutzeros.xcore.xcol4.xb11_q)=0
.ic v(xdutzeros.xcore.xcol4.xb12_qb)={vdd} v(xdutzeros.xcore.xcol4.xb12_q)=0
.ic v(xdutzeros.xcore.xcol4.xb13_qb)={vdd} v(xdutzeros.xcore.xcol4.xb13_q)=0
.ic v(xdutzeros.xcore.xcol4.xb14_qb)={vdd} v(xdutzeros.xcore.xcol4.xb14_q)=0
.ic v(xdutzeros.xcore.xcol4.xb15_qb)={vdd} v(xdutzeros.xcore.xcol4.xb15_q)=0
.ic v(xdutzeros.xcore.xcol5.xb0_qb)={vdd} v(xdutzeros.xcore.xcol5.xb0_q)=0
.ic v(xdutzeros.xcore.xcol5.xb1_qb)={vdd} v(xdutzeros.xcore.xcol5.xb1_q)=0
.ic v(xdutzeros.xcore.xcol5.xb2_qb)={vdd} v(xdutzeros.xcore.xcol5.xb2_q)=0
.ic v(xdutzeros.xcore.xcol5.xb3_qb)={vdd} v(xdutzeros.xcore.xcol5.xb3_q)=0
.ic v(xdutzeros.xcore.xcol5.xb4_qb)={vdd} v(xdutzeros.xcore.xcol5.xb4_q)=0
.ic v(xdutzeros.xcore.xcol5.xb5_qb)={vdd} v(xdutzeros.xcore.xcol5.xb5_q)=0
.ic v(xdutzeros.xcore.xcol5.xb6_qb)={vdd} v(xdutzeros.xcore.xcol5.xb6_q)=0
.ic v(xdutzeros.xcore.xcol5.xb7_qb)={vdd} v(xdutzeros.xcore.xcol5.xb7_q)=0
.ic v(xdutzeros.xcore.xcol5.xb8_qb)={vdd} v(xdutzeros.xcore.xcol5.xb8_q)=0
.ic v(xdutzeros.xcore.xcol5.xb9_qb)={vdd} v(xdutzeros.xcore.xcol5.xb9_q)=0
.ic v(xdutzeros.xcore.xcol5.xb10_qb)={vdd} v(xdutzeros.xcore.xcol5.xb10_q)=0
.ic v(xdutzeros.xcore.xcol5.xb11_qb)={vdd} v(xdutzeros.xcore.xcol5.xb11_q)=0
.ic v(xdutzeros.xcore.xcol5.xb12_qb)={vdd} v(xdutzeros.xcore.xcol5.xb12_q)=0
.ic v(xdutzeros.xcore.xcol5.xb13_qb)={vdd} v(xdutzeros.xcore.xcol5.xb13_q)=0
.ic v(xdutzeros.xcore.xcol5.xb14_qb)={vdd} v(xdutzeros.xcore.xcol5.xb14_q)=0
.ic v(xdutzeros.xcore.xcol5.xb15_qb)={vdd} v(xdutzeros.xcore.xcol5.xb15_q)=0
.ic v(xdutzeros.xcore.xcol6.xb0_qb)={vdd} v(xdutzeros.xcore.xcol6.xb0_q)=0
.ic v(xdutzeros.xcore.xcol6.xb1_qb)={vdd} v(xdutzeros.xcore.xcol6.xb1_q)=0
.ic v(xdutzeros.xcore.xcol6.xb2_qb)={vdd} v(xdutzeros.xcore.xcol6.xb2_q)=0
.ic v(xdutzeros.xcore.xcol6.xb3_qb)={vdd} v(xdutzeros.xcore.xcol6.xb3_q)=0
.ic v(xdutzeros.xcore.xcol6.xb4_qb)={vdd} v(xdutzeros.xcore.xcol6.xb4_q)=0
.ic v(xdutzeros.xcore.xcol6.xb5_qb)={vdd} v(xdutzeros.xcore.xcol6.xb5_q)=0
.ic v(xdutzeros.xcore.xcol6.xb6_qb)={vdd} v(xdutzeros.xcore.xcol6.xb6_q)=0
.ic v(xdutzeros.xcore.xcol6.xb7_qb)={vdd} v(xdutzeros.xcore.xcol6.xb7_q)=0
.ic v(xdutzeros.xcore.xcol6.xb8_qb)={vdd} v(xdutzeros.xcore.xcol6.xb8_q)=0
.ic v(xdutzeros.xcore.xcol6.xb9_qb)={vdd} v(xdutzeros.xcore.xcol6.xb9_q)=0
.ic v(xdutzeros.xcore.xcol6.xb10_qb)={vdd} v(xdutzeros.xcore.xcol6.xb10_q)=0
.ic v(xdutzeros.xcore.xcol6.xb11_qb)={vdd} v(xdutzeros.xcore.xcol6.xb11_q)=0
.ic v(xdutzeros.xcore.xcol6.xb12_qb)={vdd} v(xdutzeros.xcore.xcol6.xb12_q)=0
.ic v(xdutzeros.xcore.xcol6.xb13_qb)={vdd} v(xdutzeros.xcore.xcol6.xb13_q)=0
.ic v(xdutzeros.xcore.xcol6.xb14_qb)={vdd} v(xdutzeros.xcore.xcol6.xb14_q)=0
.ic v(xdutzeros.xcore.xcol6.xb15_qb)={vdd} v(xdutzeros.xcore.xcol6.xb15_q)=0
.ic v(xdutzeros.xcore.xcol7.xb0_qb)={vdd} v(xdutzeros.xcore.xcol7.xb0_q)=0
.ic v(xdutzeros.xcore.xcol7.xb1_qb)={vdd} v(xdutzeros.xcore.xcol7.xb1_q)=0
.ic v(xdutzeros.xcore.xcol7.xb2_qb)={vdd} v(xdutzeros.xcore.xcol7.xb2_q)=0
.ic v(xdutzeros.xcore.xcol7.xb3_qb)={vdd} v(xdutzeros.xcore.xcol7.xb3_q)=0
.ic v(xdutzeros.xcore.xcol7.xb4_qb)={vdd} v(xdutzeros.xcore.xcol7.xb4_q)=0
.ic v(xdutzeros.xcore.xcol7.xb5_qb)={vdd} v(xdutzeros.xcore.xcol7.xb5_q)=0
.ic v(xdutzeros.xcore.xcol7.xb6_qb)={vdd} v(xdutzeros.xcore.xcol7.xb6_q)=0
.ic v(xdutzeros.xcore.xcol7.xb7_qb)={vdd} v(xdutzeros.xcore.xcol7.xb7_q)=0
.ic v(xdutzeros.xcore.xcol7.xb8_qb)={vdd} v(xdutzeros.xcore.xcol7.xb8_q)=0
.ic v(xdutzeros.xcore.xcol7.xb9_qb)={vdd} v(xdutzeros.xcore.xcol7.xb9_q)=0
.ic v(xdutzeros.xcore.xcol7.xb10_qb)={vdd} v(xdutzeros.xcore.xcol7.xb10_q)=0
.ic v(xdutzeros.xcore.xcol7.xb11_qb)={vdd} v(xdutzeros.xcore.xcol7.xb11_q)=0
.ic v(xdutzeros.xcore.xcol7.xb12_qb)={vdd} v(xdutzeros.xcore.xcol7.xb12_q)=0
.ic v(xdutzeros.xcore.xcol7.xb13_qb)={vdd} v(xdutzeros.xcore.xcol7.xb13_q)=0
.ic v(xdutzeros.xcore.xcol7.xb14_qb)={vdd} v(xdutzeros.xcore.xcol7.xb14_q)=0
.ic v(xdutzeros.xcore.xcol7.xb15_qb)={vdd} v(xdutzeros.xcore.xcol7.xb15_q)=0
.ic v(xdutzeros.xcore.xcol8.xb0_qb)={vdd} v(xdutzeros.xcore.xcol8.xb0_q)=0
.ic v(xdutzeros.xcore.xcol8.xb1_qb)={vdd} v(xdutzeros.xcore.xcol8.xb1_q)=0
.ic v(xdutzeros.xcore.xcol8.xb2_qb)={vdd} v(xdutzeros.xcore.xcol8.xb2_q)=0
.ic v(xdutzeros.xcore.xcol8.xb3_qb)={vdd} v(xdutzeros.xcore.xcol8.xb3_q)=0
.ic v(xdutzeros.xcore.xcol8.xb4_qb)={vdd} v(xdutzeros.xcore.xcol8.xb4_q)=0
.ic v(xdutzeros.xcore.xcol8.xb5_qb)={vdd} v(xdutzeros.xcore.xcol8.xb5_q)=0
.ic v(xdutzeros.xcore.xcol8.xb6_qb)={vdd} v(xdutzeros.xcore.xcol8.xb6_q)=0
.ic v(xdutzeros.xcore.xcol8.xb7_qb)={vdd} v(xdutzeros.xcore.xcol8.xb7_q)=0
.ic v(xdutzeros.xcore.xcol8.xb8_qb)={vdd} v(xdutzeros.xcore.xcol8.xb8_q)=0
.ic v(xdutzeros.xcore.xcol8.xb9_qb)={vdd} v(xdutzeros.xcore.xcol8.xb9_q)=0
.ic v(xdutzeros.xcore.xcol8.xb10_qb)={vdd} v(xdutzeros.xcore.xcol8.xb10_q)=0
.ic v(xdutzeros.xcore.xcol8.xb11_qb)={vdd} v(xdutzeros.xcore.xcol8.xb11_q)=0
.ic v(xdutzeros.xcore.xcol8.xb12_qb)={vdd} v(xdutzeros.xcore.xcol8.xb12_q)=0
.ic v(xdutzeros.xcore.xcol8.xb13_qb)={vdd} v(xdutzeros.xcore.xcol8.xb13_q)=0
.ic v(xdutzeros.xcore.xcol8.xb14_qb)={vdd} v(xdutzeros.xcore.xcol8.xb14_q)=0
.ic v(xdutzeros.xcore.xcol8.xb15_qb)={vdd} v(xdutzeros.xcore.xcol8.xb15_q)=0
.ic v(xdutzeros.xcore.xcol9.xb0_qb)={vdd} v(xdutzeros.xcore.xcol9.xb0_q)=0
.ic v(xdutzeros.xcore.xcol9.xb1_qb)={vdd} v(xdutzeros.xcore.xcol9.xb1_q)=0
.ic v(xdutzeros.xcore.xcol9.xb2_qb)={vdd} v(xdutzeros.xcore.xcol9.xb2_q)=0
.ic v(xdutzeros.xcore.xcol9.xb3_qb)={vdd} v(xdutzeros.xcore.xcol9.xb3_q)=0
.ic v(xdutzeros.xcore.xcol9.xb4_qb)={vdd} v(xdutzeros.xcore.xcol9.xb4_q)=0
.ic v(xdutzeros.xcore.xcol9.xb5_qb)={vdd} v(xdutzeros.xcore.xcol9.xb5_q)=0
.ic v(xdutzeros.xcore.xcol9.xb6_qb)={vdd} v(xdutzeros.xcore.xcol9.xb6_q)=0
.ic v(xdutzeros.xcore.xcol9.xb7_qb)={vdd} v(xdutzeros.xcore.xcol9.xb7_q)=0
.ic v(xdutzeros.xcore.xcol9.xb8_qb)={vdd} v(xdutzeros.xcore.xcol9.xb8_q)=0
.ic v(xdutzeros.xcore.xcol9.xb9_qb)={vdd} v(xdutzeros.xcore.xcol9.xb9_q)=0
.ic v(xdutzeros.xcore.xcol9.xb10_qb)={vdd} v(xdutzeros.xcore.xcol9.xb10_q)=0
.ic v(xdutzeros.xcore.xcol9.xb11_qb)={vdd} v(xdutzeros.xcore.xcol9.xb11_q)=0
.ic v(xdutzeros.xcore.xcol9.xb12_qb)={vdd} v(xdutzeros.xcore.xcol9.xb12_q)=0
.ic v(xdutzeros.xcore.xcol9.xb13_qb)={vdd} v(xdutzeros.xcore.xcol9.xb13_q)=0
.ic v(xdutzeros.xcore.xcol9.xb14_qb)={vdd} v(xdutzeros.xcore.xcol9.xb14_q)=0
.ic v(xdutzeros.xcore.xcol9.xb15_qb)={vdd} v(xdutzeros.xcore.xcol9.xb15_q)=0
.ic v(xdutzeros.xcore.xcol10.xb0_qb)={vdd} v(xdutzeros.xcore.xcol10.xb0_q)=0
.ic v(xdutzeros.xcore.xcol10.xb1_qb)={vdd} v(xdutzeros.xcore.xcol10.xb1_q)=0
.ic v(xdutzeros.xcore.xcol10.xb2_qb)={vdd} v(xdutzeros.xcore.xcol10.xb2_q)=0
.ic v(xdutzeros.xcore.xcol10.xb3_qb)={vdd} v(xdutzeros.xcore.xcol10.xb3_q)=0
.ic v(xdutzeros.xcore.xcol10.xb4_qb)={vdd} v(xdutzeros.xcore.xcol10.xb4_q)=0
.ic v(xdutzeros.xcore.xcol10.xb5_qb)={vdd} v(xdutzeros.xcore.xcol10.xb5_q)=0
.ic v(xdutzeros.xcore.xcol10.xb6_qb)={vdd} v(xdutzeros.xcore.xcol10.xb6_q)=0
.ic v(xdutzeros.xcore.xcol10.xb7_qb)={vdd} v(xdutzeros.xcore.xcol10.xb7_q)=0
.ic v(xdutzeros.xcore.xcol10.xb8_qb)={vdd} v(xdutzeros.xcore.xcol10.xb8_q)=0
.ic v(xdutzeros.xcore.xcol10.xb9_qb)={vdd} v(xdutzeros.xcore.xcol10.xb9_q)=0
.ic v(xdutzeros.xcore.xcol10.xb10_qb)={vdd} v(xdutzeros.xcore.xcol10.xb10_q)=0
.ic v(xdutzeros.xcore.xcol10.xb11_qb)={vdd} v(xdutzeros.xcore.xcol10.xb11_q)=0
.ic v(xdutzeros.xcore.xcol10.xb12_qb)={vdd} v(xdutzeros.xcore.xcol10.xb12_q)=0
.ic v(xdutzeros.xcore.xcol10.xb13_qb)={vdd} v(xdutzeros.xcore.xcol10.xb13_q)=0
.ic v(xdutzeros.xcore.xcol10.xb14_qb)={vdd} v(xdutzeros.xcore.xcol10.xb14_q)=0
.ic v(xdutzeros.xcore.xcol10.xb15_qb)={vdd} v(xdutzeros.xcore.xcol10.xb15_q)=0
.ic v(xdutzeros.xcore.xcol11.xb0_qb)={vdd} v(xdutzeros.xcore.xcol11.xb0_q)=0
.ic v(xdutzeros.xcore.xcol11.xb1_qb)={vdd} v(xdutzeros.xcore.xcol11.xb1_q)=0
.ic v(xdutzeros.xcore.xcol11.xb2_qb)={vdd} v(xdutzeros.xcore.xcol11.xb2_q)=0
.ic v(xdutzeros.xcore.xcol11.xb3_qb)={vdd} v(xdutzeros.xcore.xcol11.xb3_q)=0
.ic v(xdutzeros.xcore.xcol11.xb4_qb)={vdd} v(xdutzeros.xcore.xcol11.xb4_q)=0
.ic v(xdutzeros.xcore.xcol11.xb5_qb)={vdd} v(xdutzeros.xcore.xcol11.xb5_q)=0
.ic v(xdutzeros.xcore.xcol11.xb6_qb)={vdd} v(xdutzeros.xcore.xcol11.xb6_q)=0
.ic v(xdutzeros.xcore.xcol11.xb7_qb)={vdd} v(xdutzeros.xcore.xcol11.xb7_q)=0
.ic v(xdutzeros.xcore.xcol11.xb8_qb)={vdd} v(xdutzeros.xcore.xcol11.xb8_q)=0
.ic v(xdutzeros.xcore.xcol11.xb9_qb)={vdd} v(xdutzeros.xcore.xcol11.xb9_q)=0
.ic v(xdutzeros.xcore.xcol11.xb10_qb)={vdd} v(xdutzeros.xcore.xcol11.xb10_q)=0
.ic v(xdutzeros.xcore.xcol11.xb11_qb)={vdd} v(xdutzeros.xcore.xcol11.xb11_q)=0
.ic v(xdutzeros.xcore.xcol11.xb12_qb)={vdd} v(xdutzeros.xcore.xcol11.xb12_q)=0
.ic v(xdutzeros.xcore.xcol11.xb13_qb)={vdd} v(xdutzeros.xcore.xcol11.xb13_q)=0
.ic v(xdutzeros.xcore.xcol11.xb14_qb)={vdd} v(xdutzeros.xcore.xcol11.xb14_q)=0
.ic v(xdutzeros.xcore.xcol11.xb15_qb)={vdd} v(xdutzeros.xcore.xcol11.xb15_q)=0
.ic v(xdutzeros.xcore.xcol12.xb0_qb)={vdd} v(xdutzeros.xcore.xcol12.xb0_q)=0
.ic v(xdutzeros.xcore.xcol12.xb1_qb)={vdd} v(xdutzeros.xcore.xcol12.xb1_q)=0
.ic v(xdutzeros.xcore.xcol12.xb2_qb)={vdd} v(xdutzeros.xcore.xcol12.xb2_q)=0
.ic v(xdutzeros.xcore.xcol12.xb3_qb)={vdd} v(xdutzeros.xcore.xcol12.xb3_q)=0
.ic v(xdutzeros.xcore.xcol12.xb4_qb)={vdd} v(xdutzeros.xcore.xcol12.xb4_q)=0
.ic v(xdutzeros.xcore.xcol12.xb5_qb)={vdd} v(xdutzeros.xcore.xcol12.xb5_q)=0
.ic v(xdutzeros.xcore.xcol12.xb6_qb)={vdd} v(xdutzeros.xcore.xcol12.xb6_q)=0
.ic v(xdutzeros.xcore.xcol12.xb7_qb)={vdd} v(xdutzeros.xcore.xcol12.xb7_q)=0
.ic v(xdutzeros.xcore.xcol12.xb8_qb)={vdd} v(xdutzeros.xcore.xcol12.xb8_q)=0
.ic v(xdutzeros.xcore.xcol12.xb9_qb)={vdd} v(xdutzeros.xcore.xcol12.xb9_q)=0
.ic v(xdutzeros.xcore.xcol12.xb10_qb)={vdd} v(xdutzeros.xcore.xcol12.xb10_q)=0
.ic v(xdutzeros.xcore.xcol12.xb11_qb)={vdd} v(xdutzeros.xcore.xcol12.xb11_q)=0
.ic v(xdutzeros.xcore.xcol12.xb12_qb)={vdd} v(xdutzeros.xcore.xcol12.xb12_q)=0
.ic v(xdutzeros.xcore.xcol12.xb13_qb)={vdd} v(xdutzeros.xcore.xcol12.xb13_q)=0
.ic v(xdutzeros.xcore.xcol12.xb14_qb)={vdd} v(xdutzeros.xcore.xcol12.xb14_q)=0
.ic v(xdutzeros.xcore.xcol12.xb15_qb)={vdd} v(xdutzeros.xcore.xcol12.xb15_q)=0
.ic v(xdutzeros.xcore.xcol13.xb0_qb)={vdd} v(xdutzeros.xcore.xcol13.xb0_q)=0
.ic v(xdutzeros.xcore.xcol13.xb1_qb)={vdd} v(xdutzeros.xcore.xcol13.xb1_q)=0
.ic v(xdutzeros.xcore.xcol13.xb2_qb)={vdd} v(xdutzeros.xcore.xcol13.xb2_q)=0
.ic v(xdutzeros.xcore.xcol13.xb3_qb)={vdd} v(xdutzeros.xcore.xcol13.xb3_q)=0
.ic v(xdutzeros.xcore.xcol13.xb4_qb)={vdd} v(xdutzeros.xcore.xcol13.xb4_q)=0
.ic v(xdutzeros.xcore.xcol13.xb5_qb)={vdd} v(xdutzeros.xcore.xcol13.xb5_q)=0
.ic v(xdutzeros.xcore.xcol13.xb6_qb)={vdd} v(xdutzeros.xcore.xcol13.xb6_q)=0
.ic v(xdutzeros.xcore.xcol13.xb7_qb)={vdd} v(xdutzeros.xcore.xcol13.xb7_q)=0
.ic v(xdutzeros.xcore.xcol13.xb8_qb)={vdd} v(xdutzeros.xcore.xcol13.xb8_q)=0
.ic v(xdutzeros.xcore.xcol13.xb9_qb)={vdd} v(xdutzeros.xcore.xcol13.xb9_q)=0
.ic v(xdutzeros.xcore.xcol13.xb10_qb)={vdd} v(xdutzeros.xcore.xcol13.xb10_q)=0
.ic v(xdutzeros.xcore.xcol13.xb11_qb)={vdd} v(xdutzeros.xcore.xcol13.xb11_q)=0
.ic v(xdutzeros.xcore.xcol13.xb12_qb)={vdd} v(xdutzeros.xcore.xcol13.xb12_q)=0
.ic v(xdutzeros.xcore.xcol13.xb13_qb)={vdd} v(xdutzeros.xcore.xcol13.xb13_q)=0
.ic v(xdutzeros.xcore.xcol13.xb14_qb)={vdd} v(xdutzeros.xcore.xcol13.xb14_q)=0
.ic v(xdutzeros.xcore.xcol13.xb15_qb)={vdd} v(xdutzeros.xcore.xcol13.xb15_q)=0
.ic v(xdutzeros.xcore.xcol14.xb0_qb)={vdd} v(xdutzeros.xcore.xcol14.xb0_q)=0
.ic v(xdutzeros.xcore.xcol14.xb1_qb)={vdd} v(xdutzeros.xcore.xcol14.xb1_q)=0
.ic v(xdutzeros.xcore.xcol14.xb2_qb)={vdd} v(xdutzeros.xcore.xcol14.xb2_q)=0
.ic v(xdutzeros.xcore.xcol14.xb3_qb)={vdd} v(xdutzeros.xcore.xcol14.xb3_q)=0
.ic v(xdutzeros.xcore.xcol14.xb4_qb)={vdd} v(xdutzeros.xcore.xcol14.xb4_q)=0
.ic v(xdutzeros.xcore.xcol14.xb5_qb)={vdd} v(xdutzeros.xcore.xcol14.xb5_q)=0
.ic v(xdutzeros.xcore.xcol14.xb6_qb)={vdd} v(xdutzeros.xcore.xcol14.xb6_q)=0
.ic v(xdutzeros.xcore.xcol14.xb7_qb)={vdd} v(xdutzeros.xcore.xcol14.xb7_q)=0
.ic v(xdutzeros.xcore.xcol14.xb8_qb)={vdd} v(xdutzeros.xcore.xcol14.xb8_q)=0
.ic v(xdutzeros.xcore.xcol14.xb9_qb)={vdd} v(xdutzeros.xcore.xcol14.xb9_q)=0
.ic v(xdutzeros.xcore.xcol14.xb10_qb)={vdd} v(xdutzeros.xcore.xcol14.xb10_q)=0
.ic v(xdutzeros.xcore.xcol14.xb11_qb)={vdd} v(xdutzeros.xcore.xcol14.xb11_q)=0
.ic v(xdutzeros.xcore.xcol14.xb12_qb)={vdd} v(xdutzeros.xcore.xcol14.xb12_q)=0
.ic v(xdutzeros.xcore.xcol14.xb13_qb)={vdd} v(xdutzeros.xcore.xcol14.xb13_q)=0
.ic v(xdutzeros.xcore.xcol14.xb14_qb)={vdd} v(xdutzeros.xcore.xcol14.xb14_q)=0
.ic v(xdutzeros.xcore.xcol14.xb15_qb)={vdd} v(xdutzeros.xcore.xcol14.xb15_q)=0
.ic v(xdutzeros.xcore.xcol15.xb0_qb)={vdd} v(xdutzeros.xcore.xcol15.xb0_q)=0
.ic v(xdutzeros.xcore.xcol15.xb1_qb)={vdd} v(xdutzeros.xcore.xcol15.xb1_q)=0
.ic v(xdutzeros.xcore.xcol15.xb2_qb)={vdd} v(xdutzeros.xcore.xcol15.xb2_q)=0
.ic v(xdutzeros.xcore.xcol15.xb3_qb)={vdd} v(xdutzeros.xcore.xcol15.xb3_q)=0
.ic v(xdutzeros.xcore.xcol15.xb4_qb)={vdd} v(xdutzeros.xcore.xcol15.xb4_q)=0
.ic v(xdutzeros.xcore.xcol15.xb5_qb)={vdd} v(xdutzeros.xcore.xcol15.xb5_q)=0
.ic v(xdutzeros.xcore.xcol15.xb6_qb)={vdd} v(xdutzeros.xcore.xcol15.xb6_q)=0
.ic v(xdutzeros.xcore.xcol15.xb7_qb)={vdd} v(xdutzeros.xcore.xcol15.xb7_q)=0
.ic v(xdutzeros.xcore.xcol15.xb8_qb)={vdd} v(xdutzeros.xcore.xcol15.xb8_q)=0
.ic v(xdutzeros.xcore.xcol15.xb9_qb)={vdd} v(xdutzeros.xcore.xcol15.xb9_q)=0
.ic v(xdutzeros.xcore.xcol15.xb10_qb)={vdd} v(xdutzeros.xcore.xcol15.xb10_q)=0
.ic v(xdutzeros.xcore.xcol15.xb11_qb)={vdd} v(xdutzeros.xcore.xcol15.xb11_q)=0
.ic v(xdutzeros.xcore.xcol15.xb12_qb)={vdd} v(xdutzeros.xcore.xcol15.xb12_q)=0
.ic v(xdutzeros.xcore.xcol15.xb13_qb)={vdd} v(xdutzeros.xcore.xcol15.xb13_q)=0
.ic v(xdutzeros.xcore.xcol15.xb14_qb)={vdd} v(xdutzeros.xcore.xcol15.xb14_q)=0
.ic v(xdutzeros.xcore.xcol15.xb15_qb)={vdd} v(xdutzeros.xcore.xcol15.xb15_q)=0

* stored the checkerboard
.ic v(xdutboard.xcore.xcol0.xb0_q)={vdd} v(xdutboard.xcore.xcol0.xb0_qb)=0
.ic v(xdutboard.xcore.xcol0.xb1_qb)={vdd} v(xdutboard.xcore.xcol0.xb1_q)=0
.ic v(xdutboard.xcore.xcol0.xb2_q)={vdd} v(xdutboard.xcore.xcol0.xb2_qb)=0
.ic v(xdutboard.xcore.xcol0.xb3_qb)={vdd} v(xdutboard.xcore.xcol0.xb3_q)=0
.ic v(xdutboard.xcore.xcol0.xb4_q)={vdd} v(xdutboard.xcore.xcol0.xb4_qb)=0
.ic v(xdutboard.xcore.xcol0.xb5_qb)={vdd} v(xdutboard.xcore.xcol0.xb5_q)=0
.ic v(xdutboard.xcore.xcol0.xb6_q)={vdd} v(xdutboard.xcore.xcol0.xb6_qb)=0
.ic v(xdutboard.xcore.xcol0.xb7_qb)={vdd} v(xdutboard.xcore.xcol0.xb7_q)=0
.ic v(xdutboard.xcore.xcol0.xb8_q)={vdd} v(xdutboard.xcore.xcol0.xb8_qb)=0
.ic v(xdutboard.xcore.xcol0.xb9_qb)={vdd} v(xdutboard.xcore.xcol0.xb9_q)=0
.ic v(xdutboard.xcore.xcol0.xb10_q)={vdd} v(xdutboard.xcore.xcol0.xb10_qb)=0
.ic v(xdutboard.xcore.xcol0.xb11_qb)={vdd} v(xdutboard.xcore.xcol0.xb11_q)=0
.ic v(xdutboard.xcore.xcol0.xb12_q)={vdd} v(xdutboard.xcore.xcol0.xb12_qb)=0
.ic v(xdutboard.xcore.xcol0.xb13_qb)={vdd} v(xdutboard.xcore.xcol0.xb13_q)=0
.ic v(xdutboard.xcore.xcol0.xb14_q)={vdd} v(xdutboard.xcore.xcol0.xb14_qb)=0
.ic v(xdutboard.xcore.xcol0.xb15_qb)={vdd} v(xdutboard.xcore.xcol0.xb15_q)=0
.ic v(xdutboard.xcore.xcol1.xb0_qb)={vdd} v(xdutboard.xcore.xcol1.xb0_q)=0
.ic v(xdutboard.xcore.xcol1.xb1_q)={vdd} v(xdutboard.xcore.xcol1.xb1_qb)=0
.ic v(xdutboard.xcore.xcol1.xb2_qb)={vdd} v(xdutboard.xcore.xcol1.xb2_q)=0
.ic v(xdutboard.xcore.xcol1.xb3_q)={vdd} v(xdutboard.xcore.xcol1.xb3_qb)=0
.ic v(xdutboard.xcore.xcol1.xb4_qb)={vdd} v(xdutboard.xcore.xcol1.xb4_q)=0
.ic v(xdutboard.xcore.xcol1.xb5_q)={vdd} v(xdutboard.xcore.xcol1.xb5_qb)=0
.ic v(xdutboard.xcore.xcol1.xb6_qb)={vdd} v(xdutboard.xcore.xcol1.xb6_q)=0
.ic v(xdutboard.xcore.xcol1.xb7_q)={vdd} v(xdutboard.xcore.xcol1.xb7_qb)=0
.ic v(xdutboard.xcore.xcol1.xb8_qb)={vdd} v(xdutboard.xcore.xcol1.xb8_q)=0
.ic v(xdutboard.xcore.xcol1.xb9_q)={vdd} v(xdutboard.xcore.xcol1.xb9_qb)=0
.ic v(xdutboard.xcore.xcol1.xb10_qb)={vdd} v(xdutboard.xcore.xcol1.xb10_q)=0
.ic v(xdutboard.xcore.xcol1.xb11_q)={vdd} v(xdutboard.xcore.xcol1.xb11_qb)=0
.ic v(xdutboard.xcore.xcol1.xb12_qb)={vdd} v(xdutboard.xcore.xcol1.xb12_q)=0
.ic v(xdutboard.xcore.xcol1.xb13_q)={vdd} v(xdutboard.xcore.xcol1.xb13_qb)=0
.ic v(xdutboard.xcore.xcol1.xb14_qb)={vdd} v(xdutboard.xcore.xcol1.xb14_q)=0
.ic v(xdutboard.xcore.xcol1.xb15_q)={vdd} v(xdutboard.xcore.xcol1.xb15_qb)=0
.ic v(xdutboard.xcore.xcol2.xb0_q)={vdd} v(xdutboard.xcore.xcol2.xb0_qb)=0
.ic v(xdutboard.xcore.xcol2.xb1_qb)={vdd} v(xdutboard.xcore.xcol2.xb1_q)=0
.ic v(xdutboard.xcore.xcol2.xb2_q)={vdd} v(xdutboard.xcore.xcol2.xb2_qb)=0
.ic v(xdutboard.xcore.xcol2.xb3_qb)={vdd} v(xdutboard.xcore.xcol2.xb3_q)=0
.ic v(xdutboard.xcore.xcol2.xb4_q)={vdd} v(xdutboard.xcore.xcol2.xb4_qb)=0
.ic v(xdutboard.xcore.xcol2.xb5_qb)={vdd} v(xdutboard.xcore.xcol2.xb5_q)=0
.ic v(xdutboard.xcore.xcol2.xb6_q)={vdd} v(xdutboard.xcore.xcol2.xb6_qb)=0
.ic v(xdutboard.xcore.xcol2.xb7_qb)={vdd} v(xdutboard.xcore.xcol2.xb7_q)=0
.ic v(xdutboard.xcore.xcol2.xb8_q)={vdd} v(xdutboard.xcore.xcol2.xb8_qb)=0
.ic v(xdutboard.xcore.xcol2.xb9_qb)={vdd} v(xdutboard.xcore.xcol2.xb9_q)=0
.ic v(xdutboard.xcore.xcol2.xb10_q)={vdd} v(xdutboard.xcore.xcol2.xb10_qb)=0
.ic v(xdutboard.xcore.xcol2.xb11_qb)={vdd} v(xdutboard.xcore.xcol2.xb11_q)=0
.ic v(xdutboard.xcore.xcol2.xb12_q)={vdd} v(xdutboard.xcore.xcol2.xb12_qb)=0
.ic v(xdutboard.xcore.xcol2.xb13_qb)={vdd} v(xdutboard.xcore.xcol2.xb13_q)=0
.ic v(xdutboard.xcore.xcol2.xb14_q)={vdd} v(xdutboard.xcore.xcol2.xb14_qb)=0
.ic v(xdutboard.xcore.xcol2.xb15_qb)={vdd} v(xdutboard.xcore.xcol2.xb15_q)=0
.ic v(xdutboard.xcore.xcol3.xb0_qb)={vdd} v(xdutboard.xcore.xcol3.xb0_q)=0
.ic v(xdutboard.xcore.xcol3.xb1_q)={vdd} v(xdutboard.xcore.xcol3.xb1_qb)=0
.ic v(xdutboard.xcore.xcol3.xb2_qb)={vdd} v(xdutboard.xcore.xcol3.xb2_q)=0
.ic v(xdutboard.xcore.xcol3.xb3_q)={vdd} v(xdutboard.xcore.xcol3.xb3_qb)=0
.ic v(xdutboard.xcore.xcol3.xb4_qb)={vdd} v(xdutboard.xcore.xcol3.xb4_q)=0
.ic v(xdutboard.xcore.xcol3.xb5_q)={vdd} v(xdutboard.xcore.xcol3.xb5_qb)=0
.ic v(xdutboard.xcore.xcol3.xb6_qb)={vdd} v(xdutboard.xcore.xcol3.xb6_q)=0
.ic v(xdutboard.xcore.xcol3.xb7_q)={vdd} v(xdutboard.xcore.xcol3.xb7_qb)=0
.ic v(xdutboard.xcore.xcol3.xb8_qb)={vdd} v(xdutboard.xcore.xcol3.xb8_q)=0
.ic v(xdutboard.xcore.xcol3.xb9_q)={vdd} v(xdutboard.xcore.xcol3.xb9_qb)=0
.ic v(xdutboard.xcore.xcol3.xb10_qb)={vdd} v(xdutboard.xcore.xcol3.xb10_q)=0
.ic v(xdutboard.xcore.xcol3.xb11_q)={vdd} v(xdutboard.xcore.xcol3.xb11_qb)=0
.ic v(xdutboard.xcore.xcol3.xb12_qb)={vdd} v(xdutboard.xcore.xcol3.xb12_q)=0
.ic v(xdutboard.xcore.xcol3.xb13_q)={vdd} v(xdutboard.xcore.xcol3.xb13_qb)=0
.ic v(xdutboard.xcore.xcol3.xb14_qb)={vdd} v(xdutboard.xcore.xcol3.xb14_q)=0
.ic v(xdutboard.xcore.xcol3.xb15_q)={vdd} v(xdutboard.xcore.xcol3.xb15_qb)=0
.ic v(xdutboard.xcore.xcol4.xb0_q)={vdd} v(xdutboard.xcore.xcol4.xb0_qb)=0
.ic v(xdutboard.xcore.xcol4.xb1_qb)={vdd} v(xdutboard.xcore.xcol4.xb1_q)=0
.ic v(xdutboard.xcore.xcol4.xb2_q)={vdd} v(xdutboard.xcore.xcol4.xb2_qb)=0
.ic v(xdutboard.xcore.xcol4.xb3_qb)={vdd} v(xdutboard.xcore.xcol4.xb3_q)=0
.ic v(xdutboard.xcore.xcol4.xb4_q)={vdd} v(xdutboard.xcore.xcol4.xb4_qb)=0
.ic v(xdutboard.xcore.xcol4.xb5_qb)={vdd} v(xdutboard.xcore.xcol4.xb5_q)=0
.ic v(xdutboard.xcore.xcol4.xb6_q)={vdd} v(xdutboard.xcore.xcol4.xb6_qb)=0
.ic v(xdutboard.xcore.xcol4.xb7_qb)={vdd} v(xdutboard.xcore.xcol4.xb7_q)=0
.ic v(xdutboard.xcore.xcol4.xb8_q)={vdd} v(xdutboard.xcore.xcol4.xb8_qb)=0
.ic v(xdutboard.xcore.xcol4.xb9_qb)={vdd} v(xdutboard.xcore.xcol4.xb9_q)=0
.ic v(xdutboard.xcore.xcol4.xb10_q)={vdd} v(xdutboard.xcore.xcol4.xb10_qb)=0
.ic v(xdutboard.xcore.xcol4.xb11_qb)={vdd} v(xdutboard.xcore.xcol4.xb11_q)=0
.ic v(xdutboard.xcore.xcol4.xb12_q)={vdd} v(xdutboard.xcore.xcol4.xb12_qb)=0
.ic v(xdutboard.xcore.xcol4.xb13_qb)={vdd} v(xdutboard.xcore.xcol4.xb13_q)=0
.ic v(xdutboard.xcore.xcol4.xb14_q)={vdd} v(xdutboard.xcore.xcol4.xb14_qb)=0
.ic v(xdutboard.xcore.xcol4.xb15_qb)={vdd} v(xdutboard.xcore.xcol4.xb15_q)=0
.ic v(xdutboard.xcore.xcol5.xb0_qb)={vdd} v(xdutboard.xcore.xcol5.xb0_q)=0
.ic v(xdutboard.xcore.xcol5.xb1_q)={vdd} v(xdutboard.xcore.xcol5.xb1_qb)=0
.ic v(xdutboard.xcore.xcol5.xb2_qb)={vdd} v(xdutboard.xcore.xcol5.xb2_q)=0
.ic v(xdutboard.xcore.xcol5.xb3_q)={vdd} v(xdutboard.xcore.xcol5.xb3_qb)=0
.ic v(xdutboard.xcore.xcol5.xb4_qb)={vdd} v(xdutboard.xcore.xcol5.xb4_q)=0
.ic v(xdutboard.xcore.xcol5.xb5_q)={vdd} v(xdutboard.xcore.xcol5.xb5_qb)=0
.ic v(xdutboard.xcore.xcol5.xb6_qb)={vdd} v(xdutboard.xcore.xcol5.xb6_q)=0
.ic v(xdutboard.xcore.xcol5.xb7_q)={vdd} v(xdutboard.xcore.xcol5.xb7_qb)=0
.ic v(xdutboard.xcore.xcol5.xb8_qb)={vdd} v(xdutboard.xcore.xcol5.xb8_q)=0
.ic v(xdutboard.xcore.xcol5.xb9_q)={vdd} v(xdutboard.xcore.xcol5.xb9_qb)=0
.ic v(xdutboard.xcore.xcol5.xb10_qb)={vdd} v(xdutboard.xcore.xcol5.xb10_q)=0
.ic v(xdutboard.xcore.xcol5.xb11_q)={vdd} v(xdutboard.xcore.xcol5.xb11_qb)=0
.ic v(xdutboard.xcore.xcol5.xb12_qb)={vdd} v(xdutboard.xcore.xcol5.xb12_q)=0
.ic v(xdutboard.xcore.xcol5.xb13_q)={vdd} v(xdutboard.xcore.xcol5.xb13_qb)=0
.ic v(xdutboard.xcore.xcol5.xb14_qb)={vdd} v(xdutboard.xcore.xcol5.xb14_q)=0
.ic v(xdutboard.xcore.xcol5.xb15_q)={vdd} v(xdutboard.xcore.xcol5.xb15_qb)=0
.ic v(xdutboard.xcore.xcol6.xb0_q)={vdd} v(xdutboard.xcore.xcol6.xb0_qb)=0
.ic v(xdutboard.xcore.xcol6.xb1_qb)={vdd} v(xdutboard.xcore.xcol6.xb1_q)=0
.ic v(xdutboard.xcore.xcol6.xb2_q)={vdd} v(xdutboard.xcore.xcol6.xb2_qb)=0
.ic v(xdutboard.xcore.xcol6.xb3_qb)={vdd} v(xdutboard.xcore.xcol6.xb3_q)=0
.ic v(xdutboard.xcore.xcol6.xb4_q)={vdd} v(xdutboard.xcore.xcol6.xb4_qb)=0
.ic v(xdutboard.xcore.xcol6.xb5_qb)={vdd} v(xdutboard.xcore.xcol6.xb5_q)=0
.ic v(xdutboard.xcore.xcol6.xb6_q)={vdd} v(xdutboard.xcore.xcol6.xb6_qb)=0
.ic v(xdutboard.xcore.xcol6.xb7_qb)={vdd} v(xdutboard.xcore.xcol6.xb7_q)=0
.ic v(xdutboard.xcore.xcol6.xb8_q)={vdd} v(xdutboard.xcore.xcol6.xb8_qb)=0
.ic v(xdutboard.xcore.xcol6.xb9_qb)={vdd} v(xdutboard.xcore.xcol6.xb9_q)=0
.ic v(xdutboard.xcore.xcol6.xb10_q)={vdd} v(xdutboard.xcore.xcol6.xb10_qb)=0
.ic v(xdutboard.xcore.xcol6.xb11_qb)={vdd} v(xdutboard.xcore.xcol6.xb11_q)=0
.ic v(xdutboard.xcore.xcol6.xb12_q)={vdd} v(xdutboard.xcore.xcol6.xb12_qb)=0
.ic v(xdutboard.xcore.xcol6.xb13_qb)={vdd} v(xdutboard.xcore.xcol6.xb13_q)=0
.ic v(xdutboard.xcore.xcol6.xb14_q)={vdd} v(xdutboard.xcore.xcol6.xb14_qb)=0
.ic v(xdutboard.xcore.xcol6.xb15_qb)={vdd} v(xdutboard.xcore.xcol6.xb15_q)=0
.ic v(xdutboard.xcore.xcol7.xb0_qb)={vdd} v(xdutboard.xcore.xcol7.xb0_q)=0
.ic v(xdutboard.xcore.xcol7.xb1_q)={vdd} v(xdutboard.xcore.xcol7.xb1_qb)=0
.ic v(xdutboard.xcore.xcol7.xb2_qb)={vdd} v(xdutboard.xcore.xcol7.xb2_q)=0
.ic v(xdutboard.xcore.xcol7.xb3_q)={vdd} v(xdutboard.xcore.xcol7.xb3_qb)=0
.ic v(xdutboard.xcore.xcol7.xb4_qb)={vdd} v(xdutboard.xcore.xcol7.xb4_q)=0
.ic v(xdutboard.xcore.xcol7.xb5_q)={vdd} v(xdutboard.xcore.xcol7.xb5_qb)=0
.ic v(xdutboard.xcore.xcol7.xb6_qb)={vdd} v(xdutboard.xcore.xcol7.xb6_q)=0
.ic v(xdutboard.xcore.xcol7.xb7_q)={vdd} v(xdutboard.xcore.xcol7.xb7_qb)=0
.ic v(xdutboard.xcore.xcol7.xb8_qb)={vdd} v(xdutboard.xcore.xcol7.xb8_q)=0
.ic v(xdutboard.xcore.xcol7.xb9_q)={vdd} v(xdutboard.xcore.xcol7.xb9_qb)=0
.ic v(xdutboard.xcore.xcol7.xb10_qb)={vdd} v(xdutboard.xcore.xcol7.xb10_q)=0
.ic v(xdutboard.xcore.xcol7.xb11_q)={vdd} v(xdutboard.xcore.xcol7.xb11_qb)=0
.ic v(xdutboard.xcore.xcol7.xb12_qb)={vdd} v(xdutboard.xcore.xcol7.xb12_q)=0
.ic v(xdutboard.xcore.xcol7.xb13_q)={vdd} v(xdutboard.xcore.xcol7.xb13_qb)=0
.ic v(xdutboard.xcore.xcol7.xb14_qb)={vdd} v(xdutboard.xcore.xcol7.xb14_q)=0
.ic v(xdutboard.xcore.xcol7.xb15_q)={vdd} v(xdutboard.xcore.xcol7.xb15_qb)=0
.ic v(xdutboard.xcore.xcol8.xb0_q)={vdd} v(xdutboard.xcore.xcol8.xb0_qb)=0
.ic v(xdutboard.xcore.xcol8.xb1_qb)={vdd} v(xdutboard.xcore.xcol8.xb1_q)=0
.ic v(xdutboard.xcore.xcol8.xb2_q)={vdd} v(xdutboard.xcore.xcol8.xb2_qb)=0
.ic v(xdutboard.xcore.xcol8.xb3_qb)={vdd} v(xdutboard.xcore.xcol8.xb3_q)=0
.ic v(xdutboard.xcore.xcol8.xb4_q)={vdd} v(xdutboard.xcore.xcol8.xb4_qb)=0
.ic v(xdutboard.xcore.xcol8.xb5_qb)={vdd} v(xdutboard.xcore.xcol8.xb5_q)=0
.ic v(xdutboard.xcore.xcol8.xb6_q)={vdd} v(xdutboard.xcore.xcol8.xb6_qb)=0
.ic v(xdutboard.xcore.xcol8.xb7_qb)={vdd} v(xdutboard.xcore.xcol8.xb7_q)=0
.ic v(xdutboard.xcore.xcol8.xb8_q)={vdd} v(xdutboard.xcore.xcol8.xb8_qb)=0
.ic v(xdutboard.xcore.xcol8.xb9_qb)={vdd} v(xdutboard.xcore.xcol8.xb9_q)=0
.ic v(xdutboard.xcore.xcol8.xb10_q)={vdd} v(xdutboard.xcore.xcol8.xb10_qb)=0
.ic v(xdutboard.xcore.xcol8.xb11_qb)={vdd} v(xdutboard.xcore.xcol8.xb11_q)=0
.ic v(xdutboard.xcore.xcol8.xb12_q)={vdd} v(xdutboard.xcore.xcol8.xb12_qb)=0
.ic v(xdutboard.xcore.xcol8.xb13_qb)={vdd} v(xdutboard.xcore.xcol8.xb13_q)=0
.ic v(xdutboard.xcore.xcol8.xb14_q)={vdd} v(xdutboard.xcore.xcol8.xb14_qb)=0
.ic v(xdutboard.xcore.xcol8.xb15_qb)={vdd} v(xdutboard.xcore.xcol8.xb15_q)=0
.ic v(xdutboard.xcore.xcol9.xb0_qb)={vdd} v(xdutboard.xcore.xcol9.xb0_q)=0
.ic v(xdutboard.xcore.xcol9.xb1_q)={vdd} v(xdutboard.xcore.xcol9.xb1_qb)=0
.ic v(xdutboard.xcore.xcol9.xb2_qb)={vdd} v(xdutboard.xcore.xcol9.xb2_q)=0
.ic v(xdutboard.xcore.xcol9.xb3_q)={vdd} v(xdutboard.xcore.xcol9.xb3_qb)=0
.ic v(xdutboard.xcore.xcol9.xb4_qb)={vdd} v(xdutboard.xcore.xcol9.xb4_q)=0
.ic v(xdutboard.xcore.xcol9.xb5_q)={vdd} v(xdutboard.xcore.xcol9.xb5_qb)=0
.ic v(xdutboard.xcore.xcol9.xb6_qb)={vdd} v(xdutboard.xcore.xcol9.xb6_q)=0
.ic v(xdutboard.xcore.xcol9.xb7_q)={vdd} v(xdutboard.xcore.xcol9.xb7_qb)=0
.ic v(xdutboard.xcore.xcol9.xb8_qb)={vdd} v(xdutboard.xcore.xcol9.xb8_q)=0
.ic v(xdutboard.xcore.xcol9.xb9_q)={vdd} v(xdutboard.xcore.xcol9.xb9_qb)=0
.ic v(xdutboard.xcore.xcol9.xb10_qb)={vdd} v(xdutboard.xcore.xcol9.xb10_q)=0
.ic v(xdutboard.xcore.xcol9.xb11_q)={vdd} v(xdutboard.xcore.xcol9.xb11_qb)=0
.ic v(xdutboard.xcore.xcol9.xb12_qb)={vdd} v(xdutboard.xcore.xcol9.xb12_q)=0
.ic v(xdutboard.xcore.xcol9.xb13_q)={vdd} v(xdutboard.xcore.xcol9.xb13_qb)=0
.ic v(xdutboard.xcore.xcol9.xb14_qb)={vdd} v(xdutboard.xcore.xcol9.xb14_q)=0
.ic v(xdutboard.xcore.xcol9.xb15_q)={vdd} v(xdutboard.xcore.xcol9.xb15_qb)=0
.ic v(xdutboard.xcore.xcol10.xb0_q)={vdd} v(xdutboard.xcore.xcol10.xb0_qb)=0
.ic v(xdutboard.xcore.xcol10.xb1_qb)={vdd} v(xdutboard.xcore.xcol10.xb1_q)=0
.ic v(xdutboard.xcore.xcol10.xb2_q)={vdd} v(xdutboard.xcore.xcol10.xb2_qb)=0
.ic v(xdutboard.xcore.xcol10.xb3_qb)={vdd} v(xdutboard.xcore.xcol10.xb3_q)=0
.ic v(xdutboard.xcore.xcol10.xb4_q)={vdd} v(xdutboard.xcore.xcol10.xb4_qb)=0
.ic v(xdutboard.xcore.xcol10.xb5_qb)={vdd} v(xdutboard.xcore.xcol10.xb5_q)=0
.ic v(xdutboard.xcore.xcol10.xb6_q)={vdd} v(xdutboard.xcore.xcol10.xb6_qb)=0
.ic v(xdutboard.xcore.xcol10.xb7_qb)={vdd} v(xdutboard.xcore.xcol10.xb7_q)=0
.ic v(xdutboard.xcore.xcol10.xb8_q)={vdd} v(xdutboard.xcore.xcol10.xb8_qb)=0
.ic v(xdutboard.xcore.xcol10.xb9_qb)={vdd} v(xdutboard.xcore.xcol10.xb9_q)=0
.ic v(xdutboard.xcore.xcol10.xb10_q)={vdd} v(xdutboard.xcore.xcol10.xb10_qb)=0
.ic v(xdutboard.xcore.xcol10.xb11_qb)={vdd} v(xdutboard.xcore.xcol10.xb11_q)=0
.ic v(xdutboard.xcore.xcol10.xb12_q)={vdd} v(xdutboard.xcore.xcol10.xb12_qb)=0
.ic v(xdutboard.xcore.xcol10.xb13_qb)={vdd} v(xdutboard.xcore.xcol10.xb13_q)=0
.ic v(xdutboard.xcore.xcol10.xb14_q)={vdd} v(xdutboard.xcore.xcol10.xb14_qb)=0
.ic v(xdutboard.xcore.xcol10.xb15_qb)={vdd} v(xdutboard.xcore.xcol10.xb15_q)=0
.ic v(xdutboard.xcore.xcol11.xb0_qb)={vdd} v(xdutboard.xcore.xcol11.xb0_q)=0
.ic v(xdutboard.xcore.xcol11.xb1_q)={vdd} v(xdutboard.xcore.xcol11.xb1_qb)=0
.ic v(xdutboard.xcore.xcol11.xb2_qb)={vdd} v(xdutboard.xcore.xcol11.xb2_q)=0
.ic v(xdutboard.xcore.xcol11.xb3_q)={vdd} v(xdutboard.xcore.xcol11.xb3_qb)=0
.ic v(xdutboard.xcore.xcol11.xb4_qb)={vdd} v(xdutboard.xcore.xcol11.xb4_q)=0
.ic v(xdutboard.xcore.xcol11.xb5_q)={vdd} v(xdutboard.xcore.xcol11.xb5_qb)=0
.ic v(xdutboard.xcore.xcol11.xb6_qb)={vdd} v(xdutboard.xcore.xcol11.xb6_q)=0
.ic v(xdutboard.xcore.xcol11.xb7_q)={vdd} v(xdutboard.xcore.xcol11.xb7_qb)=0
.ic v(xdutboard.xcore.xcol11.xb8_qb)={vdd} v(xdutboard.xcore.xcol11.xb8_q)=0
.ic v(xdutboard.xcore.xcol11.xb9_q)={vdd} v(xdutboard.xcore.xcol11.xb9_qb)=0
.ic v(xdutboard.xcore.xcol11.xb10_qb)={vdd} v(xdutboard.xcore.xcol11.xb10_q)=0
.ic v(xdutboard.xcore.xcol11.xb11_q)={vdd} v(xdutboard.xcore.xcol11.xb11_qb)=0
.ic v(xdutboard.xcore.xcol11.xb12_qb)={vdd} v(xdutboard.xcore.xcol11.xb12_q)=0
.ic v(xdutboard.xcore.xcol11.xb13_q)={vdd} v(xdutboard.xcore.xcol11.xb13_qb)=0
.ic v(xdutboard.xcore.xcol11.xb14_qb)={vdd} v(xdutboard.xcore.xcol11.xb14_q)=0
.ic v(xdutboard.xcore.xcol11.xb15_q)={vdd} v(xdutboard.xcore.xcol11.xb15_qb)=0
.ic v(xdutboard.xcore.xcol12.xb0_q)={vdd} v(xdutboard.xcore.xcol12.xb0_qb)=0
.ic v(xdutboard.xcore.xcol12.xb1_qb)={vdd} v(xdutboard.xcore.xcol12.xb1_q)=0
.ic v(xdutboard.xcore.xcol12.xb2_q)={vdd} v(xdutboard.xcore.xcol12.xb2_qb)=0
.ic v(xdutboard.xcore.xcol12.xb3_qb)={vdd} v(xdutboard.xcore.xcol12.xb3_q)=0
.ic v(xdutboard.xcore.xcol12.xb4_q)={vdd} v(xdutboard.xcore.xcol12.xb4_qb)=0
.ic v(xdutboard.xcore.xcol12.xb5_qb)={vdd} v(xdutboard.xcore.xcol12.xb5_q)=0
.ic v(xdutboard.xcore.xcol12.xb6_q)={vdd} v(xdutboard.xcore.xcol12.xb6_qb)=0
.ic v(xdutboard.xcore.xcol12.xb7_qb)={vdd} v(xdutboard.xcore.xcol12.xb7_q)=0
.ic v(xdutboard.xcore.xcol12.xb8_q)={vdd} v(xdutboard.xcore.xcol12.xb8_qb)=0
.ic v(xdutboard.xcore.xcol12.xb9_qb)={vdd} v(xdutboard.xcore.xcol12.xb9_q)=0
.ic v(xdutboard.xcore.xcol12.xb10_q)={vdd} v(xdutboard.xcore.xcol12.xb10_qb)=0
.ic v(xdutboard.xcore.xcol12.xb11_qb)={vdd} v(xdutboard.xcore.xcol12.xb11_q)=0
.ic v(xdutboard.xcore.xcol12.xb12_q)={vdd} v(xdutboard.xcore.xcol12.xb12_qb)=0
.ic v(xdutboard.xcore.xcol12.xb13_qb)={vdd} v(xdutboard.xcore.xcol12.xb13_q)=0
.ic v(xdutboard.xcore.xcol12.xb14_q)={vdd} v(xdutboard.xcore.xcol12.xb14_qb)=0
.ic v(xdutboard.xcore.xcol12.xb15_qb)={vdd} v(xdutboard.xcore.xcol12.xb15_q)=0
.ic v(xdutboard.xcore.xcol13.xb0_qb)={vdd} v(xdutboard.xcore.xcol13.xb0_q)=0
.ic v(xdutboard.xcore.xcol13.xb1_q)={vdd} v(xdutboard.xcore.xcol13.xb1_qb)=0
.ic v(xdutboard.xcore.xcol13.xb2_qb)={vdd} v(xdutboard.xcore.xcol13.xb2_q)=0
.ic v(xdutboard.xcore.xcol13.xb3_q)={vdd} v(xdutboard.xcore.xcol13.xb3_qb)=0
.ic v(xdutboard.xcore.xcol13.xb4_qb)={vdd} v(xdutboard.xcore.xcol13.xb4_q)=0
.ic v(xdutboard.xcore.xcol13.xb5_q)={vdd} v(xdutboard.xcore.xcol13.xb5_qb)=0
.ic v(xdutboard.xcore.xcol13.xb6_qb)={vdd} v(xdutboard.xcore.xcol13.xb6_q)=0
.ic v(xdutboard.xcore.xcol13.xb7_q)={vdd} v(xdutboard.xcore.xcol13.xb7_qb)=0
.ic v(xdutboard.xcore.xcol13.xb8_qb)={vdd} v(xdutboard.xcore.xcol13.xb8_q)=0
.ic v(xdutboard.xcore.xcol13.xb9_q)={vdd} v(xdutboard.xcore.xcol13.xb9_qb)=0
.ic v(xdutboard.xcore.xcol13.xb10_qb)={vdd} v(xdutboard.xcore.xcol13.xb10_q)=0
.ic v(xdutboard.xcore.xcol13.xb11_q)={vdd} v(xdutboard.xcore.xcol13.xb11_qb)=0
.ic v(xdutboard.xcore.xcol13.xb12_qb)={vdd} v(xdutboard.xcore.xcol13.xb12_q)=0
.ic v(xdutboard.xcore.xcol13.xb13_q)={vdd} v(xdutboard.xcore.xcol13.xb13_qb)=0
.ic v(xdutboard.xcore.xcol13.xb14_qb)={vdd} v(xdutboard.xcore.xcol13.xb14_q)=0
.ic v(xdutboard.xcore.xcol13.xb15_q)={vdd} v(xdutboard.xcore.xcol13.xb15_qb)=0
.ic v(xdutboard.xcore.xcol14.xb0_q)={vdd} v(xdutboard.xcore.xcol14.xb0_qb)=0
.ic v(xdutboard.xcore.xcol14.xb1_qb)={vdd} v(xdutboard.xcore.xcol14.xb1_q)=0
.ic v(xdutboard.xcore.xcol14.xb2_q)={vdd} v(xdutboard.xcore.xcol14.xb2_qb)=0
.ic v(xdutboard.xcore.xcol14.xb3_qb)={vdd} v(xdutboard.xcore.xcol14.xb3_q)=0
.ic v(xdutboard.xcore.xcol14.xb4_q)={vdd} v(xdutboard.xcore.xcol14.xb4_qb)=0
.ic v(xdutboard.xcore.xcol14.xb5_qb)={vdd} v(xdutboard.xcore.xcol14.xb5_q)=0
.ic v(xdutboard.xcore.xcol14.xb6_q)={vdd} v(xdutboard.xcore.xcol14.xb6_qb)=0
.ic v(xdutboard.xcore.xcol14.xb7_qb)={vdd} v(xdutboard.xcore.xcol14.xb7_q)=0
.ic v(xdutboard.xcore.xcol14.xb8_q)={vdd} v(xdutboard.xcore.xcol14.xb8_qb)=0
.ic v(xdutboard.xcore.xcol14.xb9_qb)={vdd} v(xdutboard.xcore.xcol14.xb9_q)=0
.ic v(xdutboard.xcore.xcol14.xb10_q)={vdd} v(xdutboard.xcore.xcol14.xb10_qb)=0
.ic v(xdutboard.xcore.xcol14.xb11_qb)={vdd} v(xdutboard.xcore.xcol14.xb11_q)=0
.ic v(xdutboard.xcore.xcol14.xb12_q)={vdd} v(xdutboard.xcore.xcol14.xb12_qb)=0
.ic v(xdutboard.xcore.xcol14.xb13_qb)={vdd} v(xdutboard.xcore.xcol14.xb13_q)=0
.ic v(xdutboard.xcore.xcol14.xb14_q)={vdd} v(xdutboard.xcore.xcol14.xb14_qb)=0
.ic v(xdutboard.xcore.xcol14.xb15_qb)={vdd} v(xdutboard.xcore.xcol14.xb15_q)=0
.ic v(xdutboard.xcore.xcol15.xb0_qb)={vdd} v(xdutboard.xcore.xcol15.xb0_q)=0
.ic v(xdutboard.xcore.xcol15.xb1_q)={vdd} v(xdutboard.xcore.xcol15.xb1_qb)=0
.ic v(xdutboard.xcore.xcol15.xb2_qb)={vdd} v(xdutboard.xcore.xcol15.xb2_q)=0
.ic v(xdutboard.xcore.xcol15.xb3_q)={vdd} v(xdutboard.xcore.xcol15.xb3_qb)=0
.ic v(xdutboard.xcore.xcol15.xb4_qb)={vdd} v(xdutboard.xcore.xcol15.xb4_q)=0
.ic v(xdutboard.xcore.xcol15.xb5_q)={vdd} v(xdutboard.xcore.xcol15.xb5_qb)=0
.ic v(xdutboard.xcore.xcol15.xb6_qb)={vdd} v(xdutboard.xcore.xcol15.xb6_q)=0
.ic v(xdutboard.xcore.xcol15.xb7_q)={vdd} v(xdutboard.xcore.xcol15.xb7_qb)=0
.ic v(xdutboard.xcore.xcol15.xb8_qb)={vdd} v(xdutboard.xcore.xcol15.xb8_q)=0
.ic v(xdutboard.xcore.xcol15.xb9_q)={vdd} v(xdutboard.xcore.xcol15.xb9_qb)=0
.ic v(xdutboard.xcore.xcol15.xb10_qb)={vdd} v(xdutboard.xcore.xcol15.xb10_q)=0
.ic v(xdutboard.xcore.xcol15.xb11_q)={vdd} v(xdutboard.xcore.xcol15.xb11_qb)=0
.ic v(xdutboard.xcore.xcol15.xb12_qb)={vdd} v(xdutboard.xcore.xcol15.xb12_q)=0
.ic v(xdutboard.xcore.xcol15.xb13_q)={vdd} v(xdutboard.xcore.xcol15.xb13_qb)=0
.ic v(xdutboard.xcore.xcol15.xb14_qb)={vdd} v(xdutboard.xcore.xcol15.xb14_q)=0
.ic v(xdutboard.xcore.xcol15.xb15_q)={vdd} v(xdutboard.xcore.xcol15.xb15_qb)=0

.control
save i(vvddzeros) i(vvddazeros) i(vvrefzeros) i(vvddboard) i(vvddaboard) i(vvrefboard)
tran 50p 100n uic
meas tran vdd_zeros avg i(vvddzeros) from=80n to=100n
meas tran vdda_zeros avg i(vvddazeros) from=80n to=100n
meas tran vref_zeros avg i(vvrefzeros) from=80n to=100n
let periphery_zeros_na = -vdd_zeros / 256 * 1e9
let cell_zeros_na = -vdda_zeros / 256 * 1e9
let vref_zeros_na = -vref_zeros / 256 * 1e9
let total_zeros_na = periphery_zeros_na + cell_zeros_na + vref_zeros_na
meas tran vdd_board avg i(vvddboard) from=80n to=100n
meas tran vdda_board avg i(vvddaboard) from=80n to=100n
meas tran vref_board avg i(vvrefboard) from=80n to=100n
let periphery_board_na = -vdd_board / 256 * 1e9
let cell_board_na = -vdda_board / 256 * 1e9
let vref_board_na = -vref_board / 256 * 1e9
let total_board_na = periphery_board_na + cell_board_na + vref_board_na
let second_worse = total_board_na gt total_zeros_na
let total_worse = second_worse * total_board_na + (1 - second_worse) * total_zeros_na
let cell_worse = second_worse * cell_board_na + (1 - second_worse) * cell_zeros_na
let periphery_worse = second_worse * periphery_board_na + (1 - second_worse) * periphery_zeros_na
let vref_worse = second_worse * vref_board_na + (1 - second_worse) * vref_zeros_na
echo "per_bit_na = $&total_worse"
echo "cell_na = $&cell_worse"
echo "periphery_na = $&periphery_worse"
echo "vref_na = $&vref_worse"
echo "total_zeros_na = $&total_zeros_na"
echo "cell_zeros_na = $&cell_zeros_na"
echo "periphery_zeros_na = $&periphery_zeros_na"
echo "vref_zeros_na = $&vref_zeros_na"
echo "total_board_na = $&total_board_na"
echo "cell_board_na = $&cell_board_na"
echo "periphery_board_na = $&periphery_board_na"
echo "vref_board_na = $&vref_board_na"
.endc
.end
