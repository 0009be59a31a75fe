* amplifier A and mirror A loop at IPIX, linear, with a kit check of mirror A

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.option reltol=1e-5 noinit

.param gm_amp=30u c_gate=1.5p gm_mirror=80u r_pixel=100k c_ipix=2p r_amp=33.3meg
.param l_break=1g c_break=1

* pixel and column line, VDET at AC ground
Rpix ipix 0 {r_pixel}
Cipix ipix 0 {c_ipix}
Istep 0 ipix pwl(0 0 10n 0 11n 12.5u)

* amplifier A, loop broken at its input for the AC run
* r_amp sets a DC gain of 1000, which only moves the loop below 100 kHz.
Lbreak ipix sense {l_break}
Cbreak sense inject {c_break}
Vinject inject 0 dc 0 ac 1
Gamp 0 gate sense 0 {gm_amp}
Rout_amp gate 0 {r_amp}
Cgate gate 0 {c_gate}

* mirror A input and its copy
Gmirror ipix 0 gate 0 {gm_mirror}
Gcopy 0 copy gate 0 {gm_mirror}
Vcopy copy 0 0

* mirror A devices from the kit, 10/10 at 12.5 uA
Iin 0 kit 12.5u
XMK kit kit 0 0 sky130_fd_pr__nfet_01v8 w=10 l=10

.control
set noaskquit

* kit figures
op
let gm_kit = @m.xmk.msky130_fd_pr__nfet_01v8[gm]
let cgg_kit = @m.xmk.msky130_fd_pr__nfet_01v8[cgg]
print gm_kit cgg_kit
let cg_kit = 2*cgg_kit
set gm_kit = "$&gm_kit"
set cg_kit = "$&cg_kit"

* review values, kit gm with two 10/10 gates, column line sweep
set gm_list = ( 80e-6 $gm_kit 80e-6 80e-6 80e-6 80e-6 )
set cg_list = ( 1.5e-12 $cg_kit 1.5e-12 1.5e-12 1.5e-12 1.5e-12 )
set cp_list = ( 2e-12 2e-12 0.5e-12 1e-12 5e-12 10e-12 )

set run = 1
while $run <= 6
  alterparam gm_mirror = $gm_list[$run]
  alterparam c_gate = $cg_list[$run]
  alterparam c_ipix = $cp_list[$run]
  alterparam l_break = 1g
  alterparam c_break = 1
  reset
  ac dec 200 1k 1g
  let ratio = -v(ipix)/v(sense)
  let ratio_db = db(ratio)
  let ratio_ph = 180/pi*cph(ratio)
  meas ac f_cross when ratio_db=0
  meas ac ph_cross find ratio_ph when ratio_db=0
  let margin = 180 + ph_cross
  let f_cross_mhz = f_cross/1e6
  echo case $run gm_mirror $gm_list[$run] c_gate $cg_list[$run] c_ipix $cp_list[$run]
  print f_cross_mhz margin

  alterparam l_break = 1p
  alterparam c_break = 1f
  reset
  tran 1n 9u
  let copy_final = i(vcopy)[length(i(vcopy))-1]
  let error = i(vcopy) - copy_final
  let error_abs = abs(error)
  meas tran err_peak max error_abs from=0.96u to=1.2u
  meas tran err_charge integ error from=0.96u to=8.96u
  let left_pct = 100*err_peak/12.5u
  let vout_mv = 1000*err_charge/5p
  print left_pct err_charge vout_mv
  let next = $run + 1
  set run = "$&next"
end
.endc

.end
