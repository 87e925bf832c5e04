model cell: read current, leakage and bitline capacitance of one bitcell
* supplies and word lines
vsupply vdd 0 {vdd}
vwordon rwl_on 0 {vdd}
vwordoff rwl_off 0 0
vwrite wwl 0 0

* selected cell storing 0, RBL 100 mV into its fall
vread rbl_read 0 {vdd - 0.1}
XREAD rbl_read vdd vdd rwl_on wwl vdd 0 erdcell_bitcell

* selected cell storing 1
vselected rbl_selected 0 {vdd}
XSELECTED rbl_selected vdd vdd rwl_on wwl vdd 0 erdcell_bitcell

* unselected cells storing 0 and 1 on a precharged RBL
vleakon rbl_on 0 {vdd}
XLEAKON rbl_on vdd vdd rwl_off wwl vdd 0 erdcell_bitcell
vleakoff rbl_off 0 {vdd}
XLEAKOFF rbl_off vdd vdd rwl_off wwl vdd 0 erdcell_bitcell

* unselected cells under a 200 mV ramp of RBL, for the read port's capacitance
vrampon rbl_ramp_on 0 pwl(0 {vdd} 1n {vdd} 2n {vdd - 0.2} 3n {vdd - 0.2})
XRAMPON rbl_ramp_on vdd vdd rwl_off wwl vdd 0 erdcell_bitcell
vrampoff rbl_ramp_off 0 pwl(0 {vdd} 1n {vdd} 2n {vdd - 0.2} 3n {vdd - 0.2})
XRAMPOFF rbl_ramp_off vdd vdd rwl_off wwl vdd 0 erdcell_bitcell

* stored values
.ic v(xread.q)=0 v(xread.qb)={vdd}
.ic v(xselected.q)={vdd} v(xselected.qb)=0
.ic v(xleakon.q)=0 v(xleakon.qb)={vdd}
.ic v(xleakoff.q)={vdd} v(xleakoff.qb)=0
.ic v(xrampon.q)=0 v(xrampon.qb)={vdd}
.ic v(xrampoff.q)={vdd} v(xrampoff.qb)=0

* nanoamperes are measured
.option reltol=1e-4 abstol=1e-15

.control
tran 10p 3n
meas tran i_read find i(vread) at=0.9n
meas tran i_selected find i(vselected) at=0.9n
meas tran i_on find i(vleakon) at=0.9n
meas tran i_off find i(vleakoff) at=0.9n
meas tran i_ramp_on avg i(vrampon) from=1.3n to=1.9n
meas tran i_ramp_off avg i(vrampoff) from=1.3n to=1.9n

* source currents flow into the cells, so the signs turn
let i_read_ua = -i_read * 1e6
let i_selected_na = -i_selected * 1e9
let i_leak_on_na = -i_on * 1e9
let i_leak_off_na = -i_off * 1e9
let c_port_ff = (i_ramp_on + i_ramp_off) / 2 / (0.2 / 1e-9) * 1e15
echo "i_read_ua = $&i_read_ua"
echo "i_selected_na = $&i_selected_na"
echo "i_leak_on_na = $&i_leak_on_na"
echo "i_leak_off_na = $&i_leak_off_na"
echo "c_port_ff = $&c_port_ff"
.endc
.end
