trevet common-centroid pair offset of one mismatch sample
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.include build/spice/trevet_pair_col.spice

.param vdd=1.8 vcm=0.7 itail=3u
* drains held where a PMOS mirror load would put them
.param vload=0.7
* balance loop: transresistance in V/A and the input's largest swing
.param loop_gain=1e9 vid_max=50m

Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}

* matched ideal loads, both drains at one voltage
Vdrain dd 0 {vdd - vload}
Vla dd da 0
Vlb dd db 0
Itail s 0 {itail}
X1 da db ga gb s 0 vdd trevet_pair_col

* The loop moves vid = V(GA) - V(GB) until the drain currents are equal,
* so offset_mv is the extra gate voltage that side A needs over side B
* (Vth_A - Vth_B for a threshold mismatch). The swing limit sits on a source
* so that the control block below can read it.
Vmax vmax 0 {vid_max}
Bvid vid 0 V = V(vmax) * tanh({loop_gain} * (I(Vlb) - I(Vla)) / V(vmax))
Bga ga 0 V = V(vcm) + V(vid)/2
Bgb gb 0 V = V(vcm) - V(vid)/2

.control
let points = 0

op
let points = length(v(vid))
if points lt 1
  echo "Error: no operating point"
  quit 1
end

* the pair must carry the whole tail, from a source node above ground
let carried = (i(vla) + i(vlb)) / @itail[dc]
let source = v(s)
if abs(carried - 1) gt 1m or source le 0
  echo "Error: the pair carries $&carried of the tail with its source at $&source V"
  quit 1
end

* balance within 10 ppm of the tail, well inside the loop's swing
let imbalance = (i(vla) - i(vlb)) / @itail[dc]
let input = v(vid)
let swing = abs(input) / v(vmax)
if abs(imbalance) gt 1e-5 or swing gt 0.5
  echo "Error: the balance did not converge, drain currents differ by $&imbalance of the tail at vid $&input V"
  quit 1
end

let offset = 1000 * v(vid)
echo "offset_mv = $&offset"
.endc
.end
