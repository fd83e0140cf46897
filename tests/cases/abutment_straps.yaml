# Strap-plan abutment: the cells that carry VDD2 / VDDH Metal5 bands side by side, upright
# and mirrored about X (as odd rows are placed), and flipped about Y where their LEF
# SYMMETRY allows it (not the tiles cells: SYMMETRY X), between kit rows. The bands of
# neighbouring cells of one net must meet, and the array must be DRC-clean.
below: [sg13g2_inv_1, sg13g2_nand2_1, sg13g2_buf_2, sg13g2_dfrbp_1, sg13g2_nor2_1, sg13g2_tiehi, sg13g2_a21oi_1, sg13g2_inv_4]
middle:
  - scarp_lsbias
  - [scarp_lsbias, MX]
  - scarp_rxtol3
  - scarp_lsup_hv_1
  - [scarp_lsup_hv_1, MX]
  - [scarp_lsup_hv_1, R180]
  - [scarp_lsup_hv_2, MX]
  - scarp_lsen_hv_1
  - scarp_lsup_hv_4
  - [scarp_lsup_hv_1, MY]
  - scarp_lsdn_hv_1
  - [scarp_lsup_hv_2, MX]
above: [sg13g2_nor2_1, sg13g2_dfrbp_1, sg13g2_inv_1, sg13g2_tielo, sg13g2_xor2_1, sg13g2_buf_4, sg13g2_nand3_1]
