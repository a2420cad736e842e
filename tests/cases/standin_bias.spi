* IDEAL STAND-IN FOR THE REPLICA BIAS
* The replica input device is a level-1 NMOS of 12.5 uA, and the supply draws standin_ratio
* times its current on top of it.

.subckt standin_lvt d g s b
msky130_fd_pr__nfet_01v8_lvt d g s b standin_nmos w=1u l=1u
.model standin_nmos nmos level=1 vto=0.5 kp=100u
.ends

* BIAS
.subckt standin_bias vdd vss iref
bvcm vcm vss v = 0.5*v(vdd,vss)
bvr vr vss v = v(vcm,vss) + {standin_offset}
riref iref vss 10k
vgate gate vss 1
vsense vdd drain 0
xmr1 drain gate vss vss standin_lvt
fsupply vdd vss vsense {standin_ratio}
.ends

* The stand-in draws standin_ratio replica currents against the 78 of its operating-point
* check, whatever the unit count of the product.
.control
set opcheck_branches = 78
.endc
