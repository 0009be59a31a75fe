pair operating point at VCM with its 3 uA tail, side A's first finger
* corner: the .lib section, .temp and vdd below (tt, 27 C, 1.8 V as written)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../../build/spice/trevet_pair_col.spice
.temp 27
.param vdd=1.8 vcm=0.7 itail=3u

Vdd vdd 0 {vdd}
Vg g 0 {vcm}
Vd dd 0 {vdd - 0.7}
Vsa dd da 0
Vsb dd db 0
Itail s 0 {itail}
Xp da db g g s 0 vdd trevet_pair_col

.control
op
let gm = @m.xp.xa1a.msky130_fd_pr__nfet_01v8_lvt[gm]
let id = @m.xp.xa1a.msky130_fd_pr__nfet_01v8_lvt[id]
let gm_id = gm / id
let vth = @m.xp.xa1a.msky130_fd_pr__nfet_01v8_lvt[vth]
let gain = gm / @m.xp.xa1a.msky130_fd_pr__nfet_01v8_lvt[gds]
echo "source_v = $&v(s)"
echo "gm_id = $&gm_id"
echo "vth = $&vth"
echo "gm_gds = $&gain"
.endc
.end
