column_read: one column reads a stored 0, a stored 1 and a stored 0, 15 cells leaking against each
* supplies, the drivers on their own source
VVDD vdd 0 {vdd}
VVDDA vdda 0 {vdd}
VBUF vbuf 0 {vdd}

* reference from its own source through 1 kOhm
VVREF vrefsrc 0 {0.83*vdd}
RVREF vrefsrc vref 1k

* write 0 into every word, then 1 into word 1
VwwlSRC wwl_src 0 pwl(0 {vdd} 1.0n {vdd} 1.05n 0)
XwwlBUF wwl wwl_src vbuf 0 sg13g2_buf_4
Vwwl1SRC wwl1_src 0 pwl(0 {vdd} 2.0n {vdd} 2.05n 0)
Xwwl1BUF wwl1 wwl1_src vbuf 0 sg13g2_buf_4
VwblSRC wbl_src 0 pwl(0 0 1.2n 0 1.25n {vdd})
XwblBUF wbl wbl_src vbuf 0 sg13g2_buf_4
VwblbSRC wblb_src 0 pwl(0 {vdd} 1.2n {vdd} 1.25n 0)
XwblbBUF wblb wblb_src vbuf 0 sg13g2_buf_4

* read word 0 (stored 0), word 1 (stored 1), then word 0 again
VpchSRC pch_src 0 pwl(0 0 2.5n 0 2.55n {vdd} 6.0n {vdd} 6.05n 0 7.0n 0 7.05n {vdd} 10.5n {vdd} 10.55n 0
+ 11.5n 0 11.55n {vdd} 15.0n {vdd} 15.05n 0)
XpchBUF pch_n pch_src vbuf 0 sg13g2_buf_4
Vrwl0SRC rwl0_src 0 pwl(0 0 2.6n 0 2.65n {vdd} 5.9n {vdd} 5.95n 0 11.6n 0 11.65n {vdd} 14.9n {vdd} 14.95n 0)
Xrwl0BUF rwl0 rwl0_src vbuf 0 sg13g2_buf_4
Vrwl1SRC rwl1_src 0 pwl(0 0 7.1n 0 7.15n {vdd} 10.4n {vdd} 10.45n 0)
Xrwl1BUF rwl1 rwl1_src vbuf 0 sg13g2_buf_4
* SAEN stays low for 2.5 ns, a little less than the macro gives it at a 10 ns period
VsaenSRC saen_src 0 pwl(0 {vdd} 3.3n {vdd} 3.35n 0 5.8n 0 5.85n {vdd} 7.8n {vdd} 7.85n 0 10.3n 0 10.35n {vdd}
+ 12.3n {vdd} 12.35n 0 14.8n 0 14.85n {vdd})
XsaenBUF saen saen_src vbuf 0 sg13g2_buf_4

* device under test, its idle row lines held low
Xdut q wbl wblb
+ rwl0 rwl1 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ wwl wwl1 wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl
+ pch_n saen vref vdd vdda 0 erdcell_column
CQ q 0 10f

* millivolt differences are measured
.option reltol=1e-4

.control
save v(vdd) v(xdut.sae) v(q) v(xdut.rbl) v(xdut.xsa.ref)
tran 10p 15.5n
meas tran supply find v(vdd) at=1n
let half = supply / 2
meas tran t_sae1 when v(xdut.sae)=$&half rise=2
meas tran t_sae0 when v(xdut.sae)=$&half rise=3
let diff = v(xdut.rbl) - v(xdut.xsa.ref)
meas tran s1 find diff at=t_sae1
meas tran s0 find diff at=t_sae0
meas tran qa find v(q) at=6.9n
meas tran qb find v(q) at=11.4n
meas tran qc find v(q) at=15.4n
* a Q edge that never comes leaves its time at -1 and prints no delay
let t_q1 = -1
let t_q0 = -1
meas tran t_q1 when v(q)=$&half rise=1 td=7.0n
meas tran t_q0 when v(q)=$&half fall=1 td=11.5n
let bits = (qa lt half) + (qb gt half) + (qc lt half)
let signal1 = 1000 * s1
let signal0 = -1000 * s0
let signal = signal1
if signal0 < signal1
  let signal = signal0
end
echo "bits_correct = $&bits"
echo "signal_mv = $&signal"
echo "signal_one_mv = $&signal1"
echo "signal_zero_mv = $&signal0"
if t_q1 > 0
  let delay1 = (t_q1 - t_sae1) * 1e9
  echo "delay_one_ns = $&delay1"
end
if t_q0 > 0
  let delay0 = (t_q0 - t_sae0) * 1e9
  echo "delay_zero_ns = $&delay0"
end
.endc
.end
