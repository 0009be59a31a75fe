* I0 trim leg on mirror A's gate line, tt 27 C

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.option abstol=1e-16 reltol=1e-4 klu noinit

* gate line steps up at the phi2 edge
.param gate_start=0
Vphase phase 0 pwl(0 {gate_start} 10n {gate_start} 11n 1)
Vdrain drain 0 0.7

* mirror A input at 12.5 uA
Iin 0 amain 12.5u
XMA amain amain 0 0 sky130_fd_pr__nfet_01v8 w=10 l=10
Bline line 0 v=v(amain)*v(phase)
Vac line gate dc 0 ac 1

* long leg, 9 x 19 devices of 0.42/20 (1.15 nA)
.subckt seg19 d g s
XM1 d g n1 0 sky130_fd_pr__nfet_01v8 w=0.42 l=20
XM2 n1 g n2 0 sky130_fd_pr__nfet_01v8 w=0.42 l=20
XM3 n2 g n3 0 sky130_fd_pr__nfet_01v8 w=0.42 l=20
XM4 n3 g n4 0 sky130_fd_pr__nfet_01v8 w=0.42 l=20
XM5 n4 g n5 0 sky130_fd_pr__nfet_01v8 w=0.42 l=20
XM6 n5 g n6 0 sky130_fd_pr__nfet_01v8 w=0.42 l=20
XM7 n6 g n7 0 sky130_fd_pr__nfet_01v8 w=0.42 l=20
XM8 n7 g n8 0 sky130_fd_pr__nfet_01v8 w=0.42 l=20
XM9 n8 g n9 0 sky130_fd_pr__nfet_01v8 w=0.42 l=20
XM10 n9 g n10 0 sky130_fd_pr__nfet_01v8 w=0.42 l=20
XM11 n10 g n11 0 sky130_fd_pr__nfet_01v8 w=0.42 l=20
XM12 n11 g n12 0 sky130_fd_pr__nfet_01v8 w=0.42 l=20
XM13 n12 g n13 0 sky130_fd_pr__nfet_01v8 w=0.42 l=20
XM14 n13 g n14 0 sky130_fd_pr__nfet_01v8 w=0.42 l=20
XM15 n14 g n15 0 sky130_fd_pr__nfet_01v8 w=0.42 l=20
XM16 n15 g n16 0 sky130_fd_pr__nfet_01v8 w=0.42 l=20
XM17 n16 g n17 0 sky130_fd_pr__nfet_01v8 w=0.42 l=20
XM18 n17 g n18 0 sky130_fd_pr__nfet_01v8 w=0.42 l=20
XM19 n18 g s 0 sky130_fd_pr__nfet_01v8 w=0.42 l=20
.ends

Vlong drain long0 0
X1 long0 gate c1 seg19
X2 c1 gate c2 seg19
X3 c2 gate c3 seg19
X4 c3 gate c4 seg19
X5 c4 gate c5 seg19
X6 c5 gate c6 seg19
X7 c6 gate c7 seg19
X8 c7 gate c8 seg19
X9 c8 gate 0 seg19

* leg of about 1 uA (0.8/10), for comparison
Vshort drain short0 0
XS short0 line 0 0 sky130_fd_pr__nfet_01v8 w=0.8 l=10

* mirror A output device, for its gate capacitance
Vacm line mgate dc 0 ac 1
Vmout drain mout 0
XMB mout mgate 0 0 sky130_fd_pr__nfet_01v8 w=10 l=10

.control
set noaskquit

* operating point with the gate on
alterparam gate_start=1
reset
op
let vgs = v(amain)
let ilong = i(vlong)
let ishort = i(vshort)
let squares = 171*20/0.42
print vgs ilong ishort squares
set ilong_dc = "$&ilong"
set ishort_dc = "$&ishort"

* gate capacitance at 1 Hz
ac lin 1 1 1
let cleg = abs(imag(i(vac)))/(2*pi)
let cmirror = abs(imag(i(vacm)))/(2*pi)
print cleg cmirror

* gate step, first 3 us
alterparam gate_start=0
reset
option reltol=1e-6
tran 0.1n 3u 0 1n
let il = i(vlong)
let is = i(vshort)
meas tran il_1us find il at=1.011u
meas tran is_1us find is at=1.011u
let is_err = abs(is/$ishort_dc - 1)
meas tran ts_short when is_err=0.01 cross=last

* gate step, long run
option reltol=1e-4
tran 2u 30m
let il = i(vlong)
meas tran il_end find il at=30m
let il_err = abs(il/$ilong_dc - 1)
meas tran ts_gate when il_err=0.01 cross=last
.endc

.end
