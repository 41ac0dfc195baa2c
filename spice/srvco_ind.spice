* ----------------------------------------------------------------------
* srvco_ind.spice  lumped tank inductor, two halves
* ----------------------------------------------------------------------
* 0.5 nH with Q = 10 at 10 GHz: R_S = 2*pi*10G*0.5n/10 = 3.1416 ohm.
* Split in two so the tank capacitance sits between the halves.
.subckt srvco_ind e1 x e2 y
L1 e1 n1 0.25n
R1 n1 x  1.5708
L2 e2 n2 0.25n
R2 n2 y  1.5708
.ends srvco_ind
