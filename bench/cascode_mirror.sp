trevet cascode mirror ratio error over the output window
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/spice/trevet_mirror_n_col.spice
.include build/spice/trevet_mirror_p_col.spice

.param vdd=1.8 vcm=0.7 iin=12.5u
* CG is held a fixed step above G (below it for the PMOS mirror), which a level
* shifter off the gate line can give at every corner. Since the step rides on G,
* the main drains follow the threshold. The steps split the headroom between main
* device and cascode: at the window's worst end (0.5 V at OUT for NMOS, 0.9 V for
* PMOS, hot) both stay 39 mV or more above vdsat at 12.5 uA.
.param cg_step_n=0.14 cg_step_p=0.2

Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Vwin win 0 {vcm}

* mirror A and B size, amplifier A as a loop of gain 1e5 between the rails
Iinn vdd sensen {iin}
Vsensen sensen inn 0
Bgn gn 0 V = {vdd}/2 * (1 + tanh(2e5/{vdd} * (V(inn) - V(vcm))))
Vcgn cgn gn {cg_step_n}
Xn inn outn gn cgn 0 trevet_mirror_n_col
Voutn win outn 0

* mirror C size, amplifier C likewise
Iinp sensep 0 {iin}
Vsensep inp sensep 0
Bgp gp 0 V = {vdd}/2 * (1 + tanh(2e5/{vdd} * (V(inp) - V(vcm))))
Vcgp gp cgp {cg_step_p}
Xp inp outp gp cgp vdd trevet_mirror_p_col
Voutp outp win 0

* A starting point near the solution spares the loops gmin stepping at every sweep step.
.nodeset v(inn)={vcm} v(gn)=0.85 v(cgn)={0.85+cg_step_n}
.nodeset v(inp)={vcm} v(gp)={vdd-0.8} v(cgp)={vdd-0.8-cg_step_p}

.control
* failing values, kept wherever a step below finds no vector
let points = 0
let slipn = 1
let slipp = 1
let errorn = 100
let errorp = 100

dc vwin 0.5 0.9 0.01
let points = length(v(win))
if points lt 41
  echo "Error: the sweep stopped after $&points of 41 points"
  quit 1
end

* both loops must hold IN at VCM
let slipn = vecmax(abs(v(inn) - v(vcm)))
let slipp = vecmax(abs(v(inp) - v(vcm)))
if slipn gt 1m or slipp gt 1m
  echo "Error: IN left VCM by $&slipn V (NMOS) and $&slipp V (PMOS)"
  quit 1
end

* An error of half the current or more means a broken cell or bench, not a ratio.
let errorn = 100 * vecmax(abs(i(voutn) / i(vsensen) - 1))
let errorp = 100 * vecmax(abs(i(voutp) / i(vsensep) - 1))
if not (errorn lt 50 and errorp lt 50)
  echo "Error: output and input currents differ by $&errorn % (NMOS) and $&errorp % (PMOS)"
  quit 1
end

echo "ratio_error_pct = $&errorn"
echo "ratio_error_pct = $&errorp"
.endc
.end
