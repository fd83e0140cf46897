// Interface of the kit's sg13g2_IOPadAnalog for synthesis: its Liberty marks it dont_use,
// so the flow's Liberty reader leaves it out. Ports as the kit's LEF and Liberty name them.
(* blackbox *)
module sg13g2_IOPadAnalog (inout pad, inout padres);
endmodule
