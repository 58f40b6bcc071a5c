sevrx drain junction capacitance of one 10-fin device, with and without junction areas

* Drain and gate at half supply, source and body at their rail. Each device has
* its own drain source so that its AC current is read alone.
vg g 0 {vdd/2}
vgp gp 0 {vdd/2}
vbp vbp 0 {vdd}

* nmos: bare, area only, perimeter only, the symbols' rule
vdn0 dn0 0 dc {vdd/2} ac 1
vdn1 dn1 0 dc {vdd/2} ac 1
vdn2 dn2 0 dc {vdd/2} ac 1
vdn3 dn3 0 dc {vdd/2} ac 1
N0 dn0 g 0 0 nmos_lvt l=20n nfin=10
N1 dn1 g 0 0 nmos_lvt l=20n nfin=10 adej={10 *27n*34n}
N2 dn2 g 0 0 nmos_lvt l=20n nfin=10 pdej={2*(10 *27n+34n)}
N3 dn3 g 0 0 nmos_lvt l=20n nfin=10 asej={10 *27n*34n} adej={10 *27n*34n} psej={2*(10 *27n+34n)} pdej={2*(10 *27n+34n)}

* pmos: bare and the symbols' rule
vdp0 dp0 0 dc {vdd/2} ac 1
vdp3 dp3 0 dc {vdd/2} ac 1
N4 dp0 gp vbp vbp pmos_lvt l=20n nfin=10
N5 dp3 gp vbp vbp pmos_lvt l=20n nfin=10 asej={10 *27n*34n} adej={10 *27n*34n} psej={2*(10 *27n+34n)} pdej={2*(10 *27n+34n)}

.control
ac lin 1 1g 1g
let scale = -1e18 / (2 * pi * 1e9)
let n_bare = imag(i(vdn0)) * scale
let n_area = imag(i(vdn1)) * scale
let n_perimeter = imag(i(vdn2)) * scale
let n_rule = imag(i(vdn3)) * scale
let p_bare = imag(i(vdp0)) * scale
let p_rule = imag(i(vdp3)) * scale
let n_added = n_rule - n_bare
let p_added = p_rule - p_bare
echo "nmos_drain_bare_af = $&n_bare"
echo "nmos_drain_area_only_af = $&n_area"
echo "nmos_drain_perimeter_only_af = $&n_perimeter"
echo "nmos_drain_rule_af = $&n_rule"
echo "nmos_junction_added_af = $&n_added"
echo "pmos_drain_bare_af = $&p_bare"
echo "pmos_drain_rule_af = $&p_rule"
echo "pmos_junction_added_af = $&p_added"
.endc

.end
