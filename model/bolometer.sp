* trevet pixel bolometer and its thermally shorted reference
* Heat balance after "Readout Electronics for Microbolometer Infrared Focal Plane
* Array", section 3.2. C, G and the TCR of -0.02 1/K at 27 C from "Research on
* the Macro-Model of the Microbolometer by Equivalent Circuit Method", section V.
* Thermistor law R = R0 exp(B (1/T - 1/T0)), T0 = 300.15 K, from "trevet
* architecture", section Temperature. B = 0.02 T0^2 gives that TCR at 27 C.

* Braced values are pasted into a B-source without parentheses, so every braced
* term in a B-source here must stay a single name.

.subckt trevet_bolometer p n R0=0 C=4.19e-10 G=2.39e-7 B=1801.80045 PIR=0 FREEZE=0

* parameter checks
* A failed check leaves "nan" on its line, which ngspice rejects while reading
* the netlist. R0 defaults to 0 so that a missing R0 fails.
Rcheck_r0_positive check 0 {1 + 0*ln(R0)}
Rcheck_c_positive check 0 {1 + 0*ln(C)}
Rcheck_g_positive check 0 {1 + 0*ln(G)}
Rcheck_freeze_0_or_1 check 0 {1 + 0*sqrt(-abs(FREEZE*(FREEZE - 1)))}

* thermal node, K above substrate
* With FREEZE=1 the loss and the IR act in the operating point only, so t
* starts at PIR/G, a DC point exists with the bias on, and Cth then holds.
Cth t 0 {C} ic={PIR/G}
Bloss t 0 I = ({G}*v(t) - {PIR}) * (time > 0 ? 1 - {FREEZE} : 1)

* self-heating and electrical branch, noiseless
* Both take 1/R = exp(B (T - T0) / (T0 T)) / R0 with T = temper + 273.15 + v(t),
* and T - T0 is written as temper - 27 + v(t). We avoid 1/T - 1/T0 as a
* difference because it loses digits near T0.
Bheat 0 t I = (1 - {FREEZE}) * v(p,n)*v(p,n) / {R0} * exp({B} * (temper - 27 + v(t)) / (300.15 * (temper + 273.15 + v(t))))
Bbolo p n I = v(p,n) / {R0} * exp({B} * (temper - 27 + v(t)) / (300.15 * (temper + 273.15 + v(t))))

* resistance limit
* ngspice stops with "out of range for sqrt" in this line once R leaves 0.5 to
* 1.5 times its value at the substrate temperature (not R0), so that a runaway
* fails clearly.
Bcheck_resistance limit 0 V = sqrt(0.5 - abs(exp(-v(t) * {B} / ((temper + 273.15) * (temper + 273.15 + v(t)))) - 1))

.ends trevet_bolometer


* thermally shorted reference, same parameters as the pixel

.subckt trevet_bolometer_ref p n R0=0 C=4.19e-10 G=2.39e-7 B=1801.80045 PIR=0 FREEZE=0

* parameter checks
Rcheck_r0_positive check 0 {1 + 0*ln(R0)}
Rcheck_c_positive check 0 {1 + 0*ln(C)}
Rcheck_g_positive check 0 {1 + 0*ln(G)}
Rcheck_freeze_0_or_1 check 0 {1 + 0*sqrt(-abs(FREEZE*(FREEZE - 1)))}

* electrical branch at the substrate temperature, noiseless
Bbolo p n I = v(p,n) / {R0} * exp({B} * (temper - 27) / (300.15 * (temper + 273.15)))

.ends trevet_bolometer_ref
