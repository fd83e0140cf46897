# Abutment array for the cells of the two-row placer (layout/rows.py): each beside kit
# cells (VDDH well-island cells among them), beside each other and beside itself in every orientation a placer may use.
below: [sg13g2_inv_1, sg13g2_nand2_1, sg13g2_buf_2, sg13g2_dfrbp_1, sg13g2_nor2_1, sg13g2_a21oi_1, sg13g2_inv_4]
middle:
  - scarp_tapdh
  - scarp_isohi_1
  - kit_pair: [sg13g2_inv_1, sg13g2_nand2_1]
  - scarp_isolo_1
  - [scarp_isolo_1, MY]
  - [scarp_isohi_1, MX]
  - [scarp_isohi_1, R180]
  - scarp_lsdn_hv_1
  - [scarp_lsdn_hv_1, MY]
  - kit_pair: [sg13g2_buf_1, sg13g2_inv_2]
  - [scarp_lsdn_hv_1, MX]
  - scarp_lsup_hv_4
  - [scarp_lsup_hv_2, MY]
  - kit_pair: [sg13g2_inv_1, sg13g2_buf_1]
  - [scarp_lsen_hv_1, R180]
  - [scarp_lsup_hv_4, MX]
  - [scarp_lsup_hv_2, R180]
  - scarp_isolo_1
  - scarp_tapdh
above: [sg13g2_nor2_1, sg13g2_dfrbp_1, sg13g2_inv_1, sg13g2_tielo, sg13g2_xor2_1, sg13g2_buf_4, sg13g2_nand3_1]
