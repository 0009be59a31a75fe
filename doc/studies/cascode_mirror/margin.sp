trevet n_col drain margins at OUT = 0.5 V, hot corners
* run from the project root after make netlists; edit the .lib section, .temp and vdd per corner
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp 85
.include build/spice/trevet_mirror_n_col.spice
.param vdd=1.98 vcm=0.7 iin=12.5u cg_step_n=0.14

Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Iinn vdd inn {iin}
Bgn gn 0 V = {vdd}/2 * (1 + tanh(2e5/{vdd} * (V(inn) - V(vcm))))
Vcgn cgn gn {cg_step_n}
Xn inn outn gn cgn 0 trevet_mirror_n_col
Voutn outn 0 0.5
.nodeset v(inn)={vcm} v(gn)=0.85 v(cgn)={0.85+cg_step_n}

.control
op
* unit 1 of the BAAB row is an output unit
let cascode_margin = @m.xn.xc1a.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xn.xc1a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let main_margin = @m.xn.xm1a.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xn.xm1a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
print cascode_margin main_margin
.endc
.end
