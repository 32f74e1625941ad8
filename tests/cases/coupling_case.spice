* hand-counted case: 3 resistors, 4 capacitors (3 between two nets, 1 to VSS), 2 devices, 7 nodes, 2 pairs
.subckt case A B VSS
R1 A A__n1 1.5
R2 A__n1 A__t0 2
R3 B B__t0 3
C1 A__n1 B 1e-16
C2 B__t0 A__t0 2e-16
C3 A VSS 1e-15
C4 B__t0 x__n0 5e-17
X1 A__t0 B__t0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
X2 x__n0 VSS sky130_fd_pr__res_high_po_0p35 l=60
.ends case
