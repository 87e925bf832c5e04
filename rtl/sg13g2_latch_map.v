// Latch mapping for IHP SG13G2

// Map the low-transparent latch with active-low reset to 0
module \$_DLATCH_NN0_ (input E, input R, input D, output Q);
  sg13g2_dllrq_1 _TECHMAP_REPLACE_ (
    .D(D),
    .GATE_N(E),
    .RESET_B(R),
    .Q(Q)
  );
endmodule
