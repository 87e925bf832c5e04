* leak measure stub, each pin loaded by a resistor that draws the current set by .param
RPZEROS vddzeros 0 {vdd / zeros_vdd}
RCZEROS vddazeros 0 {vdd / zeros_vdda}
RRZEROS vrefzeros 0 {0.83 * vdd / zeros_vref - 1k}
RPBOARD vddboard 0 {vdd / board_vdd}
RCBOARD vddaboard 0 {vdd / board_vdda}
RRBOARD vrefboard 0 {0.83 * vdd / board_vref - 1k}
