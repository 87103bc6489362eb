* rx_core, a hand-made extraction with a garbled value
.subckt rx_core p1 p2 p3 p4 inp n1 n2 n3 n4 inn drp drn sp sn vdd vss
X0 p1 vss vss vss sky130_fd_pr__nfet_01v8 ad=1.6 pd=5.64 as=0.75 ps=5.3 w=5 l=0.18
C0 p1 vss 5e-15
C1 n1 vss 4e-15
C2 p2 vdd 3e-15
C3 n2 vdd 3e-15
C4 p3 vss 3e-15
C5 n3 vss 3e-15
C6 p4 vss 3e-15
C7 n4 vss 3e-15
C8 inp vss 2e-15
C9 inn vss 2e-15
C10 inp inn 1e-15
C11 drp vss 6f
C12 drn vss 8f
C13 sp vss 10e-15
C14 sn vss 10e-1x
C15 sp sn 0.5e-15
.ends
