Erdcell sense amplifier offset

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

* Guess the idle state of the timer's stages and of the amplifier, CLK low and
* SAE low. Without it every operating point fails its plain Newton iteration
* at 100 iterations and ends in gmin stepping, about 300 iterations in all;
* with it, about 40. The guesses only start the iteration; .ic sets the states.
* They name the timer's own nodes, so a change to its stages must change them:
* ngspice stops on a nodeset of a node that does not exist.
.nodeset v(xtim.ck1)={vdd} v(xtim.clkb)=0 v(xtim.e1)={vdd} v(wl_en)=0
.nodeset v(xtim.d1)={vdd} v(xtim.d2)=0 v(xtim.d3)={vdd} v(xtim.d4)=0 v(xtim.d5)={vdd}
.nodeset v(xtim.actn)={vdd} v(xtim.act)=0 v(xtim.wrn)={vdd} v(wr_en)=0 v(xtim.pchx)={vdd} v(pch_n)=0
.nodeset v(xtim.s1)={vdd} v(xtim.s2)=0 v(xtim.s3)={vdd} v(xtim.saed)=0
.nodeset v(xtim.saeg)={vdd} v(xtim.saex)=0 v(saen)={vdd}
.nodeset v(xtim.idle)={vdd} v(hold)=0
.nodeset v(xcol.sae)=0 v(xcol.xsa.tail)={vdd} v(xcol.xsa.t1)=0
.nodeset v(xcol.xsa.out1)={vdd} v(xcol.xsa.out2)={vdd} v(xcol.xsa.x1)={vdd} v(xcol.xsa.x2)={vdd}
.nodeset v(xcol.xsa.set)=0 v(xcol.xsa.reset)=0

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

* Set the output latch to the previous read's value and search after each, so that
* any pull of the stored Q on OUT1 and OUT2 shows as a moved flip point.
.param previous_q = 0
.ic v(xcol.xsa.lq)={previous_q * vdd} v(xcol.xsa.lqb)={vdd - previous_q * vdd}

* the flip point is searched to a millivolt
.option reltol=1e-4

* KLU takes the same steps as Sparse in less time
.option klu

* Give every node a 1 TOhm path to ground. Near the flip point at ff, 1.32 V
* one mismatch sample stopped on "timestep too small" at a bitcell's floating
* read-stack node; the shunt draws about a picoampere.
.option rshunt=1e12

.csparam supply = {vdd}

.control
save v(xcol.sae) v(q) v(xcol.rbl) v(xcol.xsa.ref) v(xcol.xsa.out1) v(xcol.xsa.out2)
setplot const
let half = supply / 2
let worst = 0
let worst_signed = 0
let flip_after_0 = 0
let flip_after_1 = 0
let failed = 0
let previous = 0
let center = supply
let window = 0.128
let steps = 8

* search once after each previous value
while previous < 2
  alterparam previous_q = $&previous
  reset
  let below = center - window
  let above = center + window
  let saw_high = 0
  let saw_low = 0
  let differential_high = 0
  let differential_low = 0
  let step = 0

  * bisect VREF to 1 mV, RBL above REF sets Q
  * Read the decision near the end of the run, about 7 ns after SAE, because
  * near the flip point the amplifier can sit at mid-rail for 2 ns or more at
  * ss_cold. VREF is altered in place, so the deck is parsed again only when
  * the previous Q changes.
  while step < steps
    let middle = (below + above) / 2
    alter vreference dc = $&middle
    tran 20p 12n 0 0.5n
    let input_differential = v(xcol.rbl) - v(xcol.xsa.ref)
    meas tran sense_differential find input_differential when v(xcol.sae)=$&half rise=1
    meas tran start_q find v(q) at=2.9n
    meas tran out1_end find v(xcol.xsa.out1) at=11.9n
    meas tran out2_end find v(xcol.xsa.out2) at=11.9n
    meas tran q_end find v(q) at=11.9n
    if abs(start_q - previous * supply) > half
      echo "Error: the output latch did not start at $&previous"
      let failed = 1
    end
    if out2_end - out1_end > half
      let below = middle
      let saw_high = 1
      let differential_high = sense_differential
      if q_end < half
        echo "Error: the amplifier decided high but Q stayed low"
        let failed = 1
      end
    else
      if out1_end - out2_end > half
        let above = middle
        let saw_low = 1
        let differential_low = sense_differential
        if q_end > half
          echo "Error: the amplifier decided low but Q stayed high"
          let failed = 1
        end
      else
        echo "Error: the amplifier had not decided by 11.9 ns"
        let failed = 1
      end
    end
    echo "previous Q $&previous, step $&step, VREF $&middle V"
    let step = step + 1
  end

  * keep the worse flip point
  if saw_high * saw_low > 0
    let flip = 500 * (differential_high + differential_low)
    if previous > 0
      let flip_after_1 = flip
    else
      let flip_after_0 = flip
    end
    if abs(flip) > worst
      let worst = abs(flip)
      let worst_signed = flip
    end
  else
    echo "Error: after Q $&previous the search saw one decision only, between $&below and $&above V"
    let failed = 1
  end

  * Search after a stored 1 within 8 mV of the first flip, on the same 1 mV
  * grid, because the previous Q moves the flip by a millivolt or so. A larger
  * move leaves one decision in the window and fails the run.
  let center = below
  let window = 0.008
  let steps = 4
  let previous = previous + 1
end

* report
if failed < 1
  echo "offset_after_0_mv = $&flip_after_0"
  echo "offset_after_1_mv = $&flip_after_1"
  echo "offset_signed_mv = $&worst_signed"
  echo "offset_mv = $&worst"
end
.endc
.end
