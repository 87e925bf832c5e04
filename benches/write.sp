Erdcell write margin

* cell under test, read port idle
XCELL rbl wbl wblb rwl wwl vdda vss erdcell_bitcell

* supplies, wordlines and the read bitline
vsupply vdda 0 {vdd}
vground vss 0 0
vwrite wwl 0 {vdd}
vread rwl 0 0
vreadbit rbl 0 {vdd}

* write bitlines
* Drive both lines straight from their sources, because the margin is the bitline voltage itself
* and the held line must stay at VDD against the cell current. Q is written to 1 first, WBL is then
* swept to write 0, and WBLB is swept to write 1 back. Each sweep takes 2 us, because near its trip
* point the cell follows slowly and a 200 ns sweep reads 7 mV low at ss_cold.
vwbl wbl 0 pwl(0 {vdd} 10n {vdd} 2010n 0 2015n 0 2015.1n {vdd})
vwblb wblb 0 pwl(0 0 2n 0 2.1n {vdd} 2025n {vdd} 4025n 0)

.control
save v(wbl) v(wblb) v(xcell.q) v(xcell.qb)
tran 200p 4030n
set wr_singlescale
set wr_vecnames
wrdata write_sweep.txt v(wbl) v(wblb) v(xcell.q) v(xcell.qb)
.endc
.end
