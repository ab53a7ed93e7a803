// Feeds a cleared register's constant-one data from its own clear, so that no tie cell is needed.

module \$_DFF_NP0_ (input C, input R, input D, output Q);
    parameter _TECHMAP_CONSTMSK_D_ = 1'b0;
    parameter _TECHMAP_CONSTVAL_D_ = 1'b0;

    // Other registers keep their data
    wire _TECHMAP_FAIL_ = !(_TECHMAP_CONSTMSK_D_ && _TECHMAP_CONSTVAL_D_);

    \$_DFF_NP0_ _TECHMAP_REPLACE_ (.C(C), .R(R), .D(~R), .Q(Q));
endmodule
