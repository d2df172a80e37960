* ignel_add4_bit2: written by python -m ignel slice (ignel.slice); do not edit
* instances of ignel_add4_bit (cdl/ignel_add4_bit.cdl), bit 0 at the bottom; Ignel: architecture, section 6

.SUBCKT ignel_add4_bit2 a0[0] a0[1] a1[0] a1[1] b0[0] b0[1] b1[0] b1[1] s0[0] s0[1] s1[0] s1[1] ci0 ci1 co0 co1 ki req rst done_a[0] done_a[1] done_b[0] done_b[1] done_s[0] done_s[1] lane[0] lane[1] lane[2] lane[3] lane[4] lane[5] lane[6] lane[7] lane[8] lane[9] VPWR VGND
Xbit0 a0[0] a1[0] b0[0] b1[0] s0[0] s1[0] ci0 ci1 c0_1 c1_1 ki req rst done_a[0] done_b[0] done_s[0] lane[0] lane[1] lane[2] lane[3] lane[4] lane[5] lane[6] lane[7] lane[8] lane[9] VPWR VGND ignel_add4_bit
Xbit1 a0[1] a1[1] b0[1] b1[1] s0[1] s1[1] c0_1 c1_1 co0 co1 ki req rst done_a[1] done_b[1] done_s[1] done_a[0] done_b[0] done_s[0] lane[0] lane[1] lane[2] lane[3] lane[4] lane[5] lane[6] VPWR VGND ignel_add4_bit
.ENDS
