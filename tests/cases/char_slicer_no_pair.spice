* StrongARM netlist whose input pair does not reach x_p and x_n
.subckt slicer in_p in_n th_p th_n ck s_b r_b vdd vss
N1 tail ck vss vss nmos_lvt l=20n nfin=8
N2 x_p in_p tail2 vss nmos_lvt l=20n nfin=4
N3 x_n in_n tail vss nmos_lvt l=20n nfin=4
N4 x_n th_p tail vss nmos_lvt l=20n nfin=4
.ends
