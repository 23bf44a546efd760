.subckt kit_inv A VGND VNB VPB VPWR Y
.ends
.subckt kit_nand A B VGND VNB VPB VPWR Y
.ends
