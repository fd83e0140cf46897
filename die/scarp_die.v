module scarp_die (inout pad_clk, inout pad_rst, inout pad_enlv, inout pad_enhv, inout pad_sin,
    inout pad_divlv, inout pad_divhv, inout pad_sout, inout pad_rxall, inout pad_rxany,
    inout pad_stress, inout pad_vdd2, inout pad_vddh);
  wire clk, rst, enlv, enhv, sin;
  (* keep *) sg13g2_IOPadIn sg13g2_IOPad_clk (.pad(pad_clk), .p2c(clk));
  (* keep *) sg13g2_IOPadIn sg13g2_IOPad_rst (.pad(pad_rst), .p2c(rst));
  (* keep *) sg13g2_IOPadIn sg13g2_IOPad_enlv (.pad(pad_enlv), .p2c(enlv));
  (* keep *) sg13g2_IOPadIn sg13g2_IOPad_enhv (.pad(pad_enhv), .p2c(enhv));
  (* keep *) sg13g2_IOPadIn sg13g2_IOPad_sin (.pad(pad_sin), .p2c(sin));
  reg [4:0] r;
  always @(posedge clk) r <= {r[3:0], sin ^ rst ^ enlv ^ enhv};
  (* keep *) sg13g2_IOPadOut4mA sg13g2_IOPad_divlv (.pad(pad_divlv), .c2p(r[0]));
  (* keep *) sg13g2_IOPadOut4mA sg13g2_IOPad_divhv (.pad(pad_divhv), .c2p(r[1]));
  (* keep *) sg13g2_IOPadOut4mA sg13g2_IOPad_sout (.pad(pad_sout), .c2p(r[2]));
  (* keep *) sg13g2_IOPadOut4mA sg13g2_IOPad_rxall (.pad(pad_rxall), .c2p(r[3]));
  (* keep *) sg13g2_IOPadOut4mA sg13g2_IOPad_rxany (.pad(pad_rxany), .c2p(r[4]));
  (* keep *) sg13g2_IOPadVdd sg13g2_IOPad_vdd ();
  (* keep *) sg13g2_IOPadVss sg13g2_IOPad_vss ();
  (* keep *) sg13g2_IOPadIOVdd sg13g2_IOPad_iovdd ();
  (* keep *) sg13g2_IOPadIOVss sg13g2_IOPad_iovss ();
  (* keep *) sg13g2_IOPadAnalog sg13g2_IOPad_stress (.pad(pad_stress));
  (* keep *) sg13g2_IOPadAnalog sg13g2_IOPad_vdd2 (.pad(pad_vdd2));
  (* keep *) sg13g2_IOPadAnalog sg13g2_IOPad_vddh (.pad(pad_vddh));
endmodule
