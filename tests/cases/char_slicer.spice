* StrongARM with a threshold pair and a trim pair on x_p and x_n
.subckt slicer in_p in_n th_p th_n g_p g_n ck s_b r_b vdd vss
N1 tail ck vss vss nmos_lvt l=20n nfin=8
N2 x_p in_p tail vss nmos_lvt l=20n nfin=4
N3 x_n in_n tail vss nmos_lvt l=20n nfin=4
N4 x_n th_p tail vss nmos_lvt l=20n nfin=4
N5 x_p th_n tail vss nmos_lvt l=20n nfin=4
N6 s_b r_b x_p vss nmos_lvt l=20n nfin=4
N7 r_b s_b x_n vss nmos_lvt l=20n nfin=4
N8 s_b r_b vdd vdd pmos_lvt l=20n nfin=3
N9 x_p ck vdd vdd pmos_lvt l=20n nfin=2
N10 x_p g_p tail vss nmos_lvt l=20n nfin=1
N11 x_n g_n tail vss nmos_lvt l=20n nfin=1
C1 x_p vss {0.15f*cfac} m=1
.ends
