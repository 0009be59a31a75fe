trevet column MiM array group capacitances and C_int segment ratio
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/spice/trevet_mim_col.spice

* Each plate is driven in its own copy of the array, and every top plate is
* held at ground through a meter, so a meter's current is the capacitance
* from that top plate to the driven plate alone. Wiring to the substrate or
* to the other groups carries no current here.
Vpi plate_int 0 dc 0 ac 1
Vs0 s0 0 0
Vs1 s1 0 0
Vs2 s2 0 0
Vs3 s3 0 0
Xint 0 s0 s1 s2 s3 0 plate_int trevet_mim_col

Vp0 plate_c0 0 dc 0 ac 1
Vc0 c0 0 0
Xc0 c0 0 0 0 0 plate_c0 0 trevet_mim_col

.control
let points = 0
let ratio_error = 100

* MiM units in each C_int segment of trevet_mim_col; BAND adds S1, S2 and S3
* to S0 in turn, for 9, 12, 20 and 29 units
let units_s0 = 9
let units_s1 = 3
let units_s2 = 8
let units_s3 = 9

ac lin 1 1meg 1meg
let points = length(frequency)
if points lt 1
  echo "Error: no AC point"
  quit 1
end

* current into each meter over j 2 pi f, in pF
let omega = 2 * pi * real(frequency)
let c_c0_pf = 1e12 * abs(imag(i(vc0))) / omega
let c_s0_pf = 1e12 * abs(imag(i(vs0))) / omega
let c_s1_pf = 1e12 * abs(imag(i(vs1))) / omega
let c_s2_pf = 1e12 * abs(imag(i(vs2))) / omega
let c_s3_pf = 1e12 * abs(imag(i(vs3))) / omega

* a missing group or plate reads zero or a current that is not capacitive
let smallest = c_c0_pf
foreach group c_s0_pf c_s1_pf c_s2_pf c_s3_pf
  if $group lt smallest
    let smallest = $group
  end
end
if smallest lt 0.05
  echo "Error: a group reads $&smallest pF"
  quit 1
end

* C_int of each band
let cint_cold_pf = c_s0_pf
let cint_cool_pf = cint_cold_pf + c_s1_pf
let cint_room_pf = cint_cool_pf + c_s2_pf
let cint_hot_pf = cint_room_pf + c_s3_pf

* each segment's capacitance a unit against the mean unit of all four
let unit_pf = cint_hot_pf / (units_s0 + units_s1 + units_s2 + units_s3)
let error_s0 = 100 * abs(c_s0_pf / (units_s0 * unit_pf) - 1)
let error_s1 = 100 * abs(c_s1_pf / (units_s1 * unit_pf) - 1)
let error_s2 = 100 * abs(c_s2_pf / (units_s2 * unit_pf) - 1)
let error_s3 = 100 * abs(c_s3_pf / (units_s3 * unit_pf) - 1)
let ratio_error = error_s0
foreach segment error_s1 error_s2 error_s3
  if $segment gt ratio_error
    let ratio_error = $segment
  end
end

echo "c_c0_pf = $&c_c0_pf"
echo "c_s0_pf = $&c_s0_pf"
echo "c_s1_pf = $&c_s1_pf"
echo "c_s2_pf = $&c_s2_pf"
echo "c_s3_pf = $&c_s3_pf"
echo "cint_cold_pf = $&cint_cold_pf"
echo "cint_cool_pf = $&cint_cool_pf"
echo "cint_room_pf = $&cint_room_pf"
echo "cint_hot_pf = $&cint_hot_pf"
echo "ratio_error_pct = $&ratio_error"
.endc
.end
