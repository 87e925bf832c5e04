model amplifier: decision time, kickback and output stage of the amplifier in its column

* column with every word idle
XCOL q wbl wblb
+ rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl
+ wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl
+ pch_n saen vref vdd vdd vss erdcell_column
XQLOAD q vss cap_cmim w=2.55u l=2.55u

* the other fifteen columns on the sense lines, and every write driver on HOLD and WR_EN
.include $ROOT/benches/erdcell_rowload.sp
XLOAD pch_n saen vref vdd vss erdcell_senseload columns=15
XDRIVERS hold wr_en vdd vss erdcell_driverload columns=16

* Guess the idle state of the load's tail stack and precharged nodes, because
* at ss_cold the operating point fails without it.
.nodeset v(xload.sae)=0 v(xload.t1)=0 v(xload.tail)=0 v(xload.x)={vdd} v(xload.rbl)={vdd} v(xload.ref)={vdd}

* supplies and idle lines
vsupply vdd 0 {vdd}
vground vss 0 0
vbuffer vbuf 0 {vdd}
vreadword rwl 0 0
vwriteword wwl 0 0
vwritebit wbl 0 {vdd}
vwritebitb wblb 0 {vdd}

* reference, from its own source as in the macro
vreference vref_source 0 {vdd}
rreference vref_source vref 1k
XCVREF vref vss cap_cmim w=10u l=10u

* precharge and sense enable from the macro's timer, CLK rising at 3 ns
vclock clk_in 0 pwl(0 0 3n 0 3.1n {vdd})
vread read_in 0 {vdd}
XBCLK clk clk_in vbuf vss sg13g2_buf_4
XBREAD read read_in vbuf vss sg13g2_buf_1
XTIM clk read vss wl_en wr_en pch_n saen hold vdd vss erdcell_timer

* Store 1 in every word so that no read stack pulls on RBL.
.ic v(xcol.xb0.qb)=0 v(xcol.xb1.qb)=0 v(xcol.xb2.qb)=0 v(xcol.xb3.qb)=0
.ic v(xcol.xb4.qb)=0 v(xcol.xb5.qb)=0 v(xcol.xb6.qb)=0 v(xcol.xb7.qb)=0
.ic v(xcol.xb8.qb)=0 v(xcol.xb9.qb)=0 v(xcol.xb10.qb)=0 v(xcol.xb11.qb)=0
.ic v(xcol.xb12.qb)=0 v(xcol.xb13.qb)=0 v(xcol.xb14.qb)=0 v(xcol.xb15.qb)=0

* Set the output latch opposite to each decision so that Q moves
.param previous_q = 0
.ic v(xcol.xsa.lq)={previous_q * vdd} v(xcol.xsa.lqb)={vdd - previous_q * vdd}

* decisions are timed to a picosecond
.option reltol=1e-4

* KLU takes the same steps as Sparse in less time
.option klu

.csparam supply = {vdd}

.control
save v(xcol.sae) v(q) v(xcol.rbl) v(xcol.xsa.ref) v(xcol.xsa.out1) v(xcol.xsa.out2)
setplot const
let half = supply / 2
let early = supply / 10

* RBL stays precharged, so VREF above or below VDD sets each sign of the input
foreach input 0.1 0.2 0.4 -0.1 -0.2 -0.4
  if $input > 0
    alterparam previous_q = 0
  else
    alterparam previous_q = 1
  end
  reset
  let level = supply - $input
  alter vreference dc = $&level
  tran 20p 9n 0 0.5n
  let differential = v(xcol.rbl) - v(xcol.xsa.ref)
  if $input > 0
    let split = v(xcol.xsa.out2) - v(xcol.xsa.out1)
  else
    let split = v(xcol.xsa.out1) - v(xcol.xsa.out2)
  end
  meas tran t_sae when v(xcol.sae)=$&half rise=1
  meas tran pre find differential at=t_sae
  meas tran t_early when split=$&early rise=1
  meas tran at_early find differential at=t_early
  meas tran t_split when split=$&half rise=1

  * Q to within 10% of its rail
  if $input > 0
    let target = supply - early
    meas tran t_q when v(q)=$&target rise=1
  else
    meas tran t_q when v(q)=$&early fall=1
  end
  let pre_mv = pre * 1e3
  let kick_mv = (at_early - pre) * 1e3
  let decide_ns = (t_split - t_sae) * 1e9
  let output_ns = (t_q - t_split) * 1e9
  echo "amplifier_case $&pre_mv $&kick_mv $&decide_ns $&output_ns"
end
.endc
.end
