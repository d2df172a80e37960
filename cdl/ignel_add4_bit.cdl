* ignel_add4_bit: written by python -m ignel slice (ignel.slice); do not edit
* leaf instances of the ignel_ncl library (cdl/*.cdl); Ignel: architecture, section 6

.SUBCKT ignel_add4_bit a0 a1 b0 b1 s0 s1 ci0 ci1 co0 co1 ki req rst done_a done_b done_s lane[0] lane[1] lane[2] lane[3] lane[4] lane[5] lane[6] lane[7] lane[8] lane[9] VPWR VGND
Xin_a0 a0 ki rst ra0 VPWR VGND ignel_ncl__th22n_1
Xin_a1 a1 ki rst ra1 VPWR VGND ignel_ncl__th22n_1
Xin_b0 b0 ki rst rb0 VPWR VGND ignel_ncl__th22n_1
Xin_b1 b1 ki rst rb1 VPWR VGND ignel_ncl__th22n_1
Xcarry0 ra0 rb0 ci0 co0 VPWR VGND ignel_ncl__th23_1
Xcarry1 ra1 rb1 ci1 co1 VPWR VGND ignel_ncl__th23_1
Xsum0 co1 ra0 rb0 ci0 sm0 VPWR VGND ignel_ncl__th34w2_1
Xsum1 co0 ra1 rb1 ci1 sm1 VPWR VGND ignel_ncl__th34w2_1
Xout_s0 sm0 req rst s0 VPWR VGND ignel_ncl__th22n_1
Xout_s1 sm1 req rst s1 VPWR VGND ignel_ncl__th22n_1
Xcomp_a ra0 ra1 done_a VPWR VGND ignel_ncl__th12_1
Xcomp_b rb0 rb1 done_b VPWR VGND ignel_ncl__th12_1
Xcomp_s s0 s1 done_s VPWR VGND ignel_ncl__th12_1
.ENDS
