// scarp_block: every row cell of the scarp-shift library, placed and routed among the
// kit's cells by OpenROAD-flow-scripts (make block). Our cells are instantiated by name;
// the kit flops and gates around them come from synthesis, so that OpenSTA sees paths
// port -> our cell -> kit flop and kit flop -> our cell -> port / kit flop.
// Domains: 1.2 V core (VDD), 2.4 V (VDD2, receiver bias), 3.3 V output domain (VDDH).
// The transceiver drives pad_io from kit flops (data, enable) and returns it into a kit flop.
module scarp_block (
    input  wire       clk,
    input  wire       rst_n,
    input  wire [3:0] d,        // 1.2 V data
    input  wire       pad_in,   // pad, 0..3.3 V: scarp_rxtol3 PAD
    inout  wire       pad_io,   // pad, 0..3.3 V in, 0..1.2 V out: scarp_trxtol3 PAD
    input  wire       hv_in,    // 3.3 V input: scarp_lsdn_hv_1 A
    input  wire       hv_en,    // always-on 3.3 V enable: scarp_lsen_hv_1 EN
    output wire       hv_x1,    // 3.3 V outputs (VDDH domain)
    output wire       hv_x2,
    output wire       hv_x4,
    output wire       hv_xen,
    output wire       hv_x3,    // 3.3 V output of the thin-oxide up-shifter scarp_lsup3_lv
    output wire       bias_z,   // VDD / VDD2 levels from scarp_lsbias
    output wire       bias_zb,
    output wire [1:0] q         // 1.2 V results
);
    // ---- receive side: pad and 3.3 V input into the 1.2 V domain, captured by kit flops
    wire rx_din, dn_x, trx_din;
    (* keep *) scarp_rxtol3    u_rx  (.PAD(pad_in), .DIN(rx_din));
    (* keep *) scarp_lsdn_hv_1 u_dn  (.A(hv_in), .X(dn_x));

    reg [3:0] s;          // kit flops: first stage
    reg       iso_r;      // isolation control, from a kit flop
    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin s <= 4'b0; iso_r <= 1'b1; end
        else begin
            s     <= {d[3:2] ^ {rx_din ^ trx_din, dn_x}, d[1:0]};
            iso_r <= d[0] & d[1];
        end

    // ---- a chain of our single-height pieces between kit logic and a kit flop
    wire k0 = s[0] ^ s[3];            // kit logic
    wire c1, c2, c4, c8, cb, cn, co, one, zero;
    (* keep *) scarp_tiehi   u_hi   (.L_HI(one));
    (* keep *) scarp_tielo   u_lo   (.L_LO(zero));
    (* keep *) scarp_inv_1   u_i1   (.A(k0), .Y(c1));
    (* keep *) scarp_inv_2   u_i2   (.A(c1), .Y(c2));
    (* keep *) scarp_inv_4   u_i4   (.A(c2), .Y(c4));
    (* keep *) scarp_inv_8   u_i8   (.A(c4), .Y(c8));
    (* keep *) scarp_buf_1   u_b1   (.A(c8), .X(cb));
    (* keep *) scarp_nand2_1 u_na   (.A(cb), .B(one),  .Y(cn));
    (* keep *) scarp_nor2_1  u_no   (.A(cn), .B(zero), .Y(co));

    // ---- isolation cells driven from kit flops
    wire ih, il;
    (* keep *) scarp_isohi_1 u_isoh (.A(s[1]), .ISO(iso_r), .X(ih));
    (* keep *) scarp_isolo_1 u_isol (.A(s[2]), .ISO(iso_r), .X(il));

    reg [3:0] t;          // kit flops: second stage
    always @(posedge clk or negedge rst_n)
        if (!rst_n) t <= 4'b0;
        else        t <= {co ^ ih, il & s[3], s[0] | s[1], ih ^ il};
    assign q = {t[3], t[0]};

    // ---- transmit side: 1.2 V into the 3.3 V output domain
    wire pu_n, pd;
    (* keep *) scarp_predrv_1  u_pre (.A(t[1]), .OE(t[2]), .PU_N(pu_n), .PD(pd));
    (* keep *) scarp_lsup_hv_1 u_up1 (.A(t[3] ^ t[0]), .X(hv_x1));
    (* keep *) scarp_lsup_hv_2 u_up2 (.A(pu_n), .X(hv_x2));
    (* keep *) scarp_lsup_hv_4 u_up4 (.A(pd),   .X(hv_x4));
    (* keep *) scarp_lsup3_lv  u_up3 (.A(t[1] ^ t[0]), .X(hv_x3));
    (* keep *) scarp_lsen_hv_1 u_en  (.A(t[1] & t[2]), .EN(hv_en), .X(hv_xen));
    (* keep *) scarp_lsbias    u_bia (.A(t[2]), .Z(bias_z), .ZB(bias_zb));
    // ---- the transceiver: transmit t[1] while t[2], else receive the pad
    (* keep *) scarp_trxtol3   u_trx (.A(t[1]), .OE(t[2]), .PAD(pad_io), .DIN(trx_din));

    // ---- physical-only cells: our tap and our fill in each width. Every cell of ours with
    // diffusion carries its own rail taps (as the kit's do), so the taps are not needed for
    // latch-up here; they are placed to prove they abut and route like the rest.
    (* keep *) scarp_tapdh  u_t0 ();
    (* keep *) scarp_tapdh  u_t1 ();
    (* keep *) scarp_fill_1 u_f1 ();
    (* keep *) scarp_fill_2 u_f2 ();
    (* keep *) scarp_fill_4 u_f4 ();
    (* keep *) scarp_fill_8 u_f8 ();
endmodule
