trevet precharge switch pedestal on C0 with and without its dummies
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/spice/trevet_switch_p_col.spice
.include build/spice/trevet_switch_p_bare.spice
.include build/spice/trevet_mim_col.spice

.param vdd=1.8
* 0.5 ns gate edges until the column's buffers are drawn. The dummy gate
* turns in exact antiphase, so it conducts only once the main device is off.
.param tedge=0.5n tstep=450n

Vdd vdd 0 {vdd}
Vphi phi 0 PWL(0 0 {tstep} 0 {tstep + tedge} {vdd})
Vphib phib 0 PWL(0 {vdd} {tstep} {vdd} {tstep + tedge} 0)

* Each switch pulls its own C0 to VDD from the stiff supply. C0 is the C0
* group of the column's MiM array with its plate on VDD, as in the column;
* the C_int groups and their plate sit at ground.
Xdummy vdd xd phi phib vdd trevet_switch_p_col
Xarrayd xd 0 0 0 0 vdd 0 trevet_mim_col

Xbare vdd xb phi phib vdd trevet_switch_p_bare
Xarrayb xb 0 0 0 0 vdd 0 trevet_mim_col

* C0 starts 50 mV under VDD, as a ramp leaves it, so each switch must pull
* it back to VDD within the 450 ns before the edge, as in phi1
.ic v(xd)={vdd - 0.05} v(xb)={vdd - 0.05}

.control
* failing values, kept wherever a step below finds no vector
let points = 0
let rejection = 0

tran 0.1n 520n
let points = length(v(xd))
if points lt 100
  echo "Error: the transient stopped after $&points points"
  quit 1
end

* Every voltage is read against VDD, because a measure of a node near 1.8 V
* keeps only a microvolt of resolution. Both switches must have brought C0
* back to VDD before the edge.
let rised = v(xd) - v(vdd)
let riseb = v(xb) - v(vdd)
meas tran startd find rised at=440n
meas tran startb find riseb at=440n
let offd = abs(startd)
let offb = abs(startb)
if offd gt 10u or offb gt 10u
  echo "Error: C0 is $&offd V (with dummies) and $&offb V (without) from VDD at the end of the precharge"
  quit 1
end

* pedestal: what the opening edge left on C0 once the gates have settled
meas tran holdd find rised at=510n
meas tran holdb find riseb at=510n
let pedestal_dummies = holdd - startd
let pedestal_bare = holdb - startb

* Holes from the channel and the rising gate both push X up, so a switch
* without dummies that reads no rise, or a rise of more than 50 mV, means a
* broken cell or bench.
if pedestal_bare lt 20u or pedestal_bare gt 50m
  echo "Error: the switch without dummies left $&pedestal_bare V on C0"
  quit 1
end

* a residue under a microvolt counts as one, so the ratio stays finite
let residue = abs(pedestal_dummies)
if residue lt 1u
  let residue = 1u
end
let rejection = abs(pedestal_bare) / residue
let pedestal_bare_uv = 1e6 * pedestal_bare
let pedestal_dummies_uv = 1e6 * pedestal_dummies
echo "pedestal_bare_uv = $&pedestal_bare_uv"
echo "pedestal_dummies_uv = $&pedestal_dummies_uv"
echo "rejection = $&rejection"
.endc
.end
