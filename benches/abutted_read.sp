abutted_read: stored-1 read between two neighbours, three columns extracted together
* supplies, the bench drivers on their own source
VVDD vdd 0 {vdd}
VVDDA vdda 0 {vdd}
VBUF vbuf 0 {vdd}

* word 0 of both outer columns, 0 by default and 1 for the reference run
.param neighbour_bit=0
Vbit bit 0 {neighbour_bit}

* reference from its own source through 1 kOhm
VVREF vrefsrc 0 {0.83*vdd}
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
VreadSRC read_src 0 {vdd}
XreadBUF read read_src vbuf 0 sg13g2_buf_1
VwriteSRC write_src 0 0
XwriteBUF write write_src vbuf 0 sg13g2_buf_1

* timing and decode as in erdcell_core
Xtim clk read write wl_en wr_en pch_n saen hold vdd 0 erdcell_timer
Xdec addr0 addr1 addr2 addr3 wl_en read write
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 vdd 0 erdcell_decoder

* write drivers holding the bitlines released
Xwd0 data0 hold wr_en wbl0 wblb0 vdd 0 erdcell_writedriver
Xwd1 data1 hold wr_en wbl1 wblb1 vdd 0 erdcell_writedriver
Xwd2 data2 hold wr_en wbl2 wblb2 vdd 0 erdcell_writedriver

* three abutted columns, the middle one reading a stored 1
Xcols q0 wbl0 wblb0 q1 wbl1 wblb1 q2 wbl2 wblb2
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ pch_n saen vref vdd vdda 0 erdcell_column3

* the other thirteen columns, six of them storing 0 in word 0 as in the checkerboard
.include $ROOT/benches/erdcell_rowload.sp
Xwordload
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ vdd 0 erdcell_wordload columns=13 zeros=6
Xsenseload pch_n saen vref vdd 0 erdcell_senseload columns=13
Xdriverload hold wr_en vdd 0 erdcell_driverload columns=13

* the core's own wires and reference decoupling, as in erdcell_core
Xvrefc vref 0 cap_cmim w=10u l=10u

* output loads
CQ0 q0 0 10f
CQ1 q1 0 10f
CQ2 q2 0 10f

* millivolt differences are measured
.option reltol=1e-4

* stored data, by the extracted netlist's flat net names
.ic v(xcols.xc1_xb0_q)={vdd} v(xcols.xc1_xb0_qb)=0
.ic v(xcols.xc1_xb1_qb)={vdd} v(xcols.xc1_xb1_q)=0
.ic v(xcols.xc1_xb2_qb)={vdd} v(xcols.xc1_xb2_q)=0
.ic v(xcols.xc1_xb3_qb)={vdd} v(xcols.xc1_xb3_q)=0
.ic v(xcols.xc1_xb4_qb)={vdd} v(xcols.xc1_xb4_q)=0
.ic v(xcols.xc1_xb5_qb)={vdd} v(xcols.xc1_xb5_q)=0
.ic v(xcols.xc1_xb6_qb)={vdd} v(xcols.xc1_xb6_q)=0
.ic v(xcols.xc1_xb7_qb)={vdd} v(xcols.xc1_xb7_q)=0
.ic v(xcols.xc1_xb8_qb)={vdd} v(xcols.xc1_xb8_q)=0
.ic v(xcols.xc1_xb9_qb)={vdd} v(xcols.xc1_xb9_q)=0
.ic v(xcols.xc1_xb10_qb)={vdd} v(xcols.xc1_xb10_q)=0
.ic v(xcols.xc1_xb11_qb)={vdd} v(xcols.xc1_xb11_q)=0
.ic v(xcols.xc1_xb12_qb)={vdd} v(xcols.xc1_xb12_q)=0
.ic v(xcols.xc1_xb13_qb)={vdd} v(xcols.xc1_xb13_q)=0
.ic v(xcols.xc1_xb14_qb)={vdd} v(xcols.xc1_xb14_q)=0
.ic v(xcols.xc1_xb15_qb)={vdd} v(xcols.xc1_xb15_q)=0
.ic v(xcols.xc0_xb0_q)={neighbour_bit*vdd} v(xcols.xc0_xb0_qb)={(1-neighbour_bit)*vdd}
.ic v(xcols.xc0_xb1_q)={(1-neighbour_bit)*vdd} v(xcols.xc0_xb1_qb)={neighbour_bit*vdd}
.ic v(xcols.xc0_xb2_q)={(1-neighbour_bit)*vdd} v(xcols.xc0_xb2_qb)={neighbour_bit*vdd}
.ic v(xcols.xc0_xb3_q)={(1-neighbour_bit)*vdd} v(xcols.xc0_xb3_qb)={neighbour_bit*vdd}
.ic v(xcols.xc0_xb4_q)={(1-neighbour_bit)*vdd} v(xcols.xc0_xb4_qb)={neighbour_bit*vdd}
.ic v(xcols.xc0_xb5_q)={(1-neighbour_bit)*vdd} v(xcols.xc0_xb5_qb)={neighbour_bit*vdd}
.ic v(xcols.xc0_xb6_q)={(1-neighbour_bit)*vdd} v(xcols.xc0_xb6_qb)={neighbour_bit*vdd}
.ic v(xcols.xc0_xb7_q)={(1-neighbour_bit)*vdd} v(xcols.xc0_xb7_qb)={neighbour_bit*vdd}
.ic v(xcols.xc0_xb8_q)={(1-neighbour_bit)*vdd} v(xcols.xc0_xb8_qb)={neighbour_bit*vdd}
.ic v(xcols.xc0_xb9_q)={(1-neighbour_bit)*vdd} v(xcols.xc0_xb9_qb)={neighbour_bit*vdd}
.ic v(xcols.xc0_xb10_q)={(1-neighbour_bit)*vdd} v(xcols.xc0_xb10_qb)={neighbour_bit*vdd}
.ic v(xcols.xc0_xb11_q)={(1-neighbour_bit)*vdd} v(xcols.xc0_xb11_qb)={neighbour_bit*vdd}
.ic v(xcols.xc0_xb12_q)={(1-neighbour_bit)*vdd} v(xcols.xc0_xb12_qb)={neighbour_bit*vdd}
.ic v(xcols.xc0_xb13_q)={(1-neighbour_bit)*vdd} v(xcols.xc0_xb13_qb)={neighbour_bit*vdd}
.ic v(xcols.xc0_xb14_q)={(1-neighbour_bit)*vdd} v(xcols.xc0_xb14_qb)={neighbour_bit*vdd}
.ic v(xcols.xc0_xb15_q)={(1-neighbour_bit)*vdd} v(xcols.xc0_xb15_qb)={neighbour_bit*vdd}
.ic v(xcols.xc2_xb0_q)={neighbour_bit*vdd} v(xcols.xc2_xb0_qb)={(1-neighbour_bit)*vdd}
.ic v(xcols.xc2_xb1_q)={(1-neighbour_bit)*vdd} v(xcols.xc2_xb1_qb)={neighbour_bit*vdd}
.ic v(xcols.xc2_xb2_q)={(1-neighbour_bit)*vdd} v(xcols.xc2_xb2_qb)={neighbour_bit*vdd}
.ic v(xcols.xc2_xb3_q)={(1-neighbour_bit)*vdd} v(xcols.xc2_xb3_qb)={neighbour_bit*vdd}
.ic v(xcols.xc2_xb4_q)={(1-neighbour_bit)*vdd} v(xcols.xc2_xb4_qb)={neighbour_bit*vdd}
.ic v(xcols.xc2_xb5_q)={(1-neighbour_bit)*vdd} v(xcols.xc2_xb5_qb)={neighbour_bit*vdd}
.ic v(xcols.xc2_xb6_q)={(1-neighbour_bit)*vdd} v(xcols.xc2_xb6_qb)={neighbour_bit*vdd}
.ic v(xcols.xc2_xb7_q)={(1-neighbour_bit)*vdd} v(xcols.xc2_xb7_qb)={neighbour_bit*vdd}
.ic v(xcols.xc2_xb8_q)={(1-neighbour_bit)*vdd} v(xcols.xc2_xb8_qb)={neighbour_bit*vdd}
.ic v(xcols.xc2_xb9_q)={(1-neighbour_bit)*vdd} v(xcols.xc2_xb9_qb)={neighbour_bit*vdd}
.ic v(xcols.xc2_xb10_q)={(1-neighbour_bit)*vdd} v(xcols.xc2_xb10_qb)={neighbour_bit*vdd}
.ic v(xcols.xc2_xb11_q)={(1-neighbour_bit)*vdd} v(xcols.xc2_xb11_qb)={neighbour_bit*vdd}
.ic v(xcols.xc2_xb12_q)={(1-neighbour_bit)*vdd} v(xcols.xc2_xb12_qb)={neighbour_bit*vdd}
.ic v(xcols.xc2_xb13_q)={(1-neighbour_bit)*vdd} v(xcols.xc2_xb13_qb)={neighbour_bit*vdd}
.ic v(xcols.xc2_xb14_q)={(1-neighbour_bit)*vdd} v(xcols.xc2_xb14_qb)={neighbour_bit*vdd}
.ic v(xcols.xc2_xb15_q)={(1-neighbour_bit)*vdd} v(xcols.xc2_xb15_qb)={neighbour_bit*vdd}

* precharged bitlines and reference nodes
.ic v(xcols.xc0_rbl)={vdd} v(xcols.xc0_xsa_ref)={0.83*vdd}
.ic v(xcols.xc1_rbl)={vdd} v(xcols.xc1_xsa_ref)={0.83*vdd}
.ic v(xcols.xc2_rbl)={vdd} v(xcols.xc2_xsa_ref)={0.83*vdd}
.ic v(xsenseload.ref)={0.83*vdd} v(xsenseload.rbl)={vdd}

.control
save v(vdd) v(bit) v(xcols.xc1_sae) v(xcols.xc1_rbl) v(xcols.xc1_xsa_ref) v(xcols.xc1_xsa_out1) v(xcols.xc1_xsa_out2)
+ v(xcols.xc0_rbl) v(xcols.xc0_xsa_ref) v(xcols.xc2_rbl) v(xcols.xc2_xsa_ref)
tran 20p 9.0n uic
meas tran supply find v(vdd) at=1n
let half = supply / 2
meas tran t_sae when v(xcols.xc1_sae)=$&half rise=1 from=3n

* middle column, stored 1
let diff = v(xcols.xc1_rbl) - v(xcols.xc1_xsa_ref)
let split = v(xcols.xc1_xsa_out2) - v(xcols.xc1_xsa_out1)
meas tran middle find diff at=t_sae
meas tran t_split when split=$&half rise=1
meas tran middle_split find diff at=t_split
meas tran middle_rbl find v(xcols.xc1_rbl) at=t_sae

* outer columns, signed so that a correct read is positive
meas tran outer_bit find v(bit) at=1n
let sign = 2 * outer_bit - 1
let diff0 = (v(xcols.xc0_rbl) - v(xcols.xc0_xsa_ref)) * sign
let diff2 = (v(xcols.xc2_rbl) - v(xcols.xc2_xsa_ref)) * sign
meas tran left find diff0 at=t_sae
meas tran right find diff2 at=t_sae
meas tran left_rbl find v(xcols.xc0_rbl) at=t_sae
meas tran right_rbl find v(xcols.xc2_rbl) at=t_sae

let signal_mv = middle * 1000
let split_signal_mv = middle_split * 1000
let left_signal_mv = left * 1000
let right_signal_mv = right * 1000
let sae_ns = (t_sae - 4.0e-9) * 1e9
echo "signal_mv = $&signal_mv"
echo "split_signal_mv = $&split_signal_mv"
echo "rbl_v = $&middle_rbl"
echo "left_signal_mv = $&left_signal_mv"
echo "right_signal_mv = $&right_signal_mv"
echo "left_rbl_v = $&left_rbl"
echo "right_rbl_v = $&right_rbl"
echo "sae_ns = $&sae_ns"
.endc
.end
