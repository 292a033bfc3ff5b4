* Lumped inductor with a fixed series loss, Q = 10 at 6 GHz
.subckt cutlna_ind a b l=1n
L1 a mid {l}
R1 mid b {2*3.141592653589793*6e9*l/10}
.ends cutlna_ind
