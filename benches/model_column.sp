model column: timer, decoder and two drawn columns for the model's parameters
* Typed out by benches/make_benches.py: change the script, not this file.
* supplies, the bench drivers on their own source
VVDD vdd 0 {vdd}
VVDDA vdda 0 {vdd}
VBUF vbuf 0 {vdd}

* reference from its own source through 1 kOhm
VVREF vrefsrc 0 {0.83*vdd}
RVREF vrefsrc vref 1k

* read word 0 on one rising edge
VclkSRC clk_src 0 pwl(0 0 4.000n 0 4.100n {vdd} 9.000n {vdd} 9.100n 0)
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
VreadSRC read_src 0 {vdd}
XreadBUF read read_src vbuf 0 sg13g2_buf_1
VwriteSRC write_src 0 0
XwriteBUF write write_src vbuf 0 sg13g2_buf_1

* timing and decode as in erdcell_core
Xtim clk read write wl_en wr_en pch_n saen hold vdd 0 erdcell_timer
Xdec addr0 addr1 addr2 addr3 wl_en read write
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 vdd 0 erdcell_decoder

* column 0 reads a stored 1, column 1 a stored 0
Xwd0 data0 hold wr_en wbl0 wblb0 vdd 0 erdcell_writedriver
Xcol0 q0 wbl0 wblb0
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 pch_n saen vref vdd vdda 0 erdcell_column
Xwd1 data1 hold wr_en wbl1 wblb1 vdd 0 erdcell_writedriver
Xcol1 q1 wbl1 wblb1
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 pch_n saen vref vdd vdda 0 erdcell_column

* the other fourteen columns, half of them storing 0 in word 0
.include $ROOT/benches/erdcell_rowload.sp
Xwordload
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ vdd 0 erdcell_wordload columns=14 zeros=7
Xsenseload pch_n saen vref vdd 0 erdcell_senseload columns=14
Xdriverload hold wr_en vdd 0 erdcell_driverload columns=14

* the core's own wires and reference decoupling, as in erdcell_core
Xvrefc vref 0 cap_cmim w=10u l=10u

* output loads
CQ0 q0 0 10f
CQ1 q1 0 10f

* millivolt differences are measured
.option reltol=1e-4

* stored data
.ic v(xcol0.xb0.q)={vdd} v(xcol0.xb0.qb)=0
.ic v(xcol0.xb1.qb)={vdd} v(xcol0.xb1.q)=0
.ic v(xcol0.xb2.qb)={vdd} v(xcol0.xb2.q)=0
.ic v(xcol0.xb3.qb)={vdd} v(xcol0.xb3.q)=0
.ic v(xcol0.xb4.qb)={vdd} v(xcol0.xb4.q)=0
.ic v(xcol0.xb5.qb)={vdd} v(xcol0.xb5.q)=0
.ic v(xcol0.xb6.qb)={vdd} v(xcol0.xb6.q)=0
.ic v(xcol0.xb7.qb)={vdd} v(xcol0.xb7.q)=0
.ic v(xcol0.xb8.qb)={vdd} v(xcol0.xb8.q)=0
.ic v(xcol0.xb9.qb)={vdd} v(xcol0.xb9.q)=0
.ic v(xcol0.xb10.qb)={vdd} v(xcol0.xb10.q)=0
.ic v(xcol0.xb11.qb)={vdd} v(xcol0.xb11.q)=0
.ic v(xcol0.xb12.qb)={vdd} v(xcol0.xb12.q)=0
.ic v(xcol0.xb13.qb)={vdd} v(xcol0.xb13.q)=0
.ic v(xcol0.xb14.qb)={vdd} v(xcol0.xb14.q)=0
.ic v(xcol0.xb15.qb)={vdd} v(xcol0.xb15.q)=0
.ic v(xcol1.xb0.qb)={vdd} v(xcol1.xb0.q)=0
.ic v(xcol1.xb1.q)={vdd} v(xcol1.xb1.qb)=0
.ic v(xcol1.xb2.q)={vdd} v(xcol1.xb2.qb)=0
.ic v(xcol1.xb3.q)={vdd} v(xcol1.xb3.qb)=0
.ic v(xcol1.xb4.q)={vdd} v(xcol1.xb4.qb)=0
.ic v(xcol1.xb5.q)={vdd} v(xcol1.xb5.qb)=0
.ic v(xcol1.xb6.q)={vdd} v(xcol1.xb6.qb)=0
.ic v(xcol1.xb7.q)={vdd} v(xcol1.xb7.qb)=0
.ic v(xcol1.xb8.q)={vdd} v(xcol1.xb8.qb)=0
.ic v(xcol1.xb9.q)={vdd} v(xcol1.xb9.qb)=0
.ic v(xcol1.xb10.q)={vdd} v(xcol1.xb10.qb)=0
.ic v(xcol1.xb11.q)={vdd} v(xcol1.xb11.qb)=0
.ic v(xcol1.xb12.q)={vdd} v(xcol1.xb12.qb)=0
.ic v(xcol1.xb13.q)={vdd} v(xcol1.xb13.qb)=0
.ic v(xcol1.xb14.q)={vdd} v(xcol1.xb14.qb)=0
.ic v(xcol1.xb15.q)={vdd} v(xcol1.xb15.qb)=0

* precharged bitlines and reference nodes
.ic v(xcol0.rbl)={vdd} v(xcol0.xsa.ref)={0.83*vdd}
.ic v(xcol1.rbl)={vdd} v(xcol1.xsa.ref)={0.83*vdd}
.ic v(xsenseload.ref)={0.83*vdd} v(xsenseload.rbl)={vdd}

* input delay cell into a control latch
VainSRC ain_src 0 pwl(0 0 1.000n 0 1.100n {vdd} 2.500n {vdd} 2.600n 0)
XainBUF ain ain_src vbuf 0 sg13g2_buf_1
Xdelay ain aout vdd 0 erdcell_indelay
Xdelayload aq aout hold vdd vdd 0 sg13g2_dllrq_1

.control
save v(vdd) v(clk) v(hold) v(pch_n) v(rwl0) v(xcol0.sae) v(ain) v(aout) v(xcol0.rbl) v(xcol0.xsa.ref) v(xcol1.rbl) v(xcol1.xsa.ref)
tran 20p 12.0n 0 0.1n uic
meas tran supply find v(vdd) at=1n
let half = supply / 2

* timer and decoder edges
meas tran t_clk when v(clk)=$&half rise=1 from=3n
meas tran t_clk_fall when v(clk)=$&half fall=1 from=3n
meas tran t_hold when v(hold)=$&half rise=1 from=3n
meas tran t_release when v(hold)=$&half fall=1 from=t_clk_fall
meas tran t_pch when v(pch_n)=$&half rise=1 from=3n
meas tran t_rwl when v(rwl0)=$&half rise=1 from=3n
meas tran t_sae when v(xcol0.sae)=$&half rise=1 from=3n

* input delay, the slower edge
meas tran t_in_rise when v(ain)=$&half rise=1
meas tran t_out_rise when v(aout)=$&half rise=1
meas tran t_in_fall when v(ain)=$&half fall=1
meas tran t_out_fall when v(aout)=$&half fall=1
let delay_rise = t_out_rise - t_in_rise
let delay_fall = t_out_fall - t_in_fall
let t_indelay_ns = delay_rise * 1e9
if delay_fall > delay_rise
  let t_indelay_ns = delay_fall * 1e9
end

* column 1 reads its 0, the slope from 30 to 100 mV below the supply
* Stop the slope 100 mV down, because an SAE that fires early kicks RBL
* near 150 mV and the slope would then miss the cells' capacitance.
let upper = supply - 0.03
let lower = supply - 0.10
meas tran t_upper when v(xcol1.rbl)=$&upper fall=1 from=t_rwl
meas tran t_lower when v(xcol1.rbl)=$&lower fall=1 from=t_rwl
let slope_v_per_ns = 0.07 / ((t_lower - t_upper) * 1e9)

* read signals at the sense instant
let diff0 = v(xcol0.rbl) - v(xcol0.xsa.ref)
let diff1 = v(xcol1.xsa.ref) - v(xcol1.rbl)
meas tran s0 find diff0 at=t_sae
meas tran s1 find diff1 at=t_sae

let t_hold_ns = (t_hold - t_clk) * 1e9
let t_release_ns = (t_release - t_clk_fall) * 1e9
let t_pch_ns = (t_pch - t_clk) * 1e9
let t_rwl_ns = (t_rwl - t_clk) * 1e9
let t_sae_ns = (t_sae - t_clk) * 1e9
let one_signal_mv = s0 * 1e3
let zero_signal_mv = s1 * 1e3
echo "t_indelay_ns = $&t_indelay_ns"
echo "t_hold_ns = $&t_hold_ns"
echo "t_release_ns = $&t_release_ns"
echo "t_pch_ns = $&t_pch_ns"
echo "t_rwl_ns = $&t_rwl_ns"
echo "t_sae_ns = $&t_sae_ns"
echo "slope_v_per_ns = $&slope_v_per_ns"
echo "one_signal_mv = $&one_signal_mv"
echo "zero_signal_mv = $&zero_signal_mv"
.endc
.end
