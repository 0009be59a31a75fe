# Guard rings and the guard-ring check

Every matched structure of the library sits inside a closed guard ring. The ring ties the body of its devices to the rail all round, collects the carriers that other blocks inject into the substrate, and gives the structure's edge devices the same surroundings as its middle ones. `layout/guard_ring.tcl` draws the rings around any box, and the generators call it for their own ring.

## Ring types

`trevet::guard_ring_draw TYPE x1 y1 x2 y2 ?width?` draws a closed ring whose inner edge is the box, with a contact row, li and metal1 along all four sides, and returns the outer edge of what it drew. The width is 0.41 um by default and at most 2.5 um, and the box is at least 0.84 um on each side.

| Type | Ring | Encloses | Used by |
|---|---|---|---|
| psub | p+ tap to the substrate | nfets | the NMOS mirrors, the nfet_01v8 pairs |
| nwell | n+ tap in an n-well that also covers the box | pfets, in that well | the PMOS mirrors |
| double | the p+ ring, and an n+ ring in an n-well ring around it | the most sensitive nfets | the column's pair |

The double ring follows the thesis's preamplifier, whose input pair and other matched devices sit in a common-centroid cross with double guard rings ("Readout Electronics for Microbolometer Infrared Focal Plane Array", section 4.3.2). The outer n-well ring is tied to VDD, and it collects the electrons that reach the structure through the substrate before the inner ring can see them as a body current.

Both rings are drawn at the 1.8 V rules. The 5 V devices' wider spacings are not supported.

| Spacing | Value | Rule |
|---|---|---|
| n+ or p+ diffusion to a tap of the other type | 0.27 um, the generators keep 0.45 um | difftap.3 |
| p+ tap of the inner ring to the n-well of the outer ring | 0.13 um | nsd/psd to nwell |
| n-well past the n+ tap, outside | 0.18 um | nwell enclosure of n+ tap |
| n-well past the n+ tap, inside the double ring | 0.18 um, or more to keep the well ring 0.84 um wide | nwell.1 |

A tap strip (`trevet::tap_strip`) runs across a structure between two rows of devices and joins the ring at both ends, so that no diffusion is more than 14.9 um from a tap contact. The strip and the ring share one contact inset (`trevet::tap_inset`), and the generators' latch-up check reads it too.

## Ring cells

The ring cells put each ring type around a box of 2 x 2 um and one of 120 x 40 um (ring 1 um wide). A ring alone has no device, and signoff's LVS refuses a schematic without one, so each box holds one minimum probe device (W 0.42 um, L 0.15 um) in its lower left corner: an nfet_01v8 in the psub and double rings, a pfet_01v8 in the n-well ring. Its body reaches the ring's port only through the ring, so LVS sees that the ring is connected. The probe's D, G and S are ports on li, the rings' VSS and VDD on the metal1 of their bottom sides.

| Cell | Type | Box (um) | Ring (um) | Ports | Area (um2) |
|---|---|---|---|---|---|
| trevet_ring_psub_small | psub | 2 x 2 | 0.41 | D G S VSS | 9.4 |
| trevet_ring_psub_large | psub | 120 x 40 | 1 | D G S VSS | 5165 |
| trevet_ring_nwell_small | nwell | 2 x 2 | 0.41 | D G S VDD | 10.1 |
| trevet_ring_nwell_large | nwell | 120 x 40 | 1 | D G S VDD | 5183 |
| trevet_ring_double_small | double | 2 x 2 | 0.41 | D G S VSS VDD | 22.7 |
| trevet_ring_double_large | double | 120 x 40 | 1 | D G S VSS VDD | 5622 |

All six are clean in signoff's DRC (KLayout and Magic) and LVS, and the areas are signoff's. `tests/test_pair_generator.py` checks the ring cells' bounds and netlists, and draws the double ring at five widths with Magic stubbed, to assert the 0.13 um from p+ tap to n-well, the 0.18 um of well past the n+ tap and the well ring's 0.84 um.

## The guard-ring check

`checks/guard_rings.py` is our own layout check, in KLayout Python on the built GDS. `make check-rings` runs it on every built cell except the ring cells, whose probe device is no matched structure, and `make test` runs it before sign-off.

Each transistor primitive of the library is one matched structure with its dummies, so the check needs no marker. It flattens the cell and finds the MOS gates (poly over diff). Gates outside an n-well are nfets and need a p+ substrate ring, gates inside one are pfets and need an n+ ring in the well. The structure is the bounding box of the diffusion that carries those gates. A ring is a merged polygon of tap diffusion of the needed type that carries at least one contact, and it encloses the structure when the structure lies inside its hull. A tap strip merged with the ring leaves one polygon with two holes, which still counts. The structure must also lie within 5 um of the ring's inner edge on every side (`--distance`), and a break in the tap counts as closed only up to `--gap`, which is 0 by default.

| Message | Meaning |
|---|---|
| `CELL: nfet devices at (...) to (...): p+ substrate tap ring, worst side top at 2.180 um` | enclosed, and the farthest side |
| `... have no closed guard ring of p+ substrate tap` | no ring, a ring with a gap, a ring of the wrong type or one with no contact |
| `... ring is X um away on the SIDE, over the limit of 5.000 um` | enclosed, but too far |
| `guard rings: FILE: cannot read as GDS` | a missing, garbled or truncated file, which fails the run |
| `guard rings: no matched structure found` | nothing to check in any file, which fails the run |

`make check-rings` passes on all of the library's cells. The worst side of every mirror is its top, at 2.18 um, and of every pair its bottom, at 2.60 um (the GA bar, the DA and S buses and the dummies' pads lie between the row and the ring).

Two limits are known. The check asks for the ring that the device type needs, and does not ask for the double ring where a structure should have one. It also treats every cell with gates as matched, which holds for the library; the column, whose control logic needs no ring, will need a marker layer set by the generators before the check can run on it.

`tests/test_guard_ring_check.py` draws small GDS files in KLayout and runs the check on them: a complete ring of each type, the double ring, a ring with a tap strip across the structure, a gap of 0.005 um at the default and gaps of 0.5 and 0.505 um against `--gap 0.5`, a missing ring, a ring of the wrong type and one without contacts, a ring at exactly 5 um and at 5.005 um with the far side on the left and on the right, two files in both orders, and a missing, garbled, truncated, empty and two-top-cell file.

## The planted fault

`pair_ring_deleted` (`tests/faults/pair_ring_deleted.patch`) deletes the ring from the pair's generator, and with it the VSS and VDD port labels that sat on the ring. Its [[fault]] entry in `signoff/primitives.toml` runs `make check-rings` on the patched copy and expects `no closed guard ring`, which the check prints for every pair cell. LVS catches it as well, because the ring carried the VSS and VDD ports.
