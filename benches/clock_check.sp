clock_check: 32 cycles of seeded random accesses (seed 20261227) at a set CLK high and low time
* typed out by benches/clock.py deck
* supplies, the bench drivers on their own source
VVDD vdd 0 {vdd}
VVDDA vdda 0 {vdd}
VBUF vbuf 0 {vdd}

* reference from its own source through 1 kOhm
VVREF vrefsrc 0 {0.83*vdd}
RVREF vrefsrc vref 1k

* CLK high and low time at the source (ns), between 50% crossings
* The defaults are overridden on every run.
.param high=5 low=5
.csparam stop={(10 + 32*(high + low) + 0.5)*1e-9}

* clock and reset
VclkSRC clk_src 0 pwl(0 0 {(10)*1e-9} 0 {(10 + 0.1)*1e-9} {vdd} {(10 + high)*1e-9} {vdd} {(10 + high + 0.1)*1e-9} 0 {(10 + high + low)*1e-9} 0 {(10 + high + low + 0.1)*1e-9} {vdd} {(10 + high + low + high)*1e-9} {vdd} {(10 + high + low + high + 0.1)*1e-9} 0 {(10 + 2*(high + low))*1e-9} 0 {(10 + 2*(high + low) + 0.1)*1e-9} {vdd} {(10 + 2*(high + low) + high)*1e-9} {vdd} {(10 + 2*(high + low) + high + 0.1)*1e-9} 0 {(10 + 3*(high + low))*1e-9} 0 {(10 + 3*(high + low) + 0.1)*1e-9} {vdd} {(10 + 3*(high + low) + high)*1e-9} {vdd} {(10 + 3*(high + low) + high + 0.1)*1e-9} 0 {(10 + 4*(high + low))*1e-9} 0 {(10 + 4*(high + low) + 0.1)*1e-9} {vdd} {(10 + 4*(high + low) + high)*1e-9} {vdd} {(10 + 4*(high + low) + high + 0.1)*1e-9} 0 {(10 + 5*(high + low))*1e-9} 0 {(10 + 5*(high + low) + 0.1)*1e-9} {vdd} {(10 + 5*(high + low) + high)*1e-9} {vdd} {(10 + 5*(high + low) + high + 0.1)*1e-9} 0 {(10 + 6*(high + low))*1e-9} 0 {(10 + 6*(high + low) + 0.1)*1e-9} {vdd} {(10 + 6*(high + low) + high)*1e-9} {vdd} {(10 + 6*(high + low) + high + 0.1)*1e-9} 0 {(10 + 7*(high + low))*1e-9} 0 {(10 + 7*(high + low) + 0.1)*1e-9} {vdd} {(10 + 7*(high + low) + high)*1e-9} {vdd} {(10 + 7*(high + low) + high + 0.1)*1e-9} 0 {(10 + 8*(high + low))*1e-9} 0 {(10 + 8*(high + low) + 0.1)*1e-9} {vdd} {(10 + 8*(high + low) + high)*1e-9} {vdd} {(10 + 8*(high + low) + high + 0.1)*1e-9} 0 {(10 + 9*(high + low))*1e-9} 0 {(10 + 9*(high + low) + 0.1)*1e-9} {vdd} {(10 + 9*(high + low) + high)*1e-9} {vdd} {(10 + 9*(high + low) + high + 0.1)*1e-9} 0 {(10 + 10*(high + low))*1e-9} 0 {(10 + 10*(high + low) + 0.1)*1e-9} {vdd} {(10 + 10*(high + low) + high)*1e-9} {vdd} {(10 + 10*(high + low) + high + 0.1)*1e-9} 0 {(10 + 11*(high + low))*1e-9} 0 {(10 + 11*(high + low) + 0.1)*1e-9} {vdd} {(10 + 11*(high + low) + high)*1e-9} {vdd} {(10 + 11*(high + low) + high + 0.1)*1e-9} 0 {(10 + 12*(high + low))*1e-9} 0 {(10 + 12*(high + low) + 0.1)*1e-9} {vdd} {(10 + 12*(high + low) + high)*1e-9} {vdd} {(10 + 12*(high + low) + high + 0.1)*1e-9} 0 {(10 + 13*(high + low))*1e-9} 0 {(10 + 13*(high + low) + 0.1)*1e-9} {vdd} {(10 + 13*(high + low) + high)*1e-9} {vdd} {(10 + 13*(high + low) + high + 0.1)*1e-9} 0 {(10 + 14*(high + low))*1e-9} 0 {(10 + 14*(high + low) + 0.1)*1e-9} {vdd} {(10 + 14*(high + low) + high)*1e-9} {vdd} {(10 + 14*(high + low) + high + 0.1)*1e-9} 0 {(10 + 15*(high + low))*1e-9} 0 {(10 + 15*(high + low) + 0.1)*1e-9} {vdd} {(10 + 15*(high + low) + high)*1e-9} {vdd} {(10 + 15*(high + low) + high + 0.1)*1e-9} 0 {(10 + 16*(high + low))*1e-9} 0 {(10 + 16*(high + low) + 0.1)*1e-9} {vdd} {(10 + 16*(high + low) + high)*1e-9} {vdd} {(10 + 16*(high + low) + high + 0.1)*1e-9} 0 {(10 + 17*(high + low))*1e-9} 0 {(10 + 17*(high + low) + 0.1)*1e-9} {vdd} {(10 + 17*(high + low) + high)*1e-9} {vdd} {(10 + 17*(high + low) + high + 0.1)*1e-9} 0 {(10 + 18*(high + low))*1e-9} 0 {(10 + 18*(high + low) + 0.1)*1e-9} {vdd} {(10 + 18*(high + low) + high)*1e-9} {vdd} {(10 + 18*(high + low) + high + 0.1)*1e-9} 0 {(10 + 19*(high + low))*1e-9} 0 {(10 + 19*(high + low) + 0.1)*1e-9} {vdd} {(10 + 19*(high + low) + high)*1e-9} {vdd} {(10 + 19*(high + low) + high + 0.1)*1e-9} 0 {(10 + 20*(high + low))*1e-9} 0 {(10 + 20*(high + low) + 0.1)*1e-9} {vdd} {(10 + 20*(high + low) + high)*1e-9} {vdd} {(10 + 20*(high + low) + high + 0.1)*1e-9} 0 {(10 + 21*(high + low))*1e-9} 0 {(10 + 21*(high + low) + 0.1)*1e-9} {vdd} {(10 + 21*(high + low) + high)*1e-9} {vdd} {(10 + 21*(high + low) + high + 0.1)*1e-9} 0 {(10 + 22*(high + low))*1e-9} 0 {(10 + 22*(high + low) + 0.1)*1e-9} {vdd} {(10 + 22*(high + low) + high)*1e-9} {vdd} {(10 + 22*(high + low) + high + 0.1)*1e-9} 0 {(10 + 23*(high + low))*1e-9} 0 {(10 + 23*(high + low) + 0.1)*1e-9} {vdd} {(10 + 23*(high + low) + high)*1e-9} {vdd} {(10 + 23*(high + low) + high + 0.1)*1e-9} 0 {(10 + 24*(high + low))*1e-9} 0 {(10 + 24*(high + low) + 0.1)*1e-9} {vdd} {(10 + 24*(high + low) + high)*1e-9} {vdd} {(10 + 24*(high + low) + high + 0.1)*1e-9} 0 {(10 + 25*(high + low))*1e-9} 0 {(10 + 25*(high + low) + 0.1)*1e-9} {vdd} {(10 + 25*(high + low) + high)*1e-9} {vdd} {(10 + 25*(high + low) + high + 0.1)*1e-9} 0 {(10 + 26*(high + low))*1e-9} 0 {(10 + 26*(high + low) + 0.1)*1e-9} {vdd} {(10 + 26*(high + low) + high)*1e-9} {vdd} {(10 + 26*(high + low) + high + 0.1)*1e-9} 0 {(10 + 27*(high + low))*1e-9} 0 {(10 + 27*(high + low) + 0.1)*1e-9} {vdd} {(10 + 27*(high + low) + high)*1e-9} {vdd} {(10 + 27*(high + low) + high + 0.1)*1e-9} 0 {(10 + 28*(high + low))*1e-9} 0 {(10 + 28*(high + low) + 0.1)*1e-9} {vdd} {(10 + 28*(high + low) + high)*1e-9} {vdd} {(10 + 28*(high + low) + high + 0.1)*1e-9} 0 {(10 + 29*(high + low))*1e-9} 0 {(10 + 29*(high + low) + 0.1)*1e-9} {vdd} {(10 + 29*(high + low) + high)*1e-9} {vdd} {(10 + 29*(high + low) + high + 0.1)*1e-9} 0 {(10 + 30*(high + low))*1e-9} 0 {(10 + 30*(high + low) + 0.1)*1e-9} {vdd} {(10 + 30*(high + low) + high)*1e-9} {vdd} {(10 + 30*(high + low) + high + 0.1)*1e-9} 0 {(10 + 31*(high + low))*1e-9} 0 {(10 + 31*(high + low) + 0.1)*1e-9} {vdd} {(10 + 31*(high + low) + high)*1e-9} {vdd} {(10 + 31*(high + low) + high + 0.1)*1e-9} 0)
XclkBUF clk clk_src vbuf 0 sg13g2_buf_4
Vrst_nSRC rst_n_src 0 pwl(0 0 3.000n 0 3.100n {vdd})
Xrst_nBUF rst_n rst_n_src vbuf 0 sg13g2_buf_1

* inputs change just after each rising edge
VceSRC ce_src 0 pwl(0 0 {(10 + 0.4)*1e-9} 0 {(10 + 0.5)*1e-9} {vdd} {(10 + 15*(high + low) + 0.4)*1e-9} {vdd} {(10 + 15*(high + low) + 0.5)*1e-9} 0 {(10 + 16*(high + low) + 0.4)*1e-9} 0 {(10 + 16*(high + low) + 0.5)*1e-9} {vdd} {(10 + 24*(high + low) + 0.4)*1e-9} {vdd} {(10 + 24*(high + low) + 0.5)*1e-9} 0 {(10 + 25*(high + low) + 0.4)*1e-9} 0 {(10 + 25*(high + low) + 0.5)*1e-9} {vdd} {(10 + 30*(high + low) + 0.4)*1e-9} {vdd} {(10 + 30*(high + low) + 0.5)*1e-9} 0)
XceBUF ce ce_src vbuf 0 sg13g2_buf_1
VweSRC we_src 0 pwl(0 0 {(10 + 0.4)*1e-9} 0 {(10 + 0.5)*1e-9} {vdd} {(10 + 8*(high + low) + 0.4)*1e-9} {vdd} {(10 + 8*(high + low) + 0.5)*1e-9} 0 {(10 + 10*(high + low) + 0.4)*1e-9} 0 {(10 + 10*(high + low) + 0.5)*1e-9} {vdd} {(10 + 11*(high + low) + 0.4)*1e-9} {vdd} {(10 + 11*(high + low) + 0.5)*1e-9} 0 {(10 + 12*(high + low) + 0.4)*1e-9} 0 {(10 + 12*(high + low) + 0.5)*1e-9} {vdd} {(10 + 13*(high + low) + 0.4)*1e-9} {vdd} {(10 + 13*(high + low) + 0.5)*1e-9} 0 {(10 + 14*(high + low) + 0.4)*1e-9} 0 {(10 + 14*(high + low) + 0.5)*1e-9} {vdd} {(10 + 15*(high + low) + 0.4)*1e-9} {vdd} {(10 + 15*(high + low) + 0.5)*1e-9} 0 {(10 + 23*(high + low) + 0.4)*1e-9} 0 {(10 + 23*(high + low) + 0.5)*1e-9} {vdd} {(10 + 24*(high + low) + 0.4)*1e-9} {vdd} {(10 + 24*(high + low) + 0.5)*1e-9} 0)
XweBUF we we_src vbuf 0 sg13g2_buf_1
Va0SRC a0_src 0 pwl(0 0 {(10 + 0.4)*1e-9} 0 {(10 + 0.5)*1e-9} {vdd} {(10 + 15*(high + low) + 0.4)*1e-9} {vdd} {(10 + 15*(high + low) + 0.5)*1e-9} 0 {(10 + 16*(high + low) + 0.4)*1e-9} 0 {(10 + 16*(high + low) + 0.5)*1e-9} {vdd} {(10 + 24*(high + low) + 0.4)*1e-9} {vdd} {(10 + 24*(high + low) + 0.5)*1e-9} 0 {(10 + 25*(high + low) + 0.4)*1e-9} 0 {(10 + 25*(high + low) + 0.5)*1e-9} {vdd} {(10 + 30*(high + low) + 0.4)*1e-9} {vdd} {(10 + 30*(high + low) + 0.5)*1e-9} 0)
Xa0BUF a0 a0_src vbuf 0 sg13g2_buf_1
Va1SRC a1_src 0 pwl(0 0 {(10 + 0.4)*1e-9} 0 {(10 + 0.5)*1e-9} {vdd} {(10 + 2*(high + low) + 0.4)*1e-9} {vdd} {(10 + 2*(high + low) + 0.5)*1e-9} 0 {(10 + 8*(high + low) + 0.4)*1e-9} 0 {(10 + 8*(high + low) + 0.5)*1e-9} {vdd} {(10 + 9*(high + low) + 0.4)*1e-9} {vdd} {(10 + 9*(high + low) + 0.5)*1e-9} 0 {(10 + 11*(high + low) + 0.4)*1e-9} 0 {(10 + 11*(high + low) + 0.5)*1e-9} {vdd} {(10 + 12*(high + low) + 0.4)*1e-9} {vdd} {(10 + 12*(high + low) + 0.5)*1e-9} 0 {(10 + 16*(high + low) + 0.4)*1e-9} 0 {(10 + 16*(high + low) + 0.5)*1e-9} {vdd} {(10 + 17*(high + low) + 0.4)*1e-9} {vdd} {(10 + 17*(high + low) + 0.5)*1e-9} 0 {(10 + 18*(high + low) + 0.4)*1e-9} 0 {(10 + 18*(high + low) + 0.5)*1e-9} {vdd} {(10 + 19*(high + low) + 0.4)*1e-9} {vdd} {(10 + 19*(high + low) + 0.5)*1e-9} 0 {(10 + 20*(high + low) + 0.4)*1e-9} 0 {(10 + 20*(high + low) + 0.5)*1e-9} {vdd} {(10 + 21*(high + low) + 0.4)*1e-9} {vdd} {(10 + 21*(high + low) + 0.5)*1e-9} 0 {(10 + 22*(high + low) + 0.4)*1e-9} 0 {(10 + 22*(high + low) + 0.5)*1e-9} {vdd} {(10 + 23*(high + low) + 0.4)*1e-9} {vdd} {(10 + 23*(high + low) + 0.5)*1e-9} 0 {(10 + 28*(high + low) + 0.4)*1e-9} 0 {(10 + 28*(high + low) + 0.5)*1e-9} {vdd} {(10 + 29*(high + low) + 0.4)*1e-9} {vdd} {(10 + 29*(high + low) + 0.5)*1e-9} 0)
Xa1BUF a1 a1_src vbuf 0 sg13g2_buf_1
Va2SRC a2_src 0 pwl(0 0 {(10 + 6*(high + low) + 0.4)*1e-9} 0 {(10 + 6*(high + low) + 0.5)*1e-9} {vdd} {(10 + 8*(high + low) + 0.4)*1e-9} {vdd} {(10 + 8*(high + low) + 0.5)*1e-9} 0 {(10 + 10*(high + low) + 0.4)*1e-9} 0 {(10 + 10*(high + low) + 0.5)*1e-9} {vdd} {(10 + 11*(high + low) + 0.4)*1e-9} {vdd} {(10 + 11*(high + low) + 0.5)*1e-9} 0 {(10 + 14*(high + low) + 0.4)*1e-9} 0 {(10 + 14*(high + low) + 0.5)*1e-9} {vdd} {(10 + 15*(high + low) + 0.4)*1e-9} {vdd} {(10 + 15*(high + low) + 0.5)*1e-9} 0 {(10 + 21*(high + low) + 0.4)*1e-9} 0 {(10 + 21*(high + low) + 0.5)*1e-9} {vdd} {(10 + 22*(high + low) + 0.4)*1e-9} {vdd} {(10 + 22*(high + low) + 0.5)*1e-9} 0 {(10 + 23*(high + low) + 0.4)*1e-9} 0 {(10 + 23*(high + low) + 0.5)*1e-9} {vdd} {(10 + 24*(high + low) + 0.4)*1e-9} {vdd} {(10 + 24*(high + low) + 0.5)*1e-9} 0 {(10 + 26*(high + low) + 0.4)*1e-9} 0 {(10 + 26*(high + low) + 0.5)*1e-9} {vdd} {(10 + 27*(high + low) + 0.4)*1e-9} {vdd} {(10 + 27*(high + low) + 0.5)*1e-9} 0)
Xa2BUF a2 a2_src vbuf 0 sg13g2_buf_1
Va3SRC a3_src 0 pwl(0 0 {(10 + 4*(high + low) + 0.4)*1e-9} 0 {(10 + 4*(high + low) + 0.5)*1e-9} {vdd} {(10 + 6*(high + low) + 0.4)*1e-9} {vdd} {(10 + 6*(high + low) + 0.5)*1e-9} 0 {(10 + 12*(high + low) + 0.4)*1e-9} 0 {(10 + 12*(high + low) + 0.5)*1e-9} {vdd} {(10 + 13*(high + low) + 0.4)*1e-9} {vdd} {(10 + 13*(high + low) + 0.5)*1e-9} 0 {(10 + 17*(high + low) + 0.4)*1e-9} 0 {(10 + 17*(high + low) + 0.5)*1e-9} {vdd} {(10 + 18*(high + low) + 0.4)*1e-9} {vdd} {(10 + 18*(high + low) + 0.5)*1e-9} 0 {(10 + 25*(high + low) + 0.4)*1e-9} 0 {(10 + 25*(high + low) + 0.5)*1e-9} {vdd} {(10 + 26*(high + low) + 0.4)*1e-9} {vdd} {(10 + 26*(high + low) + 0.5)*1e-9} 0)
Xa3BUF a3 a3_src vbuf 0 sg13g2_buf_1
Vd0SRC d0_src 0 pwl(0 0 {(10 + high + low + 0.4)*1e-9} 0 {(10 + high + low + 0.5)*1e-9} {vdd} {(10 + 3*(high + low) + 0.4)*1e-9} {vdd} {(10 + 3*(high + low) + 0.5)*1e-9} 0 {(10 + 5*(high + low) + 0.4)*1e-9} 0 {(10 + 5*(high + low) + 0.5)*1e-9} {vdd} {(10 + 7*(high + low) + 0.4)*1e-9} {vdd} {(10 + 7*(high + low) + 0.5)*1e-9} 0 {(10 + 10*(high + low) + 0.4)*1e-9} 0 {(10 + 10*(high + low) + 0.5)*1e-9} {vdd} {(10 + 11*(high + low) + 0.4)*1e-9} {vdd} {(10 + 11*(high + low) + 0.5)*1e-9} 0 {(10 + 23*(high + low) + 0.4)*1e-9} 0 {(10 + 23*(high + low) + 0.5)*1e-9} {vdd} {(10 + 24*(high + low) + 0.4)*1e-9} {vdd} {(10 + 24*(high + low) + 0.5)*1e-9} 0)
Xd0BUF d0 d0_src vbuf 0 sg13g2_buf_1
Vd1SRC d1_src 0 pwl(0 0 {(10 + 0.4)*1e-9} 0 {(10 + 0.5)*1e-9} {vdd} {(10 + high + low + 0.4)*1e-9} {vdd} {(10 + high + low + 0.5)*1e-9} 0 {(10 + 3*(high + low) + 0.4)*1e-9} 0 {(10 + 3*(high + low) + 0.5)*1e-9} {vdd} {(10 + 5*(high + low) + 0.4)*1e-9} {vdd} {(10 + 5*(high + low) + 0.5)*1e-9} 0 {(10 + 7*(high + low) + 0.4)*1e-9} 0 {(10 + 7*(high + low) + 0.5)*1e-9} {vdd} {(10 + 8*(high + low) + 0.4)*1e-9} {vdd} {(10 + 8*(high + low) + 0.5)*1e-9} 0 {(10 + 12*(high + low) + 0.4)*1e-9} 0 {(10 + 12*(high + low) + 0.5)*1e-9} {vdd} {(10 + 13*(high + low) + 0.4)*1e-9} {vdd} {(10 + 13*(high + low) + 0.5)*1e-9} 0 {(10 + 14*(high + low) + 0.4)*1e-9} 0 {(10 + 14*(high + low) + 0.5)*1e-9} {vdd} {(10 + 15*(high + low) + 0.4)*1e-9} {vdd} {(10 + 15*(high + low) + 0.5)*1e-9} 0)
Xd1BUF d1 d1_src vbuf 0 sg13g2_buf_1
Vd2SRC d2_src 0 pwl(0 0 {(10 + high + low + 0.4)*1e-9} 0 {(10 + high + low + 0.5)*1e-9} {vdd} {(10 + 3*(high + low) + 0.4)*1e-9} {vdd} {(10 + 3*(high + low) + 0.5)*1e-9} 0 {(10 + 5*(high + low) + 0.4)*1e-9} 0 {(10 + 5*(high + low) + 0.5)*1e-9} {vdd} {(10 + 7*(high + low) + 0.4)*1e-9} {vdd} {(10 + 7*(high + low) + 0.5)*1e-9} 0 {(10 + 10*(high + low) + 0.4)*1e-9} 0 {(10 + 10*(high + low) + 0.5)*1e-9} {vdd} {(10 + 11*(high + low) + 0.4)*1e-9} {vdd} {(10 + 11*(high + low) + 0.5)*1e-9} 0 {(10 + 23*(high + low) + 0.4)*1e-9} 0 {(10 + 23*(high + low) + 0.5)*1e-9} {vdd} {(10 + 24*(high + low) + 0.4)*1e-9} {vdd} {(10 + 24*(high + low) + 0.5)*1e-9} 0)
Xd2BUF d2 d2_src vbuf 0 sg13g2_buf_1
Vd3SRC d3_src 0 pwl(0 0 {(10 + high + low + 0.4)*1e-9} 0 {(10 + high + low + 0.5)*1e-9} {vdd} {(10 + 3*(high + low) + 0.4)*1e-9} {vdd} {(10 + 3*(high + low) + 0.5)*1e-9} 0 {(10 + 5*(high + low) + 0.4)*1e-9} 0 {(10 + 5*(high + low) + 0.5)*1e-9} {vdd} {(10 + 7*(high + low) + 0.4)*1e-9} {vdd} {(10 + 7*(high + low) + 0.5)*1e-9} 0 {(10 + 10*(high + low) + 0.4)*1e-9} 0 {(10 + 10*(high + low) + 0.5)*1e-9} {vdd} {(10 + 11*(high + low) + 0.4)*1e-9} {vdd} {(10 + 11*(high + low) + 0.5)*1e-9} 0 {(10 + 23*(high + low) + 0.4)*1e-9} 0 {(10 + 23*(high + low) + 0.5)*1e-9} {vdd} {(10 + 24*(high + low) + 0.4)*1e-9} {vdd} {(10 + 24*(high + low) + 0.5)*1e-9} 0)
Xd3BUF d3 d3_src vbuf 0 sg13g2_buf_1
Vd4SRC d4_src 0 pwl(0 0 {(10 + 0.4)*1e-9} 0 {(10 + 0.5)*1e-9} {vdd} {(10 + high + low + 0.4)*1e-9} {vdd} {(10 + high + low + 0.5)*1e-9} 0 {(10 + 3*(high + low) + 0.4)*1e-9} 0 {(10 + 3*(high + low) + 0.5)*1e-9} {vdd} {(10 + 5*(high + low) + 0.4)*1e-9} {vdd} {(10 + 5*(high + low) + 0.5)*1e-9} 0 {(10 + 7*(high + low) + 0.4)*1e-9} 0 {(10 + 7*(high + low) + 0.5)*1e-9} {vdd} {(10 + 8*(high + low) + 0.4)*1e-9} {vdd} {(10 + 8*(high + low) + 0.5)*1e-9} 0 {(10 + 12*(high + low) + 0.4)*1e-9} 0 {(10 + 12*(high + low) + 0.5)*1e-9} {vdd} {(10 + 13*(high + low) + 0.4)*1e-9} {vdd} {(10 + 13*(high + low) + 0.5)*1e-9} 0 {(10 + 14*(high + low) + 0.4)*1e-9} 0 {(10 + 14*(high + low) + 0.5)*1e-9} {vdd} {(10 + 15*(high + low) + 0.4)*1e-9} {vdd} {(10 + 15*(high + low) + 0.5)*1e-9} 0)
Xd4BUF d4 d4_src vbuf 0 sg13g2_buf_1
Vd5SRC d5_src 0 pwl(0 0 {(10 + 0.4)*1e-9} 0 {(10 + 0.5)*1e-9} {vdd} {(10 + high + low + 0.4)*1e-9} {vdd} {(10 + high + low + 0.5)*1e-9} 0 {(10 + 3*(high + low) + 0.4)*1e-9} 0 {(10 + 3*(high + low) + 0.5)*1e-9} {vdd} {(10 + 5*(high + low) + 0.4)*1e-9} {vdd} {(10 + 5*(high + low) + 0.5)*1e-9} 0 {(10 + 7*(high + low) + 0.4)*1e-9} 0 {(10 + 7*(high + low) + 0.5)*1e-9} {vdd} {(10 + 8*(high + low) + 0.4)*1e-9} {vdd} {(10 + 8*(high + low) + 0.5)*1e-9} 0 {(10 + 12*(high + low) + 0.4)*1e-9} 0 {(10 + 12*(high + low) + 0.5)*1e-9} {vdd} {(10 + 13*(high + low) + 0.4)*1e-9} {vdd} {(10 + 13*(high + low) + 0.5)*1e-9} 0 {(10 + 14*(high + low) + 0.4)*1e-9} 0 {(10 + 14*(high + low) + 0.5)*1e-9} {vdd} {(10 + 15*(high + low) + 0.4)*1e-9} {vdd} {(10 + 15*(high + low) + 0.5)*1e-9} 0)
Xd5BUF d5 d5_src vbuf 0 sg13g2_buf_1
Vd6SRC d6_src 0 pwl(0 0 {(10 + high + low + 0.4)*1e-9} 0 {(10 + high + low + 0.5)*1e-9} {vdd} {(10 + 3*(high + low) + 0.4)*1e-9} {vdd} {(10 + 3*(high + low) + 0.5)*1e-9} 0 {(10 + 5*(high + low) + 0.4)*1e-9} 0 {(10 + 5*(high + low) + 0.5)*1e-9} {vdd} {(10 + 7*(high + low) + 0.4)*1e-9} {vdd} {(10 + 7*(high + low) + 0.5)*1e-9} 0 {(10 + 10*(high + low) + 0.4)*1e-9} 0 {(10 + 10*(high + low) + 0.5)*1e-9} {vdd} {(10 + 11*(high + low) + 0.4)*1e-9} {vdd} {(10 + 11*(high + low) + 0.5)*1e-9} 0 {(10 + 23*(high + low) + 0.4)*1e-9} 0 {(10 + 23*(high + low) + 0.5)*1e-9} {vdd} {(10 + 24*(high + low) + 0.4)*1e-9} {vdd} {(10 + 24*(high + low) + 0.5)*1e-9} 0)
Xd6BUF d6 d6_src vbuf 0 sg13g2_buf_1
Vd7SRC d7_src 0 pwl(0 0 {(10 + 0.4)*1e-9} 0 {(10 + 0.5)*1e-9} {vdd} {(10 + high + low + 0.4)*1e-9} {vdd} {(10 + high + low + 0.5)*1e-9} 0 {(10 + 3*(high + low) + 0.4)*1e-9} 0 {(10 + 3*(high + low) + 0.5)*1e-9} {vdd} {(10 + 5*(high + low) + 0.4)*1e-9} {vdd} {(10 + 5*(high + low) + 0.5)*1e-9} 0 {(10 + 7*(high + low) + 0.4)*1e-9} 0 {(10 + 7*(high + low) + 0.5)*1e-9} {vdd} {(10 + 8*(high + low) + 0.4)*1e-9} {vdd} {(10 + 8*(high + low) + 0.5)*1e-9} 0 {(10 + 12*(high + low) + 0.4)*1e-9} 0 {(10 + 12*(high + low) + 0.5)*1e-9} {vdd} {(10 + 13*(high + low) + 0.4)*1e-9} {vdd} {(10 + 13*(high + low) + 0.5)*1e-9} 0 {(10 + 14*(high + low) + 0.4)*1e-9} 0 {(10 + 14*(high + low) + 0.5)*1e-9} {vdd} {(10 + 15*(high + low) + 0.4)*1e-9} {vdd} {(10 + 15*(high + low) + 0.5)*1e-9} 0)
Xd7BUF d7 d7_src vbuf 0 sg13g2_buf_1
Vd8SRC d8_src 0 pwl(0 0 {(10 + 0.4)*1e-9} 0 {(10 + 0.5)*1e-9} {vdd} {(10 + high + low + 0.4)*1e-9} {vdd} {(10 + high + low + 0.5)*1e-9} 0 {(10 + 3*(high + low) + 0.4)*1e-9} 0 {(10 + 3*(high + low) + 0.5)*1e-9} {vdd} {(10 + 5*(high + low) + 0.4)*1e-9} {vdd} {(10 + 5*(high + low) + 0.5)*1e-9} 0 {(10 + 7*(high + low) + 0.4)*1e-9} 0 {(10 + 7*(high + low) + 0.5)*1e-9} {vdd} {(10 + 8*(high + low) + 0.4)*1e-9} {vdd} {(10 + 8*(high + low) + 0.5)*1e-9} 0 {(10 + 12*(high + low) + 0.4)*1e-9} 0 {(10 + 12*(high + low) + 0.5)*1e-9} {vdd} {(10 + 13*(high + low) + 0.4)*1e-9} {vdd} {(10 + 13*(high + low) + 0.5)*1e-9} 0 {(10 + 14*(high + low) + 0.4)*1e-9} 0 {(10 + 14*(high + low) + 0.5)*1e-9} {vdd} {(10 + 15*(high + low) + 0.4)*1e-9} {vdd} {(10 + 15*(high + low) + 0.5)*1e-9} 0)
Xd8BUF d8 d8_src vbuf 0 sg13g2_buf_1
Vd9SRC d9_src 0 pwl(0 0 {(10 + high + low + 0.4)*1e-9} 0 {(10 + high + low + 0.5)*1e-9} {vdd} {(10 + 3*(high + low) + 0.4)*1e-9} {vdd} {(10 + 3*(high + low) + 0.5)*1e-9} 0 {(10 + 5*(high + low) + 0.4)*1e-9} 0 {(10 + 5*(high + low) + 0.5)*1e-9} {vdd} {(10 + 7*(high + low) + 0.4)*1e-9} {vdd} {(10 + 7*(high + low) + 0.5)*1e-9} 0 {(10 + 10*(high + low) + 0.4)*1e-9} 0 {(10 + 10*(high + low) + 0.5)*1e-9} {vdd} {(10 + 11*(high + low) + 0.4)*1e-9} {vdd} {(10 + 11*(high + low) + 0.5)*1e-9} 0 {(10 + 23*(high + low) + 0.4)*1e-9} 0 {(10 + 23*(high + low) + 0.5)*1e-9} {vdd} {(10 + 24*(high + low) + 0.4)*1e-9} {vdd} {(10 + 24*(high + low) + 0.5)*1e-9} 0)
Xd9BUF d9 d9_src vbuf 0 sg13g2_buf_1
Vd10SRC d10_src 0 pwl(0 0 {(10 + high + low + 0.4)*1e-9} 0 {(10 + high + low + 0.5)*1e-9} {vdd} {(10 + 3*(high + low) + 0.4)*1e-9} {vdd} {(10 + 3*(high + low) + 0.5)*1e-9} 0 {(10 + 5*(high + low) + 0.4)*1e-9} 0 {(10 + 5*(high + low) + 0.5)*1e-9} {vdd} {(10 + 7*(high + low) + 0.4)*1e-9} {vdd} {(10 + 7*(high + low) + 0.5)*1e-9} 0 {(10 + 10*(high + low) + 0.4)*1e-9} 0 {(10 + 10*(high + low) + 0.5)*1e-9} {vdd} {(10 + 11*(high + low) + 0.4)*1e-9} {vdd} {(10 + 11*(high + low) + 0.5)*1e-9} 0 {(10 + 23*(high + low) + 0.4)*1e-9} 0 {(10 + 23*(high + low) + 0.5)*1e-9} {vdd} {(10 + 24*(high + low) + 0.4)*1e-9} {vdd} {(10 + 24*(high + low) + 0.5)*1e-9} 0)
Xd10BUF d10 d10_src vbuf 0 sg13g2_buf_1
Vd11SRC d11_src 0 pwl(0 0 {(10 + 0.4)*1e-9} 0 {(10 + 0.5)*1e-9} {vdd} {(10 + high + low + 0.4)*1e-9} {vdd} {(10 + high + low + 0.5)*1e-9} 0 {(10 + 3*(high + low) + 0.4)*1e-9} 0 {(10 + 3*(high + low) + 0.5)*1e-9} {vdd} {(10 + 5*(high + low) + 0.4)*1e-9} {vdd} {(10 + 5*(high + low) + 0.5)*1e-9} 0 {(10 + 7*(high + low) + 0.4)*1e-9} 0 {(10 + 7*(high + low) + 0.5)*1e-9} {vdd} {(10 + 8*(high + low) + 0.4)*1e-9} {vdd} {(10 + 8*(high + low) + 0.5)*1e-9} 0 {(10 + 12*(high + low) + 0.4)*1e-9} 0 {(10 + 12*(high + low) + 0.5)*1e-9} {vdd} {(10 + 13*(high + low) + 0.4)*1e-9} {vdd} {(10 + 13*(high + low) + 0.5)*1e-9} 0 {(10 + 14*(high + low) + 0.4)*1e-9} 0 {(10 + 14*(high + low) + 0.5)*1e-9} {vdd} {(10 + 15*(high + low) + 0.4)*1e-9} {vdd} {(10 + 15*(high + low) + 0.5)*1e-9} 0)
Xd11BUF d11 d11_src vbuf 0 sg13g2_buf_1
Vd12SRC d12_src 0 pwl(0 0 {(10 + 0.4)*1e-9} 0 {(10 + 0.5)*1e-9} {vdd} {(10 + high + low + 0.4)*1e-9} {vdd} {(10 + high + low + 0.5)*1e-9} 0 {(10 + 3*(high + low) + 0.4)*1e-9} 0 {(10 + 3*(high + low) + 0.5)*1e-9} {vdd} {(10 + 5*(high + low) + 0.4)*1e-9} {vdd} {(10 + 5*(high + low) + 0.5)*1e-9} 0 {(10 + 7*(high + low) + 0.4)*1e-9} 0 {(10 + 7*(high + low) + 0.5)*1e-9} {vdd} {(10 + 8*(high + low) + 0.4)*1e-9} {vdd} {(10 + 8*(high + low) + 0.5)*1e-9} 0 {(10 + 12*(high + low) + 0.4)*1e-9} 0 {(10 + 12*(high + low) + 0.5)*1e-9} {vdd} {(10 + 13*(high + low) + 0.4)*1e-9} {vdd} {(10 + 13*(high + low) + 0.5)*1e-9} 0 {(10 + 14*(high + low) + 0.4)*1e-9} 0 {(10 + 14*(high + low) + 0.5)*1e-9} {vdd} {(10 + 15*(high + low) + 0.4)*1e-9} {vdd} {(10 + 15*(high + low) + 0.5)*1e-9} 0)
Xd12BUF d12 d12_src vbuf 0 sg13g2_buf_1
Vd13SRC d13_src 0 pwl(0 0 {(10 + 0.4)*1e-9} 0 {(10 + 0.5)*1e-9} {vdd} {(10 + high + low + 0.4)*1e-9} {vdd} {(10 + high + low + 0.5)*1e-9} 0 {(10 + 3*(high + low) + 0.4)*1e-9} 0 {(10 + 3*(high + low) + 0.5)*1e-9} {vdd} {(10 + 5*(high + low) + 0.4)*1e-9} {vdd} {(10 + 5*(high + low) + 0.5)*1e-9} 0 {(10 + 7*(high + low) + 0.4)*1e-9} 0 {(10 + 7*(high + low) + 0.5)*1e-9} {vdd} {(10 + 8*(high + low) + 0.4)*1e-9} {vdd} {(10 + 8*(high + low) + 0.5)*1e-9} 0 {(10 + 12*(high + low) + 0.4)*1e-9} 0 {(10 + 12*(high + low) + 0.5)*1e-9} {vdd} {(10 + 13*(high + low) + 0.4)*1e-9} {vdd} {(10 + 13*(high + low) + 0.5)*1e-9} 0 {(10 + 14*(high + low) + 0.4)*1e-9} 0 {(10 + 14*(high + low) + 0.5)*1e-9} {vdd} {(10 + 15*(high + low) + 0.4)*1e-9} {vdd} {(10 + 15*(high + low) + 0.5)*1e-9} 0)
Xd13BUF d13 d13_src vbuf 0 sg13g2_buf_1
Vd14SRC d14_src 0 pwl(0 0 {(10 + 0.4)*1e-9} 0 {(10 + 0.5)*1e-9} {vdd} {(10 + high + low + 0.4)*1e-9} {vdd} {(10 + high + low + 0.5)*1e-9} 0 {(10 + 3*(high + low) + 0.4)*1e-9} 0 {(10 + 3*(high + low) + 0.5)*1e-9} {vdd} {(10 + 5*(high + low) + 0.4)*1e-9} {vdd} {(10 + 5*(high + low) + 0.5)*1e-9} 0 {(10 + 7*(high + low) + 0.4)*1e-9} 0 {(10 + 7*(high + low) + 0.5)*1e-9} {vdd} {(10 + 8*(high + low) + 0.4)*1e-9} {vdd} {(10 + 8*(high + low) + 0.5)*1e-9} 0 {(10 + 12*(high + low) + 0.4)*1e-9} 0 {(10 + 12*(high + low) + 0.5)*1e-9} {vdd} {(10 + 13*(high + low) + 0.4)*1e-9} {vdd} {(10 + 13*(high + low) + 0.5)*1e-9} 0 {(10 + 14*(high + low) + 0.4)*1e-9} 0 {(10 + 14*(high + low) + 0.5)*1e-9} {vdd} {(10 + 15*(high + low) + 0.4)*1e-9} {vdd} {(10 + 15*(high + low) + 0.5)*1e-9} 0)
Xd14BUF d14 d14_src vbuf 0 sg13g2_buf_1
Vd15SRC d15_src 0 pwl(0 0 {(10 + 0.4)*1e-9} 0 {(10 + 0.5)*1e-9} {vdd} {(10 + high + low + 0.4)*1e-9} {vdd} {(10 + high + low + 0.5)*1e-9} 0 {(10 + 3*(high + low) + 0.4)*1e-9} 0 {(10 + 3*(high + low) + 0.5)*1e-9} {vdd} {(10 + 5*(high + low) + 0.4)*1e-9} {vdd} {(10 + 5*(high + low) + 0.5)*1e-9} 0 {(10 + 7*(high + low) + 0.4)*1e-9} 0 {(10 + 7*(high + low) + 0.5)*1e-9} {vdd} {(10 + 8*(high + low) + 0.4)*1e-9} {vdd} {(10 + 8*(high + low) + 0.5)*1e-9} 0 {(10 + 12*(high + low) + 0.4)*1e-9} 0 {(10 + 12*(high + low) + 0.5)*1e-9} {vdd} {(10 + 13*(high + low) + 0.4)*1e-9} {vdd} {(10 + 13*(high + low) + 0.5)*1e-9} 0 {(10 + 14*(high + low) + 0.4)*1e-9} 0 {(10 + 14*(high + low) + 0.5)*1e-9} {vdd} {(10 + 15*(high + low) + 0.4)*1e-9} {vdd} {(10 + 15*(high + low) + 0.5)*1e-9} 0)
Xd15BUF d15 d15_src vbuf 0 sg13g2_buf_1

* device under test
.include $ROOT/cells/erdcell_core.sp
.include $ROOT/cells/erdcell_macro.sp
Xdut clk rst_n ce we a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vref vdd vdda 0 erdcell_macro

* output loads
CQ0 q0 0 10f
CQ1 q1 0 10f
CQ2 q2 0 10f
CQ3 q3 0 10f
CQ4 q4 0 10f
CQ5 q5 0 10f
CQ6 q6 0 10f
CQ7 q7 0 10f
CQ8 q8 0 10f
CQ9 q9 0 10f
CQ10 q10 0 10f
CQ11 q11 0 10f
CQ12 q12 0 10f
CQ13 q13 0 10f
CQ14 q14 0 10f
CQ15 q15 0 10f

.option klu

.control
save v(clk) v(xdut.xcore.xcol0.sae) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) i(vvdd) i(vvdda)
tran 0.02n $&stop 0 0.1n uic
write clock.raw
rusage time
.endc
.end
