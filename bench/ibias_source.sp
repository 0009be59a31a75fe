* trevet IBIAS source for the column benches: bandgap voltage over the kit's poly

* Every part but the poly is ideal, so this stays in the benches and never
* goes into the block. The pin needs a DC path to ground through the block,
* because the copy is a current source.
.subckt trevet_ibias_source ibias inom=1u

* bandgap and loop
Vbandgap reference 0 1.2
Eloop drive 0 reference top 1e6
Vsense drive top 0

* 1.000 uA at 1.2 V at tt and 27 C. r1 and the body sit at ground, where the
* kit's substrate term is zero.
Xpoly top 0 0 sky130_fd_pr__res_xhigh_po_0p69 l=380.4

* copy into the pin
Fcopy 0 ibias Vsense {inom / 1u}
.ends trevet_ibias_source
