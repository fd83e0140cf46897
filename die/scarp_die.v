// scarp_die: the scarp-shift test die (make die). A ring of the kit's sg13g2_io pads
// around a core placed and routed by OpenROAD-flow-scripts with our cells:
//   1. two ring oscillators, each behind a divider of kit flops and with its own enable:
//      thin-oxide pairs (scarp_lsup3_lv 1.2 -> 3.3 V, then scarp_rxtol3 3.3 -> 1.2 V) and
//      hv pairs (scarp_lsup_hv_1, then scarp_lsdn_hv_1), the same number of pairs each;
//   2. a shift register of kit flops with every link going up to 3.3 V and back through
//      scarp_rxtol3 (scan in and out on pads);
//   3. a receiver array: NRX scarp_rxtol3 on one stressed pad net (IOPadAnalog), their
//      outputs reduced by kit gates (all high / any high) onto two pads.
// Pad instances are named sg13g2_IOPad_* (the platform's pad.tcl finds them by that name).
module scarp_die (
    inout pad_clk, inout pad_rst, inout pad_enlv, inout pad_enhv, inout pad_sin,
    inout pad_divlv, inout pad_divhv, inout pad_sout, inout pad_rxall, inout pad_rxany,
    inout pad_stress);
    localparam NPAIR = 3;   // pairs per ring (the nand of the enable is the inversion)
    localparam NDIV  = 8;   // divider: ring / 2^NDIV on the pad
    localparam NSR   = 8;   // shift-register links
    localparam NRX   = 8;   // receivers on the stressed pad

    // ---------------------------------------------------------------- pads
    wire clk, rst_n, enlv, enhv, sin, divlv, divhv, sout, rxall, rxany, stress;
    (* keep *) sg13g2_IOPadIn     sg13g2_IOPad_clk   (.pad(pad_clk),   .p2c(clk));
    (* keep *) sg13g2_IOPadIn     sg13g2_IOPad_rst   (.pad(pad_rst),   .p2c(rst_n));
    (* keep *) sg13g2_IOPadIn     sg13g2_IOPad_enlv  (.pad(pad_enlv),  .p2c(enlv));
    (* keep *) sg13g2_IOPadIn     sg13g2_IOPad_enhv  (.pad(pad_enhv),  .p2c(enhv));
    (* keep *) sg13g2_IOPadIn     sg13g2_IOPad_sin   (.pad(pad_sin),   .p2c(sin));
    (* keep *) sg13g2_IOPadOut4mA sg13g2_IOPad_divlv (.pad(pad_divlv), .c2p(divlv));
    (* keep *) sg13g2_IOPadOut4mA sg13g2_IOPad_divhv (.pad(pad_divhv), .c2p(divhv));
    (* keep *) sg13g2_IOPadOut4mA sg13g2_IOPad_sout  (.pad(pad_sout),  .c2p(sout));
    (* keep *) sg13g2_IOPadOut4mA sg13g2_IOPad_rxall (.pad(pad_rxall), .c2p(rxall));
    (* keep *) sg13g2_IOPadOut4mA sg13g2_IOPad_rxany (.pad(pad_rxany), .c2p(rxany));
    // the stressed pad: 0..3.3 V straight onto the receivers' PAD pins (through the
    // pad's secondary protection, padres)
    (* keep *) sg13g2_IOPadAnalog sg13g2_IOPad_stress (.pad(pad_stress), .padres(stress));
    // VDD2 (2.4 V) and VDDH (3.3 V) of our cells: analog pads whose pad pin is the supply
    // net itself (connected by die/pdn.tcl's global connections, ringed with -connect_to_pads)
    (* keep *) sg13g2_IOPadAnalog sg13g2_IOPad_vdd2  ();
    (* keep *) sg13g2_IOPadAnalog sg13g2_IOPad_vddh  ();
    (* keep *) sg13g2_IOPadVdd    sg13g2_IOPad_vdd   ();
    (* keep *) sg13g2_IOPadVss    sg13g2_IOPad_vss   ();
    (* keep *) sg13g2_IOPadIOVdd  sg13g2_IOPad_iovdd ();
    (* keep *) sg13g2_IOPadIOVss  sg13g2_IOPad_iovss ();

    // ---------------------------------------------------------------- 1. rings
    wire [NPAIR:0] lv, hv;      // 1.2 V nodes of each ring
    wire [NPAIR-1:0] lvh, hvh;  // 3.3 V nodes
    (* keep *) sg13g2_nand2_1 u_lv_en (.A(enlv), .B(lv[NPAIR]), .Y(lv[0]));
    (* keep *) sg13g2_nand2_1 u_hv_en (.A(enhv), .B(hv[NPAIR]), .Y(hv[0]));
    genvar i;
    generate for (i = 0; i < NPAIR; i = i + 1) begin : ring
        (* keep *) scarp_lsup3_lv  u_lv_up (.A(lv[i]),  .X(lvh[i]));
        (* keep *) scarp_rxtol3    u_lv_dn (.PAD(lvh[i]), .DIN(lv[i+1]));
        (* keep *) scarp_lsup_hv_1 u_hv_up (.A(hv[i]),  .X(hvh[i]));
        (* keep *) scarp_lsdn_hv_1 u_hv_dn (.A(hvh[i]), .X(hv[i+1]));
    end endgenerate
    // dividers: toggle flops in ripple, each clocked by the one before
    wire [NDIV:0] dl, dh;
    assign dl[0] = lv[0];
    assign dh[0] = hv[0];
    generate for (i = 0; i < NDIV; i = i + 1) begin : div
        wire ql, qlb, qh, qhb;
        (* keep *) sg13g2_dfrbp_1 u_dl (.CLK(dl[i]), .D(qlb), .RESET_B(rst_n), .Q(ql), .Q_N(qlb));
        (* keep *) sg13g2_dfrbp_1 u_dh (.CLK(dh[i]), .D(qhb), .RESET_B(rst_n), .Q(qh), .Q_N(qhb));
        assign dl[i+1] = ql;
        assign dh[i+1] = qh;
    end endgenerate
    assign divlv = dl[NDIV];
    assign divhv = dh[NDIV];

    // ---------------------------------------------------------------- 2. shift register
    wire [NSR:0] sr;
    assign sr[0] = sin;
    generate for (i = 0; i < NSR; i = i + 1) begin : link
        wire q, qb, up;
        (* keep *) sg13g2_dfrbp_1 u_ff (.CLK(clk), .D(sr[i]), .RESET_B(rst_n), .Q(q), .Q_N(qb));
        (* keep *) scarp_lsup3_lv u_up (.A(q), .X(up));
        (* keep *) scarp_rxtol3   u_rx (.PAD(up), .DIN(sr[i+1]));
    end endgenerate
    assign sout = sr[NSR];

    // ---------------------------------------------------------------- 3. receiver array
    wire [NRX-1:0] din;
    generate for (i = 0; i < NRX; i = i + 1) begin : rxa
        (* keep *) scarp_rxtol3 u_rx (.PAD(stress), .DIN(din[i]));
    end endgenerate
    wire a0, a1, o0, o1;
    (* keep *) sg13g2_and4_1 u_a0 (.A(din[0]), .B(din[1]), .C(din[2]), .D(din[3]), .X(a0));
    (* keep *) sg13g2_and4_1 u_a1 (.A(din[4]), .B(din[5]), .C(din[6]), .D(din[7]), .X(a1));
    (* keep *) sg13g2_and2_1 u_a  (.A(a0), .B(a1), .X(rxall));
    (* keep *) sg13g2_or4_1  u_o0 (.A(din[0]), .B(din[1]), .C(din[2]), .D(din[3]), .X(o0));
    (* keep *) sg13g2_or4_1  u_o1 (.A(din[4]), .B(din[5]), .C(din[6]), .D(din[7]), .X(o1));
    (* keep *) sg13g2_or2_1  u_o  (.A(o0), .B(o1), .X(rxany));
endmodule
