lna op: supply and bias currents, bias voltages and node X
.include design.spice
.include board.spice
.include standin.spice
.param vdd=1.8

Rport1 p1 0 {rsource}
Rport2 p2 0 {rload}

* design currents, for the post's comparison
.csparam main_design={imain*1e3}
.csparam aux_design={iaux*1e3}

.control
op

* Vsup feeds the core through L_D and the VDD pin, and both replicas;
* main and aux currents leave through L_A and L_B
let idd_ma = -1e3 * i(vsup)
let main_ma = 1e3 * i(la)
let aux_ma = 1e3 * i(lb)
let vbm = v(vbm)
let vba = v(vba)
let vx = v(xdut.xcore.x)
let vx_replica = v(rx)

* copied into the op plot, since print prefixes names when it mixes plots
let main_design_ma = main_design
let aux_design_ma = aux_design
print idd_ma main_ma aux_ma main_design_ma aux_design_ma vbm vba vx vx_replica
.endc
.end
