setup_hold: one input edge against CLK at the latches, wordlines and write bitlines
* supplies, the bench drivers on their own source
VVDD vdd 0 {vdd}
VVDDA vdda 0 {vdd}
VBUF vbuf 0 {vdd}

* reference from its own source through 1 kOhm
VVREF vrefsrc 0 {0.83*vdd}
RVREF vrefsrc vref 1k

* input under test (kind 0 CE in a read, 1 WE, 2 A0, 3 D0, 4 RST_N, 5 CE in a write),
* its edge (1 rising, 0 falling), the check (0 setup, 1 hold) and its source edge
* against CLK's source edge in ns
.param kind=3 edge=1 check=0 offset=-2
.param tclk=3.5e-9
.param old={1 - edge}
.param new={edge}
.param wanted={check == 0 ? new : old}

* levels of each input before and after the edge
.param ce_old={kind == 0 || kind == 5 ? old : 1}
.param ce_new={kind == 0 || kind == 5 ? new : 1}
.param we_old={kind == 1 ? old : (kind == 3 || kind == 5 ? 1 : 0)}
.param we_new={kind == 1 ? new : (kind == 3 || kind == 5 ? 1 : 0)}
.param a0_old={kind == 2 ? old : (kind == 4 ? 1 : 0)}
.param a0_new={kind == 2 ? new : (kind == 4 ? 1 : 0)}
.param d0_old={kind == 3 ? old : 0}
.param d0_new={kind == 3 ? new : 0}

* one rising CLK edge, high for 3 ns
VclkSRC clk_src 0 pwl(0 0 3.45n 0 3.55n {vdd} 6.45n {vdd} 6.55n 0)
XclkBUF clk clk_src vbuf 0 sg13g2_buf_4

* reset released early, unless it is the input under test
Vrst_nSRC rst_n_src 0 pwl(0 0 {(kind == 4 ? tclk + offset*1e-9 : 0.5e-9) - 50e-12} 0 {(kind == 4 ? tclk + offset*1e-9 : 0.5e-9) + 50e-12} {vdd})
Xrst_nBUF rst_n rst_n_src vbuf 0 sg13g2_buf_1

* inputs with one 100 ps source edge each
VceSRC ce_src 0 pwl(0 {ce_old*vdd} {tclk + offset*1e-9 - 50e-12} {ce_old*vdd} {tclk + offset*1e-9 + 50e-12} {ce_new*vdd})
XceBUF ce ce_src vbuf 0 sg13g2_buf_1
VweSRC we_src 0 pwl(0 {we_old*vdd} {tclk + offset*1e-9 - 50e-12} {we_old*vdd} {tclk + offset*1e-9 + 50e-12} {we_new*vdd})
XweBUF we we_src vbuf 0 sg13g2_buf_1
Va0SRC a0_src 0 pwl(0 {a0_old*vdd} {tclk + offset*1e-9 - 50e-12} {a0_old*vdd} {tclk + offset*1e-9 + 50e-12} {a0_new*vdd})
Xa0BUF a0 a0_src vbuf 0 sg13g2_buf_1
Va1SRC a1_src 0 0
Xa1BUF a1 a1_src vbuf 0 sg13g2_buf_1
Va2SRC a2_src 0 0
Xa2BUF a2 a2_src vbuf 0 sg13g2_buf_1
Va3SRC a3_src 0 0
Xa3BUF a3 a3_src vbuf 0 sg13g2_buf_1
Vd0SRC d0_src 0 pwl(0 {d0_old*vdd} {tclk + offset*1e-9 - 50e-12} {d0_old*vdd} {tclk + offset*1e-9 + 50e-12} {d0_new*vdd})
Xd0BUF d0 d0_src vbuf 0 sg13g2_buf_1

* input delays and control latches as in erdcell_macro
Xdce ce ced vdd 0 erdcell_indelay
Xdwe we wed vdd 0 erdcell_indelay
Xda0 a0 ad0 vdd 0 erdcell_indelay
Xda1 a1 ad1 vdd 0 erdcell_indelay
Xda2 a2 ad2 vdd 0 erdcell_indelay
Xda3 a3 ad3 vdd 0 erdcell_indelay
Xdd0 d0 dd0 vdd 0 erdcell_indelay
Xctrl hold rst_n ced wed ad0 ad1 ad2 ad3 addr0 addr1 addr2 addr3 read write vdd 0 erdcell_ctrl

* timing and decode as in erdcell_core
Xtim clk read write wl_en wr_en pch_n saen hold vdd 0 erdcell_timer
Xdec addr0 addr1 addr2 addr3 wl_en read write
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 vdd 0 erdcell_decoder

* column 0 and its write driver, word 0 written or read
Xwd0 dd0 hold wr_en wbl0 wblb0 vdd 0 erdcell_writedriver
Xcol0 q0 wbl0 wblb0
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 pch_n saen vref vdd vdda 0 erdcell_column

* the other fifteen columns
.include $ROOT/benches/erdcell_rowload.sp
Xwordload
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ vdd 0 erdcell_wordload columns=15 zeros=7
Xsenseload pch_n saen vref vdd 0 erdcell_senseload columns=15
Xdriverload hold wr_en vdd 0 erdcell_driverload columns=15

* reference decoupling as in erdcell_core
Xvrefc vref 0 cap_cmim w=10u l=10u

* output load
CQ0 q0 0 10f

* stored data, word 0 holding the complement of the data that a write must leave
.param stored0={kind == 3 ? 1 - wanted : 1}
.ic v(xcol0.xb0.q)={stored0*vdd} v(xcol0.xb0.qb)={(1 - stored0)*vdd}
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

* precharged bitlines and reference nodes
.ic v(xcol0.rbl)={vdd} v(xcol0.xsa.ref)={0.83*vdd}
.ic v(xsenseload.ref)={0.83*vdd} v(xsenseload.rbl)={vdd}

.control
save v(vdd) v(clk) v(ce) v(we) v(a0) v(d0) v(rst_n) v(hold) v(addr0) v(read) v(write)
+ v(rwl0) v(rwl1) v(wwl0) v(wwl1) v(xwd0.data) v(wbl0) v(wblb0) v(xcol0.xb0.q)
tran 20p 9.0n uic
meas tran supply find v(vdd) at=1n
let half = supply / 2
meas tran t_clk when v(clk)=$&half rise=1

* input edge at its pin, against CLK at its pin
let pin_edges = 0
foreach pin ce we a0 d0 rst_n
  meas tran swing pp v($pin) from=1n to=9n
  if swing > half
    meas tran t_pin when v($pin)=$&half cross=1 from=1n
    let skew_ps = (t_pin - t_clk) * 1e12
    let pin_edges = pin_edges + 1
  end
end
echo "input_edges = $&pin_edges"
if pin_edges = 1
  echo "skew_ps = $&skew_ps"
end
meas tran t_hold when v(hold)=$&half rise=1
let hold_ps = (t_hold - t_clk) * 1e12
echo "hold_ps = $&hold_ps"

* latch outputs and write bitlines late in the cycle, while HOLD is high
let t_sample = t_clk + 2.4e-9
foreach node addr0 read write wbl0 wblb0
  meas tran level find v($node) at=$&t_sample
  let level_pct = 100 * level / supply
  echo level_$node = $&level_pct
end
meas tran data find v(xwd0.data) at=$&t_sample
let data_pct = 100 * data / supply
echo "level_data = $&data_pct"

* word 0 of column 0 once the cycle is over
meas tran cell find v(xcol0.xb0.q) at=8.9n
let cell_pct = 100 * cell / supply
echo "level_cell = $&cell_pct"

* peak of each candidate wordline, and its rise where it has one
foreach line rwl0 rwl1 wwl0 wwl1
  meas tran peak max v($line) from=1n to=9n
  let peak_pct = 100 * peak / supply
  echo peak_$line = $&peak_pct
  if peak > half
    meas tran t_line when v($line)=$&half rise=1 from=1n
    let line_ps = (t_line - t_clk) * 1e12
    echo rise_$line = $&line_ps
  end
end
.endc
.end
