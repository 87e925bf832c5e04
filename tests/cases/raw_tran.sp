Generator of raw_tran.raw and raw_tran_ascii.raw, run as: ngspice -b raw_tran.sp (in tests/cases)
* sae follows clk at half amplitude, each supply drives a resistor

.subckt probe in
r1 in sae 1k
r2 sae 0 1k
.ends

vvdd vdd 0 1.2
rvdd vdd 0 2k
vvdda vdda 0 1.2
rvdda vdda 0 3k
vclk clk 0 pwl(0 0 2n 0 2.1n 1.2 6n 1.2 6.1n 0)
xdut clk probe

.control
tran 0.25n 8n
write raw_tran.raw v(clk) v(xdut.sae) i(vvdd) vvdda#branch
set filetype=ascii
write raw_tran_ascii.raw v(clk) v(xdut.sae) i(vvdd) vvdda#branch
.endc
.end
