pattern: checkerboard march over 67 cycles
* Typed out by benches/make_benches.py: change the script, not this file.
* supplies, the bench drivers on their own source
VVDD vdd 0 {vdd}
VVDDA vdda 0 {vdd}
VBUF vbuf 0 {vdd}

* reference from its own source through 1 kOhm
VVREF vrefsrc 0 {0.83*vdd}
RVREF vrefsrc vref 1k

* clock and reset
VclkSRC clk_src 0 pwl(0 0 10.000n 0 10.100n {vdd} 15.000n {vdd} 15.100n 0 20.000n 0 20.100n {vdd} 25.000n {vdd} 25.100n 0 30.000n 0 30.100n {vdd} 35.000n {vdd} 35.100n 0 40.000n 0 40.100n {vdd} 45.000n {vdd} 45.100n 0 50.000n 0 50.100n {vdd} 55.000n {vdd} 55.100n 0 60.000n 0 60.100n {vdd} 65.000n {vdd} 65.100n 0 70.000n 0 70.100n {vdd} 75.000n {vdd} 75.100n 0 80.000n 0 80.100n {vdd} 85.000n {vdd} 85.100n 0 90.000n 0 90.100n {vdd} 95.000n {vdd} 95.100n 0 100.000n 0 100.100n {vdd} 105.000n {vdd} 105.100n 0 110.000n 0 110.100n {vdd} 115.000n {vdd} 115.100n 0 120.000n 0 120.100n {vdd} 125.000n {vdd} 125.100n 0 130.000n 0 130.100n {vdd} 135.000n {vdd} 135.100n 0 140.000n 0 140.100n {vdd} 145.000n {vdd} 145.100n 0 150.000n 0 150.100n {vdd} 155.000n {vdd} 155.100n 0 160.000n 0 160.100n {vdd} 165.000n {vdd} 165.100n 0 170.000n 0 170.100n {vdd} 175.000n {vdd} 175.100n 0 180.000n 0 180.100n {vdd} 185.000n {vdd} 185.100n 0 190.000n 0 190.100n {vdd} 195.000n {vdd} 195.100n 0 200.000n 0 200.100n {vdd} 205.000n {vdd} 205.100n 0 210.000n 0 210.100n {vdd} 215.000n {vdd} 215.100n 0 220.000n 0 220.100n {vdd} 225.000n {vdd} 225.100n 0 230.000n 0 230.100n {vdd} 235.000n {vdd} 235.100n 0 240.000n 0 240.100n {vdd} 245.000n {vdd} 245.100n 0 250.000n 0 250.100n {vdd} 255.000n {vdd} 255.100n 0 260.000n 0 260.100n {vdd} 265.000n {vdd} 265.100n 0 270.000n 0 270.100n {vdd} 275.000n {vdd} 275.100n 0 280.000n 0 280.100n {vdd} 285.000n {vdd} 285.100n 0 290.000n 0 290.100n {vdd} 295.000n {vdd} 295.100n 0 300.000n 0 300.100n {vdd} 305.000n {vdd} 305.100n 0 310.000n 0 310.100n {vdd} 315.000n {vdd} 315.100n 0 320.000n 0 320.100n {vdd} 325.000n {vdd} 325.100n 0 330.000n 0 330.100n {vdd} 335.000n {vdd} 335.100n 0 340.000n 0 340.100n {vdd} 345.000n {vdd} 345.100n 0 350.000n 0 350.100n {vdd} 355.000n {vdd} 355.100n 0 360.000n 0 360.100n {vdd} 365.000n {vdd} 365.100n 0 370.000n 0 370.100n {vdd} 375.000n {vdd} 375.100n 0 380.000n 0 380.100n {vdd} 385.000n {vdd} 385.100n 0 390.000n 0 390.100n {vdd} 395.000n {vdd} 395.100n 0 400.000n 0 400.100n {vdd} 405.000n {vdd} 405.100n 0 410.000n 0 410.100n {vdd} 415.000n {vdd} 415.100n 0 420.000n 0 420.100n {vdd} 425.000n {vdd} 425.100n 0 430.000n 0 430.100n {vdd} 435.000n {vdd} 435.100n 0 440.000n 0 440.100n {vdd} 445.000n {vdd} 445.100n 0 450.000n 0 450.100n {vdd} 455.000n {vdd} 455.100n 0 460.000n 0 460.100n {vdd} 465.000n {vdd} 465.100n 0 470.000n 0 470.100n {vdd} 475.000n {vdd} 475.100n 0 480.000n 0 480.100n {vdd} 485.000n {vdd} 485.100n 0 490.000n 0 490.100n {vdd} 495.000n {vdd} 495.100n 0 500.000n 0 500.100n {vdd} 505.000n {vdd} 505.100n 0 510.000n 0 510.100n {vdd} 515.000n {vdd} 515.100n 0 520.000n 0 520.100n {vdd} 525.000n {vdd} 525.100n 0 530.000n 0 530.100n {vdd} 535.000n {vdd} 535.100n 0 540.000n 0 540.100n {vdd} 545.000n {vdd} 545.100n 0 550.000n 0 550.100n {vdd} 555.000n {vdd} 555.100n 0 560.000n 0 560.100n {vdd} 565.000n {vdd} 565.100n 0 570.000n 0 570.100n {vdd} 575.000n {vdd} 575.100n 0 580.000n 0 580.100n {vdd} 585.000n {vdd} 585.100n 0 590.000n 0 590.100n {vdd} 595.000n {vdd} 595.100n 0 600.000n 0 600.100n {vdd} 605.000n {vdd} 605.100n 0 610.000n 0 610.100n {vdd} 615.000n {vdd} 615.100n 0 620.000n 0 620.100n {vdd} 625.000n {vdd} 625.100n 0 630.000n 0 630.100n {vdd} 635.000n {vdd} 635.100n 0 640.000n 0 640.100n {vdd} 645.000n {vdd} 645.100n 0 650.000n 0 650.100n {vdd} 655.000n {vdd} 655.100n 0 660.000n 0 660.100n {vdd} 665.000n {vdd} 665.100n 0 670.000n 0 670.100n {vdd} 675.000n {vdd} 675.100n 0)
XclkBUF clk clk_src vbuf 0 sg13g2_buf_4
Vrst_nSRC rst_n_src 0 pwl(0 0 3.000n 0 3.100n {vdd})
Xrst_nBUF rst_n rst_n_src vbuf 0 sg13g2_buf_1

* inputs change just after each rising edge
VceSRC ce_src 0 pwl(0 0 10.400n 0 10.500n {vdd} 660.400n {vdd} 660.500n 0)
XceBUF ce ce_src vbuf 0 sg13g2_buf_1
VweSRC we_src 0 pwl(0 0 10.400n 0 10.500n {vdd} 170.400n {vdd} 170.500n 0 190.400n 0 190.500n {vdd} 200.400n {vdd} 200.500n 0 210.400n 0 210.500n {vdd} 220.400n {vdd} 220.500n 0 230.400n 0 230.500n {vdd} 240.400n {vdd} 240.500n 0 250.400n 0 250.500n {vdd} 260.400n {vdd} 260.500n 0 270.400n 0 270.500n {vdd} 280.400n {vdd} 280.500n 0 290.400n 0 290.500n {vdd} 300.400n {vdd} 300.500n 0 310.400n 0 310.500n {vdd} 320.400n {vdd} 320.500n 0 330.400n 0 330.500n {vdd} 340.400n {vdd} 340.500n 0 350.400n 0 350.500n {vdd} 360.400n {vdd} 360.500n 0 370.400n 0 370.500n {vdd} 380.400n {vdd} 380.500n 0 390.400n 0 390.500n {vdd} 400.400n {vdd} 400.500n 0 410.400n 0 410.500n {vdd} 420.400n {vdd} 420.500n 0 430.400n 0 430.500n {vdd} 440.400n {vdd} 440.500n 0 450.400n 0 450.500n {vdd} 460.400n {vdd} 460.500n 0 470.400n 0 470.500n {vdd} 480.400n {vdd} 480.500n 0 490.400n 0 490.500n {vdd} 500.400n {vdd} 500.500n 0)
XweBUF we we_src vbuf 0 sg13g2_buf_1
Va0SRC a0_src 0 pwl(0 0 20.400n 0 20.500n {vdd} 30.400n {vdd} 30.500n 0 40.400n 0 40.500n {vdd} 50.400n {vdd} 50.500n 0 60.400n 0 60.500n {vdd} 70.400n {vdd} 70.500n 0 80.400n 0 80.500n {vdd} 90.400n {vdd} 90.500n 0 100.400n 0 100.500n {vdd} 110.400n {vdd} 110.500n 0 120.400n 0 120.500n {vdd} 130.400n {vdd} 130.500n 0 140.400n 0 140.500n {vdd} 150.400n {vdd} 150.500n 0 160.400n 0 160.500n {vdd} 180.400n {vdd} 180.500n 0 200.400n 0 200.500n {vdd} 220.400n {vdd} 220.500n 0 240.400n 0 240.500n {vdd} 260.400n {vdd} 260.500n 0 280.400n 0 280.500n {vdd} 300.400n {vdd} 300.500n 0 320.400n 0 320.500n {vdd} 340.400n {vdd} 340.500n 0 360.400n 0 360.500n {vdd} 380.400n {vdd} 380.500n 0 400.400n 0 400.500n {vdd} 420.400n {vdd} 420.500n 0 440.400n 0 440.500n {vdd} 460.400n {vdd} 460.500n 0 480.400n 0 480.500n {vdd} 510.400n {vdd} 510.500n 0 520.400n 0 520.500n {vdd} 530.400n {vdd} 530.500n 0 540.400n 0 540.500n {vdd} 550.400n {vdd} 550.500n 0 560.400n 0 560.500n {vdd} 570.400n {vdd} 570.500n 0 580.400n 0 580.500n {vdd} 590.400n {vdd} 590.500n 0 600.400n 0 600.500n {vdd} 610.400n {vdd} 610.500n 0 620.400n 0 620.500n {vdd} 630.400n {vdd} 630.500n 0 640.400n 0 640.500n {vdd} 650.400n {vdd} 650.500n 0)
Xa0BUF a0 a0_src vbuf 0 sg13g2_buf_1
Va1SRC a1_src 0 pwl(0 0 30.400n 0 30.500n {vdd} 50.400n {vdd} 50.500n 0 70.400n 0 70.500n {vdd} 90.400n {vdd} 90.500n 0 110.400n 0 110.500n {vdd} 130.400n {vdd} 130.500n 0 150.400n 0 150.500n {vdd} 180.400n {vdd} 180.500n 0 220.400n 0 220.500n {vdd} 260.400n {vdd} 260.500n 0 300.400n 0 300.500n {vdd} 340.400n {vdd} 340.500n 0 380.400n 0 380.500n {vdd} 420.400n {vdd} 420.500n 0 460.400n 0 460.500n {vdd} 520.400n {vdd} 520.500n 0 540.400n 0 540.500n {vdd} 560.400n {vdd} 560.500n 0 580.400n 0 580.500n {vdd} 600.400n {vdd} 600.500n 0 620.400n 0 620.500n {vdd} 640.400n {vdd} 640.500n 0)
Xa1BUF a1 a1_src vbuf 0 sg13g2_buf_1
Va2SRC a2_src 0 pwl(0 0 50.400n 0 50.500n {vdd} 90.400n {vdd} 90.500n 0 130.400n 0 130.500n {vdd} 180.400n {vdd} 180.500n 0 260.400n 0 260.500n {vdd} 340.400n {vdd} 340.500n 0 420.400n 0 420.500n {vdd} 540.400n {vdd} 540.500n 0 580.400n 0 580.500n {vdd} 620.400n {vdd} 620.500n 0)
Xa2BUF a2 a2_src vbuf 0 sg13g2_buf_1
Va3SRC a3_src 0 pwl(0 0 90.400n 0 90.500n {vdd} 180.400n {vdd} 180.500n 0 340.400n 0 340.500n {vdd} 580.400n {vdd} 580.500n 0)
Xa3BUF a3 a3_src vbuf 0 sg13g2_buf_1
Vd0SRC d0_src 0 pwl(0 0 10.400n 0 10.500n {vdd} 20.400n {vdd} 20.500n 0 30.400n 0 30.500n {vdd} 40.400n {vdd} 40.500n 0 50.400n 0 50.500n {vdd} 60.400n {vdd} 60.500n 0 70.400n 0 70.500n {vdd} 80.400n {vdd} 80.500n 0 90.400n 0 90.500n {vdd} 100.400n {vdd} 100.500n 0 110.400n 0 110.500n {vdd} 120.400n {vdd} 120.500n 0 130.400n 0 130.500n {vdd} 140.400n {vdd} 140.500n 0 150.400n 0 150.500n {vdd} 160.400n {vdd} 160.500n 0 210.400n 0 210.500n {vdd} 220.400n {vdd} 220.500n 0 250.400n 0 250.500n {vdd} 260.400n {vdd} 260.500n 0 290.400n 0 290.500n {vdd} 300.400n {vdd} 300.500n 0 330.400n 0 330.500n {vdd} 340.400n {vdd} 340.500n 0 370.400n 0 370.500n {vdd} 380.400n {vdd} 380.500n 0 410.400n 0 410.500n {vdd} 420.400n {vdd} 420.500n 0 450.400n 0 450.500n {vdd} 460.400n {vdd} 460.500n 0 490.400n 0 490.500n {vdd} 500.400n {vdd} 500.500n 0)
Xd0BUF d0 d0_src vbuf 0 sg13g2_buf_1
Vd1SRC d1_src 0 pwl(0 0 20.400n 0 20.500n {vdd} 30.400n {vdd} 30.500n 0 40.400n 0 40.500n {vdd} 50.400n {vdd} 50.500n 0 60.400n 0 60.500n {vdd} 70.400n {vdd} 70.500n 0 80.400n 0 80.500n {vdd} 90.400n {vdd} 90.500n 0 100.400n 0 100.500n {vdd} 110.400n {vdd} 110.500n 0 120.400n 0 120.500n {vdd} 130.400n {vdd} 130.500n 0 140.400n 0 140.500n {vdd} 150.400n {vdd} 150.500n 0 160.400n 0 160.500n {vdd} 170.400n {vdd} 170.500n 0 190.400n 0 190.500n {vdd} 200.400n {vdd} 200.500n 0 230.400n 0 230.500n {vdd} 240.400n {vdd} 240.500n 0 270.400n 0 270.500n {vdd} 280.400n {vdd} 280.500n 0 310.400n 0 310.500n {vdd} 320.400n {vdd} 320.500n 0 350.400n 0 350.500n {vdd} 360.400n {vdd} 360.500n 0 390.400n 0 390.500n {vdd} 400.400n {vdd} 400.500n 0 430.400n 0 430.500n {vdd} 440.400n {vdd} 440.500n 0 470.400n 0 470.500n {vdd} 480.400n {vdd} 480.500n 0)
Xd1BUF d1 d1_src vbuf 0 sg13g2_buf_1
Vd2SRC d2_src 0 pwl(0 0 10.400n 0 10.500n {vdd} 20.400n {vdd} 20.500n 0 30.400n 0 30.500n {vdd} 40.400n {vdd} 40.500n 0 50.400n 0 50.500n {vdd} 60.400n {vdd} 60.500n 0 70.400n 0 70.500n {vdd} 80.400n {vdd} 80.500n 0 90.400n 0 90.500n {vdd} 100.400n {vdd} 100.500n 0 110.400n 0 110.500n {vdd} 120.400n {vdd} 120.500n 0 130.400n 0 130.500n {vdd} 140.400n {vdd} 140.500n 0 150.400n 0 150.500n {vdd} 160.400n {vdd} 160.500n 0 210.400n 0 210.500n {vdd} 220.400n {vdd} 220.500n 0 250.400n 0 250.500n {vdd} 260.400n {vdd} 260.500n 0 290.400n 0 290.500n {vdd} 300.400n {vdd} 300.500n 0 330.400n 0 330.500n {vdd} 340.400n {vdd} 340.500n 0 370.400n 0 370.500n {vdd} 380.400n {vdd} 380.500n 0 410.400n 0 410.500n {vdd} 420.400n {vdd} 420.500n 0 450.400n 0 450.500n {vdd} 460.400n {vdd} 460.500n 0 490.400n 0 490.500n {vdd} 500.400n {vdd} 500.500n 0)
Xd2BUF d2 d2_src vbuf 0 sg13g2_buf_1
Vd3SRC d3_src 0 pwl(0 0 20.400n 0 20.500n {vdd} 30.400n {vdd} 30.500n 0 40.400n 0 40.500n {vdd} 50.400n {vdd} 50.500n 0 60.400n 0 60.500n {vdd} 70.400n {vdd} 70.500n 0 80.400n 0 80.500n {vdd} 90.400n {vdd} 90.500n 0 100.400n 0 100.500n {vdd} 110.400n {vdd} 110.500n 0 120.400n 0 120.500n {vdd} 130.400n {vdd} 130.500n 0 140.400n 0 140.500n {vdd} 150.400n {vdd} 150.500n 0 160.400n 0 160.500n {vdd} 170.400n {vdd} 170.500n 0 190.400n 0 190.500n {vdd} 200.400n {vdd} 200.500n 0 230.400n 0 230.500n {vdd} 240.400n {vdd} 240.500n 0 270.400n 0 270.500n {vdd} 280.400n {vdd} 280.500n 0 310.400n 0 310.500n {vdd} 320.400n {vdd} 320.500n 0 350.400n 0 350.500n {vdd} 360.400n {vdd} 360.500n 0 390.400n 0 390.500n {vdd} 400.400n {vdd} 400.500n 0 430.400n 0 430.500n {vdd} 440.400n {vdd} 440.500n 0 470.400n 0 470.500n {vdd} 480.400n {vdd} 480.500n 0)
Xd3BUF d3 d3_src vbuf 0 sg13g2_buf_1
Vd4SRC d4_src 0 pwl(0 0 10.400n 0 10.500n {vdd} 20.400n {vdd} 20.500n 0 30.400n 0 30.500n {vdd} 40.400n {vdd} 40.500n 0 50.400n 0 50.500n {vdd} 60.400n {vdd} 60.500n 0 70.400n 0 70.500n {vdd} 80.400n {vdd} 80.500n 0 90.400n 0 90.500n {vdd} 100.400n {vdd} 100.500n 0 110.400n 0 110.500n {vdd} 120.400n {vdd} 120.500n 0 130.400n 0 130.500n {vdd} 140.400n {vdd} 140.500n 0 150.400n 0 150.500n {vdd} 160.400n {vdd} 160.500n 0 210.400n 0 210.500n {vdd} 220.400n {vdd} 220.500n 0 250.400n 0 250.500n {vdd} 260.400n {vdd} 260.500n 0 290.400n 0 290.500n {vdd} 300.400n {vdd} 300.500n 0 330.400n 0 330.500n {vdd} 340.400n {vdd} 340.500n 0 370.400n 0 370.500n {vdd} 380.400n {vdd} 380.500n 0 410.400n 0 410.500n {vdd} 420.400n {vdd} 420.500n 0 450.400n 0 450.500n {vdd} 460.400n {vdd} 460.500n 0 490.400n 0 490.500n {vdd} 500.400n {vdd} 500.500n 0)
Xd4BUF d4 d4_src vbuf 0 sg13g2_buf_1
Vd5SRC d5_src 0 pwl(0 0 20.400n 0 20.500n {vdd} 30.400n {vdd} 30.500n 0 40.400n 0 40.500n {vdd} 50.400n {vdd} 50.500n 0 60.400n 0 60.500n {vdd} 70.400n {vdd} 70.500n 0 80.400n 0 80.500n {vdd} 90.400n {vdd} 90.500n 0 100.400n 0 100.500n {vdd} 110.400n {vdd} 110.500n 0 120.400n 0 120.500n {vdd} 130.400n {vdd} 130.500n 0 140.400n 0 140.500n {vdd} 150.400n {vdd} 150.500n 0 160.400n 0 160.500n {vdd} 170.400n {vdd} 170.500n 0 190.400n 0 190.500n {vdd} 200.400n {vdd} 200.500n 0 230.400n 0 230.500n {vdd} 240.400n {vdd} 240.500n 0 270.400n 0 270.500n {vdd} 280.400n {vdd} 280.500n 0 310.400n 0 310.500n {vdd} 320.400n {vdd} 320.500n 0 350.400n 0 350.500n {vdd} 360.400n {vdd} 360.500n 0 390.400n 0 390.500n {vdd} 400.400n {vdd} 400.500n 0 430.400n 0 430.500n {vdd} 440.400n {vdd} 440.500n 0 470.400n 0 470.500n {vdd} 480.400n {vdd} 480.500n 0)
Xd5BUF d5 d5_src vbuf 0 sg13g2_buf_1
Vd6SRC d6_src 0 pwl(0 0 10.400n 0 10.500n {vdd} 20.400n {vdd} 20.500n 0 30.400n 0 30.500n {vdd} 40.400n {vdd} 40.500n 0 50.400n 0 50.500n {vdd} 60.400n {vdd} 60.500n 0 70.400n 0 70.500n {vdd} 80.400n {vdd} 80.500n 0 90.400n 0 90.500n {vdd} 100.400n {vdd} 100.500n 0 110.400n 0 110.500n {vdd} 120.400n {vdd} 120.500n 0 130.400n 0 130.500n {vdd} 140.400n {vdd} 140.500n 0 150.400n 0 150.500n {vdd} 160.400n {vdd} 160.500n 0 210.400n 0 210.500n {vdd} 220.400n {vdd} 220.500n 0 250.400n 0 250.500n {vdd} 260.400n {vdd} 260.500n 0 290.400n 0 290.500n {vdd} 300.400n {vdd} 300.500n 0 330.400n 0 330.500n {vdd} 340.400n {vdd} 340.500n 0 370.400n 0 370.500n {vdd} 380.400n {vdd} 380.500n 0 410.400n 0 410.500n {vdd} 420.400n {vdd} 420.500n 0 450.400n 0 450.500n {vdd} 460.400n {vdd} 460.500n 0 490.400n 0 490.500n {vdd} 500.400n {vdd} 500.500n 0)
Xd6BUF d6 d6_src vbuf 0 sg13g2_buf_1
Vd7SRC d7_src 0 pwl(0 0 20.400n 0 20.500n {vdd} 30.400n {vdd} 30.500n 0 40.400n 0 40.500n {vdd} 50.400n {vdd} 50.500n 0 60.400n 0 60.500n {vdd} 70.400n {vdd} 70.500n 0 80.400n 0 80.500n {vdd} 90.400n {vdd} 90.500n 0 100.400n 0 100.500n {vdd} 110.400n {vdd} 110.500n 0 120.400n 0 120.500n {vdd} 130.400n {vdd} 130.500n 0 140.400n 0 140.500n {vdd} 150.400n {vdd} 150.500n 0 160.400n 0 160.500n {vdd} 170.400n {vdd} 170.500n 0 190.400n 0 190.500n {vdd} 200.400n {vdd} 200.500n 0 230.400n 0 230.500n {vdd} 240.400n {vdd} 240.500n 0 270.400n 0 270.500n {vdd} 280.400n {vdd} 280.500n 0 310.400n 0 310.500n {vdd} 320.400n {vdd} 320.500n 0 350.400n 0 350.500n {vdd} 360.400n {vdd} 360.500n 0 390.400n 0 390.500n {vdd} 400.400n {vdd} 400.500n 0 430.400n 0 430.500n {vdd} 440.400n {vdd} 440.500n 0 470.400n 0 470.500n {vdd} 480.400n {vdd} 480.500n 0)
Xd7BUF d7 d7_src vbuf 0 sg13g2_buf_1
Vd8SRC d8_src 0 pwl(0 0 10.400n 0 10.500n {vdd} 20.400n {vdd} 20.500n 0 30.400n 0 30.500n {vdd} 40.400n {vdd} 40.500n 0 50.400n 0 50.500n {vdd} 60.400n {vdd} 60.500n 0 70.400n 0 70.500n {vdd} 80.400n {vdd} 80.500n 0 90.400n 0 90.500n {vdd} 100.400n {vdd} 100.500n 0 110.400n 0 110.500n {vdd} 120.400n {vdd} 120.500n 0 130.400n 0 130.500n {vdd} 140.400n {vdd} 140.500n 0 150.400n 0 150.500n {vdd} 160.400n {vdd} 160.500n 0 210.400n 0 210.500n {vdd} 220.400n {vdd} 220.500n 0 250.400n 0 250.500n {vdd} 260.400n {vdd} 260.500n 0 290.400n 0 290.500n {vdd} 300.400n {vdd} 300.500n 0 330.400n 0 330.500n {vdd} 340.400n {vdd} 340.500n 0 370.400n 0 370.500n {vdd} 380.400n {vdd} 380.500n 0 410.400n 0 410.500n {vdd} 420.400n {vdd} 420.500n 0 450.400n 0 450.500n {vdd} 460.400n {vdd} 460.500n 0 490.400n 0 490.500n {vdd} 500.400n {vdd} 500.500n 0)
Xd8BUF d8 d8_src vbuf 0 sg13g2_buf_1
Vd9SRC d9_src 0 pwl(0 0 20.400n 0 20.500n {vdd} 30.400n {vdd} 30.500n 0 40.400n 0 40.500n {vdd} 50.400n {vdd} 50.500n 0 60.400n 0 60.500n {vdd} 70.400n {vdd} 70.500n 0 80.400n 0 80.500n {vdd} 90.400n {vdd} 90.500n 0 100.400n 0 100.500n {vdd} 110.400n {vdd} 110.500n 0 120.400n 0 120.500n {vdd} 130.400n {vdd} 130.500n 0 140.400n 0 140.500n {vdd} 150.400n {vdd} 150.500n 0 160.400n 0 160.500n {vdd} 170.400n {vdd} 170.500n 0 190.400n 0 190.500n {vdd} 200.400n {vdd} 200.500n 0 230.400n 0 230.500n {vdd} 240.400n {vdd} 240.500n 0 270.400n 0 270.500n {vdd} 280.400n {vdd} 280.500n 0 310.400n 0 310.500n {vdd} 320.400n {vdd} 320.500n 0 350.400n 0 350.500n {vdd} 360.400n {vdd} 360.500n 0 390.400n 0 390.500n {vdd} 400.400n {vdd} 400.500n 0 430.400n 0 430.500n {vdd} 440.400n {vdd} 440.500n 0 470.400n 0 470.500n {vdd} 480.400n {vdd} 480.500n 0)
Xd9BUF d9 d9_src vbuf 0 sg13g2_buf_1
Vd10SRC d10_src 0 pwl(0 0 10.400n 0 10.500n {vdd} 20.400n {vdd} 20.500n 0 30.400n 0 30.500n {vdd} 40.400n {vdd} 40.500n 0 50.400n 0 50.500n {vdd} 60.400n {vdd} 60.500n 0 70.400n 0 70.500n {vdd} 80.400n {vdd} 80.500n 0 90.400n 0 90.500n {vdd} 100.400n {vdd} 100.500n 0 110.400n 0 110.500n {vdd} 120.400n {vdd} 120.500n 0 130.400n 0 130.500n {vdd} 140.400n {vdd} 140.500n 0 150.400n 0 150.500n {vdd} 160.400n {vdd} 160.500n 0 210.400n 0 210.500n {vdd} 220.400n {vdd} 220.500n 0 250.400n 0 250.500n {vdd} 260.400n {vdd} 260.500n 0 290.400n 0 290.500n {vdd} 300.400n {vdd} 300.500n 0 330.400n 0 330.500n {vdd} 340.400n {vdd} 340.500n 0 370.400n 0 370.500n {vdd} 380.400n {vdd} 380.500n 0 410.400n 0 410.500n {vdd} 420.400n {vdd} 420.500n 0 450.400n 0 450.500n {vdd} 460.400n {vdd} 460.500n 0 490.400n 0 490.500n {vdd} 500.400n {vdd} 500.500n 0)
Xd10BUF d10 d10_src vbuf 0 sg13g2_buf_1
Vd11SRC d11_src 0 pwl(0 0 20.400n 0 20.500n {vdd} 30.400n {vdd} 30.500n 0 40.400n 0 40.500n {vdd} 50.400n {vdd} 50.500n 0 60.400n 0 60.500n {vdd} 70.400n {vdd} 70.500n 0 80.400n 0 80.500n {vdd} 90.400n {vdd} 90.500n 0 100.400n 0 100.500n {vdd} 110.400n {vdd} 110.500n 0 120.400n 0 120.500n {vdd} 130.400n {vdd} 130.500n 0 140.400n 0 140.500n {vdd} 150.400n {vdd} 150.500n 0 160.400n 0 160.500n {vdd} 170.400n {vdd} 170.500n 0 190.400n 0 190.500n {vdd} 200.400n {vdd} 200.500n 0 230.400n 0 230.500n {vdd} 240.400n {vdd} 240.500n 0 270.400n 0 270.500n {vdd} 280.400n {vdd} 280.500n 0 310.400n 0 310.500n {vdd} 320.400n {vdd} 320.500n 0 350.400n 0 350.500n {vdd} 360.400n {vdd} 360.500n 0 390.400n 0 390.500n {vdd} 400.400n {vdd} 400.500n 0 430.400n 0 430.500n {vdd} 440.400n {vdd} 440.500n 0 470.400n 0 470.500n {vdd} 480.400n {vdd} 480.500n 0)
Xd11BUF d11 d11_src vbuf 0 sg13g2_buf_1
Vd12SRC d12_src 0 pwl(0 0 10.400n 0 10.500n {vdd} 20.400n {vdd} 20.500n 0 30.400n 0 30.500n {vdd} 40.400n {vdd} 40.500n 0 50.400n 0 50.500n {vdd} 60.400n {vdd} 60.500n 0 70.400n 0 70.500n {vdd} 80.400n {vdd} 80.500n 0 90.400n 0 90.500n {vdd} 100.400n {vdd} 100.500n 0 110.400n 0 110.500n {vdd} 120.400n {vdd} 120.500n 0 130.400n 0 130.500n {vdd} 140.400n {vdd} 140.500n 0 150.400n 0 150.500n {vdd} 160.400n {vdd} 160.500n 0 210.400n 0 210.500n {vdd} 220.400n {vdd} 220.500n 0 250.400n 0 250.500n {vdd} 260.400n {vdd} 260.500n 0 290.400n 0 290.500n {vdd} 300.400n {vdd} 300.500n 0 330.400n 0 330.500n {vdd} 340.400n {vdd} 340.500n 0 370.400n 0 370.500n {vdd} 380.400n {vdd} 380.500n 0 410.400n 0 410.500n {vdd} 420.400n {vdd} 420.500n 0 450.400n 0 450.500n {vdd} 460.400n {vdd} 460.500n 0 490.400n 0 490.500n {vdd} 500.400n {vdd} 500.500n 0)
Xd12BUF d12 d12_src vbuf 0 sg13g2_buf_1
Vd13SRC d13_src 0 pwl(0 0 20.400n 0 20.500n {vdd} 30.400n {vdd} 30.500n 0 40.400n 0 40.500n {vdd} 50.400n {vdd} 50.500n 0 60.400n 0 60.500n {vdd} 70.400n {vdd} 70.500n 0 80.400n 0 80.500n {vdd} 90.400n {vdd} 90.500n 0 100.400n 0 100.500n {vdd} 110.400n {vdd} 110.500n 0 120.400n 0 120.500n {vdd} 130.400n {vdd} 130.500n 0 140.400n 0 140.500n {vdd} 150.400n {vdd} 150.500n 0 160.400n 0 160.500n {vdd} 170.400n {vdd} 170.500n 0 190.400n 0 190.500n {vdd} 200.400n {vdd} 200.500n 0 230.400n 0 230.500n {vdd} 240.400n {vdd} 240.500n 0 270.400n 0 270.500n {vdd} 280.400n {vdd} 280.500n 0 310.400n 0 310.500n {vdd} 320.400n {vdd} 320.500n 0 350.400n 0 350.500n {vdd} 360.400n {vdd} 360.500n 0 390.400n 0 390.500n {vdd} 400.400n {vdd} 400.500n 0 430.400n 0 430.500n {vdd} 440.400n {vdd} 440.500n 0 470.400n 0 470.500n {vdd} 480.400n {vdd} 480.500n 0)
Xd13BUF d13 d13_src vbuf 0 sg13g2_buf_1
Vd14SRC d14_src 0 pwl(0 0 10.400n 0 10.500n {vdd} 20.400n {vdd} 20.500n 0 30.400n 0 30.500n {vdd} 40.400n {vdd} 40.500n 0 50.400n 0 50.500n {vdd} 60.400n {vdd} 60.500n 0 70.400n 0 70.500n {vdd} 80.400n {vdd} 80.500n 0 90.400n 0 90.500n {vdd} 100.400n {vdd} 100.500n 0 110.400n 0 110.500n {vdd} 120.400n {vdd} 120.500n 0 130.400n 0 130.500n {vdd} 140.400n {vdd} 140.500n 0 150.400n 0 150.500n {vdd} 160.400n {vdd} 160.500n 0 210.400n 0 210.500n {vdd} 220.400n {vdd} 220.500n 0 250.400n 0 250.500n {vdd} 260.400n {vdd} 260.500n 0 290.400n 0 290.500n {vdd} 300.400n {vdd} 300.500n 0 330.400n 0 330.500n {vdd} 340.400n {vdd} 340.500n 0 370.400n 0 370.500n {vdd} 380.400n {vdd} 380.500n 0 410.400n 0 410.500n {vdd} 420.400n {vdd} 420.500n 0 450.400n 0 450.500n {vdd} 460.400n {vdd} 460.500n 0 490.400n 0 490.500n {vdd} 500.400n {vdd} 500.500n 0)
Xd14BUF d14 d14_src vbuf 0 sg13g2_buf_1
Vd15SRC d15_src 0 pwl(0 0 20.400n 0 20.500n {vdd} 30.400n {vdd} 30.500n 0 40.400n 0 40.500n {vdd} 50.400n {vdd} 50.500n 0 60.400n 0 60.500n {vdd} 70.400n {vdd} 70.500n 0 80.400n 0 80.500n {vdd} 90.400n {vdd} 90.500n 0 100.400n 0 100.500n {vdd} 110.400n {vdd} 110.500n 0 120.400n 0 120.500n {vdd} 130.400n {vdd} 130.500n 0 140.400n 0 140.500n {vdd} 150.400n {vdd} 150.500n 0 160.400n 0 160.500n {vdd} 170.400n {vdd} 170.500n 0 190.400n 0 190.500n {vdd} 200.400n {vdd} 200.500n 0 230.400n 0 230.500n {vdd} 240.400n {vdd} 240.500n 0 270.400n 0 270.500n {vdd} 280.400n {vdd} 280.500n 0 310.400n 0 310.500n {vdd} 320.400n {vdd} 320.500n 0 350.400n 0 350.500n {vdd} 360.400n {vdd} 360.500n 0 390.400n 0 390.500n {vdd} 400.400n {vdd} 400.500n 0 430.400n 0 430.500n {vdd} 440.400n {vdd} 440.500n 0 470.400n 0 470.500n {vdd} 480.400n {vdd} 480.500n 0)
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

* KLU factors the macro's matrix about four times faster than Sparse and
* takes the same steps, so every figure stays the same.
.option klu

.control
save v(clk) v(xdut.xcore.xcol0.sae) v(xdut.xcore.rwl0) v(xdut.xcore.rwl1) v(xdut.xcore.rwl2) v(xdut.xcore.rwl3) v(xdut.xcore.rwl4) v(xdut.xcore.rwl5) v(xdut.xcore.rwl6) v(xdut.xcore.rwl7) v(xdut.xcore.rwl8) v(xdut.xcore.rwl9) v(xdut.xcore.rwl10) v(xdut.xcore.rwl11) v(xdut.xcore.rwl12) v(xdut.xcore.rwl13) v(xdut.xcore.rwl14) v(xdut.xcore.rwl15) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) i(vvdd) i(vvdda)
tran 0.1n 680n 0 0.3n uic
write pattern.raw
rusage time traniter tranpoints
.endc
.end
