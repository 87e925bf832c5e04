Erdcell hold butterfly

* half-cells, each with its own mismatch draw
XQ qb_in q bl wwl vdda vss erdcell_halfcell
XQB q_in qb bl wwl vdda vss erdcell_halfcell

* supplies and the idle write port
vsupply vdda 0 {vdd}
vground vss 0 0
vbitline bl 0 {vdd}
vwordline wwl 0 0

* swept inputs
vq_in q_in 0 0
vqb_in qb_in 0 0

.csparam supply = {vdd}

.control
save v(q) v(qb)
set wr_singlescale
set wr_vecnames

* sweep each half-cell and keep its curve
echo "sweeping both half-cells from 0 to $&supply V"
dc vqb_in 0 $&supply 1m
wrdata hold_q.txt v(q)
dc vq_in 0 $&supply 1m
wrdata hold_qb.txt v(qb)
.endc
.end
