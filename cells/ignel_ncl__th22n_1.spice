* ignel_ncl__th22n_1: written by ignel.threshold (python -m ignel threshold --all) at sizing wide_10 (set 0.63, hold1 0.63, reset 0.64, hold0 0.64, inverter 0.63/0.64 um n/p, for 10 tracks); do not edit
* threshold 2, weights {'A': 1, 'B': 1}; set = A&B; hysteresis: set, reset, hold0, hold1
* RST high forces Y to 0 (NULL); RB = !RST drives the reset devices
.subckt ignel_ncl__th22n_1 A B RST Y VPWR VGND
XP1 RB RST VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XN1 RB RST VGND VGND sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XN2 Z A n2 VGND sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XN3 n2 B n1 VGND sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XN4 Z A n3 VGND sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XN5 Z B n3 VGND sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XN6 n3 Y n1 VGND sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XN7 n1 RB VGND VGND sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XP2 Z A p4 VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XP3 p4 B VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XP4 Z A p5 VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XP5 Z B p5 VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XP6 p5 Y VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XP7 Z RB VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XP8 Y Z VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XN8 Y Z VGND VGND sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
.ends
