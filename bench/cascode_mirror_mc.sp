trevet cascode mirror ratio of one mismatch sample
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.include build/spice/trevet_mirror_n_col.spice
.include build/spice/trevet_mirror_p_col.spice

.param vdd=1.8 vcm=0.7 iin=12.5u
* CG bias as in cascode_mirror.sp
.param cg_step_n=0.14 cg_step_p=0.2

Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}

* mirror A and B size, amplifier A as a loop of gain 1e5 between the rails
Iinn vdd sensen {iin}
Vsensen sensen inn 0
Bgn gn 0 V = {vdd}/2 * (1 + tanh(2e5/{vdd} * (V(inn) - V(vcm))))
Vcgn cgn gn {cg_step_n}
Xn inn outn gn cgn 0 trevet_mirror_n_col
Voutn vcm outn 0

* mirror C size, amplifier C likewise
Iinp sensep 0 {iin}
Vsensep inp sensep 0
Bgp gp 0 V = {vdd}/2 * (1 + tanh(2e5/{vdd} * (V(inp) - V(vcm))))
Vcgp gp cgp {cg_step_p}
Xp inp outp gp cgp vdd trevet_mirror_p_col
Voutp outp vcm 0

* A starting point near the solution spares the loops gmin stepping.
.nodeset v(inn)={vcm} v(gn)=0.85 v(cgn)={0.85+cg_step_n}
.nodeset v(inp)={vcm} v(gp)={vdd-0.8} v(cgp)={vdd-0.8-cg_step_p}

.control
* failing values, kept wherever a step below finds no vector
let points = 0
let slipn = 1
let slipp = 1
let ration = 100
let ratiop = 100

op
let points = length(v(inn))
if points lt 1
  echo "Error: no operating point"
  quit 1
end

* both loops must hold IN at VCM
let slipn = abs(v(inn) - v(vcm))
let slipp = abs(v(inp) - v(vcm))
if slipn gt 1m or slipp gt 1m
  echo "Error: IN left VCM by $&slipn V (NMOS) and $&slipp V (PMOS)"
  quit 1
end

let ration = 100 * (i(voutn) / i(vsensen) - 1)
let ratiop = 100 * (i(voutp) / i(vsensep) - 1)
if not (abs(ration) lt 50 and abs(ratiop) lt 50)
  echo "Error: output and input currents differ by $&ration % (NMOS) and $&ratiop % (PMOS)"
  quit 1
end

* one value a sample for each sigma row: mirrors A and B, then mirror C
echo "ratio_pct = $&ration"
echo "ratio_p_pct = $&ratiop"
.endc
.end
