trevet p_col drain margins at OUT = 0.9 V, hot corners
* run from the project root after make netlists; edit the .lib section, .temp and vdd per corner
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp 85
.include build/spice/trevet_mirror_p_col.spice
.param vdd=1.62 vcm=0.7 iin=12.5u cg_step_p=0.2
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Iinp inp 0 {iin}
Bgp gp 0 V = {vdd}/2 * (1 + tanh(2e5/{vdd} * (V(inp) - V(vcm))))
Vcgp gp cgp {cg_step_p}
Xp inp outp gp cgp vdd trevet_mirror_p_col
Voutp outp 0 0.9
.nodeset v(inp)={vcm} v(gp)={vdd-0.8} v(cgp)={vdd-0.8-cg_step_p}
.control
op
let cascode_margin = abs(@m.xp.xc1a.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xp.xc1a.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let main_margin = abs(@m.xp.xm1a.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xp.xm1a.msky130_fd_pr__pfet_01v8_lvt[vdsat])
print cascode_margin main_margin
.endc
.end
