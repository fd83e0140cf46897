# Abutment array: our double-height row between two single-height rows of kit cells,
# oriented as a placer stacks rows (the row below is flipped, MX, so that its VSS rail
# is our bottom VSS rail; the row above is upright, R0, on our top VSS rail).
# Entries: a cell name, optionally with an orientation (R0, MX, MY, R180).
# 'kit_pair: [lower, upper]' stacks two kit cells inside the double-height row
# (lower R0, upper MX), as a placer mixes single-height cells between ours.
below: [sg13g2_inv_1, sg13g2_nand2_1, sg13g2_buf_2, sg13g2_dfrbp_1, sg13g2_nor2_1, sg13g2_tiehi, sg13g2_a21oi_1, sg13g2_inv_4]
middle:
  - scarp_tapdh
  - scarp_tiehi
  - scarp_fill_1
  - kit_pair: [sg13g2_inv_1, sg13g2_nand2_1]
  - scarp_tielo
  - [scarp_tiehi, MY]
  - scarp_fill_2
  - kit_pair: [sg13g2_buf_1, sg13g2_inv_2]
  - [scarp_tielo, MX]
  - scarp_fill_4
  - [scarp_tiehi, R180]
  - scarp_fill_8
  - scarp_tapdh
  # a one-site fill between kit cells whose pSD overhangs their edge (the block's pSD.b, stop 8)
  - kit_pair: [sg13g2_decap_8, sg13g2_decap_8]
  - scarp_fill_1
  - kit_pair: [sg13g2_decap_4, sg13g2_decap_4]
  - scarp_tapdh
  - kit_pair: [sg13g2_decap_4, sg13g2_decap_4]
above: [sg13g2_nor2_1, sg13g2_dfrbp_1, sg13g2_inv_1, sg13g2_tielo, sg13g2_xor2_1, sg13g2_buf_4, sg13g2_nand3_1]
