// scarp die ring deck test (test_61_die.py): a one-pair ring, its enable pad, a divider flop
module scarp_die (pad_en);
 inout pad_en;
 sg13g2_IOPadIn sg13g2_IOPad_enlv (.p2c(enlv), .pad(pad_en));
 sg13g2_nand2_1 u_lv_en (.Y(\dl[0] ),
    .A(enlv),
    .B(\lv[1] ));
 scarp_lsup3_lv \ring[0].u_lv_up  (.A(\dl[0] ),
    .X(\lvh[0] ));
 scarp_rxtol3 \ring[0].u_lv_dn  (.DIN(\lv[1] ),
    .PAD(\lvh[0] ));
 sg13g2_dfrbp_1 \div[0].u_dl  (.CLK(\dl[0] ), .D(qb), .Q(q), .Q_N(qb), .RESET_B(rst));
endmodule
