channel3 through loss and far-end crosstalk, 50 ohm per leg at both ends

.include build/channel3.sp

.subckt pair50 leg_p leg_n
rp leg_p 0 50
rn leg_n 0 50
.ends pair50

* Each copy drives one lane with 2 V open-circuit differential, so the
* differential voltage at a receive pair reads directly as SDD21.

* through path
vth_p th_s_p 0 dc 0 ac 1
vth_n th_s_n 0 dc 0 ac 1 180
rth_p th_s_p th_vt_p 50
rth_n th_s_n th_vt_n 50
xth_a1t th_a1t_p th_a1t_n pair50
xth_a2t th_a2t_p th_a2t_n pair50
xth th_vt_p th_vt_n th_a1t_p th_a1t_n th_a2t_p th_a2t_n
+ th_vr_p th_vr_n th_a1r_p th_a1r_n th_a2r_p th_a2r_n 0 channel3
xth_vr th_vr_p th_vr_n pair50
xth_a1r th_a1r_p th_a1r_n pair50
xth_a2r th_a2r_p th_a2r_n pair50

* aggressor a1 driven
va1_p a1_s_p 0 dc 0 ac 1
va1_n a1_s_n 0 dc 0 ac 1 180
ra1_p a1_s_p a1_a1t_p 50
ra1_n a1_s_n a1_a1t_n 50
xa1_vt a1_vt_p a1_vt_n pair50
xa1_a2t a1_a2t_p a1_a2t_n pair50
xa1 a1_vt_p a1_vt_n a1_a1t_p a1_a1t_n a1_a2t_p a1_a2t_n
+ a1_vr_p a1_vr_n a1_a1r_p a1_a1r_n a1_a2r_p a1_a2r_n 0 channel3
xa1_vr a1_vr_p a1_vr_n pair50
xa1_a1r a1_a1r_p a1_a1r_n pair50
xa1_a2r a1_a2r_p a1_a2r_n pair50

* aggressor a2 driven
va2_p a2_s_p 0 dc 0 ac 1
va2_n a2_s_n 0 dc 0 ac 1 180
ra2_p a2_s_p a2_a2t_p 50
ra2_n a2_s_n a2_a2t_n 50
xa2_vt a2_vt_p a2_vt_n pair50
xa2_a1t a2_a1t_p a2_a1t_n pair50
xa2 a2_vt_p a2_vt_n a2_a1t_p a2_a1t_n a2_a2t_p a2_a2t_n
+ a2_vr_p a2_vr_n a2_a1r_p a2_a1r_n a2_a2r_p a2_a2r_n 0 channel3
xa2_vr a2_vr_p a2_vr_n pair50
xa2_a1r a2_a1r_p a2_a1r_n pair50
xa2_a2r a2_a2r_p a2_a2r_n pair50

* differential receive voltages
eth_d th_d 0 th_vr_p th_vr_n 1
ea1_d a1_d 0 a1_vr_p a1_vr_n 1
ea2_d a2_d 0 a2_vr_p a2_vr_n 1

.save v(th_d) v(a1_d) v(a2_d)
.ac dec 200 10meg 12g

* ngspice warns that it cannot parse 'vd' on these lines, and measures them anyway.

.meas ac sdd21_6g_db find vdb(th_d) at=6g
.meas ac sdd21_a1_6g_db find vdb(a1_d) at=6g
.meas ac sdd21_a2_6g_db find vdb(a2_d) at=6g
.meas ac loss_6g_db param='-sdd21_6g_db'
.meas ac fext_a1_6g_db param='-sdd21_a1_6g_db'
.meas ac fext_a2_6g_db param='-sdd21_a2_6g_db'
.meas ac fext_below_through_a1_db param='sdd21_6g_db-sdd21_a1_6g_db'
.meas ac fext_below_through_a2_db param='sdd21_6g_db-sdd21_a2_6g_db'

.end
