# Guard rings and the guard-ring check

Every matched structure of the library sits inside a closed guard ring. The ring ties the body of its devices to the rail all round, collects the carriers that other blocks inject into the substrate, and gives the structure's edge devices the same surroundings as its middle ones. `layout/guard_ring.tcl` draws the rings around any box, and the generators call it for their own ring.

## Ring types

`trevet::guard_ring_draw TYPE x1 y1 x2 y2 ?width?` draws a closed ring whose inner edge is the box, with a contact row, li and metal1 along all four sides, and returns the outer edge of what it drew. It checks its arguments first and refuses, with a message that starts with `trevet:`, any outside the table.

| Argument | Meaning | Default | Accepted |
|---|---|---|---|
| TYPE | psub, nwell or double (below) | | |
| x1 y1 x2 y2 | the ring's inner edge, in um | | on the 0.005 um grid, at least 0.84 um apart in x and in y |
| width | width of the ring, and of each ring of a double one, in um | 0.41 | 0.41 to 2.5, on the grid |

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

The ring cells put each ring type around a box of 2 x 2 um and one of 120 x 40 um (ring 1 um wide). Their generator is `trevet::ring_defaults`, `_check`, `_draw` and `_netlist` in `layout/guard_ring.tcl`.

| Argument | Meaning | Default | Accepted |
|---|---|---|---|
| type | psub, nwell or double | psub | |
| w, h | the box inside the ring, in um | 5, 5 | 2 to 400, on the 0.005 um grid |
| ring | ring width, in um | 0.41 | 0.41 to 2.5, on the grid |

The 400 um bounds the box alone, and the rings and their well lie outside it. A ring alone has no device, and signoff's LVS refuses a schematic without one, so each box holds one minimum probe device (W 0.42 um, L 0.15 um) in its lower left corner: an nfet_01v8 in the psub and double rings, a pfet_01v8 in the n-well ring. Its body reaches the ring's port only through the ring, so LVS sees that the ring is connected. The probe's D, G and S are ports on li, the rings' VSS and VDD on the metal1 of their bottom sides.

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

`checks/guard_rings.py` is our own layout check, in KLayout Python on the built GDS. `make check-rings` runs it on every built cell except the ring cells, whose probe device is no matched structure, and `make test` runs it before sign-off. The MiM arrays hold no device, and the check prints `no devices` for each of them without failing, so an array that gained a device would be checked like any other cell.

Each transistor primitive of the library is one matched structure with its dummies, so the check needs no marker. It flattens the cell, so a structure placed as an instance with its ring drawn in the parent is checked like a flat one, and it finds the MOS gates (poly over diff). Gates outside an n-well are nfets and need a p+ substrate ring, gates inside one are pfets and need an n+ ring in the well. A diffusion that carries such gates is a device diffusion.

A ring is a merged polygon of tap diffusion of the needed type that carries at least one contact. It holds a device diffusion that lies inside its outline and reaches one of its holes, so a tap plate under the devices is no ring. Each device diffusion belongs to the innermost ring that holds it, and the diffusions of one ring make one structure. A tap strip merged with the ring leaves one polygon with two holes, so the two rows of a pair stay one structure, and two structures drawn in one ring are checked as one. Device diffusions that no ring holds are grouped by what joins them (gates, licon to li, mcon to metal1, via1 to metal2), and groups whose boxes overlap are merged, because a mirror's dummy islands reach the rest of the mirror only through its ring. Every message names the structure by the box of its own diffusions.

The ring must be connected. Every licon on the ring's tap must lie wholly under li, and the li over those contacts must carry at least one mcon that lies wholly under metal1. The structure must also lie within 5 um of the ring's inner edge on every side (`--distance`), where the inner edge is the box around the holes that hold the structure. A break in the tap counts as closed only up to `--gap`, which is 0 by default.

| Message | Meaning |
|---|---|
| `CELL: nfet devices at (...) to (...): p+ substrate tap ring, worst side top at 2.180 um` | enclosed and connected, and the farthest side |
| `... have no closed guard ring of p+ substrate tap` | no ring, a ring with a gap, a ring of the wrong type or one with no contact |
| `... ring is not connected, N of M contacts have no li over them` | contacts without li |
| `... ring is not connected, its li carries no mcon` | li that reaches no mcon |
| `... ring is not connected, no mcon on its li is under metal1` | mcon without metal1 over it |
| `... ring is X um away on the SIDE, over the limit of 5.000 um` | enclosed, but too far |
| `guard rings: FILE: cannot read as GDS` | a missing, garbled or truncated file, which fails the run |
| `guard rings: no matched structure found` | nothing to check in any file, which fails the run |

A structure with a loose ring that is also too far gets both lines. The innermost ring is the one checked, so a loose ring inside a connected one still fails.

`build/venv/bin/python checks/guard_rings.py $(ls build/gds/*.gds | grep -v trevet_ring_)`, run on the cells of `make all`, prints 33 lines and passes: one structure per cell, each in a connected ring. The worst side of every mirror is its top, at 2.18 um, and of every pair its bottom, at 2.60 um (the GA bar, the DA and S buses and the dummies' pads lie between the row and the ring).

Some limits are known. The check asks for the ring that the device type needs, and does not ask for the double ring where a structure should have one. It treats every cell with gates as matched, which holds for the library, so the column's control logic, which needs no ring, will need a marker layer set by the generators. The connection rule stops at metal1, and LVS shows where the metal goes. Two structures that have both lost their rings and share a net are named as one box. A PMOS mirror whose ring is deleted loses the n-well that the ring draws, so its devices are reported as nfets with no p+ ring.

`tests/test_guard_ring_check.py` draws small GDS files in KLayout and runs the check on them:

- a complete ring of each type, the double ring, a ring with a tap strip across the structure, and the structure in either hole of a strip ring;
- two structures side by side in their own rings, the same with one ring missing (the bare one on the left and on the right), two structures sharing a ring beside a third, a structure placed as an instance in a parent that draws its ring, and a structure of separate diffusions joined in li, metal1 and metal2, with and without its ring;
- a ring without li, without mcon and without metal1, for each ring type, the last contact just in and just out of the li, one mcon just under and just past its metal1, an mcon on li apart from the ring, and a loose ring inside a connected one;
- gaps of 0.001 and 0.005 um at the default and of 0.5, 0.501 and 0.505 um against `--gap 0.5`, a missing ring, an n+ ring in a well and one outside any well around nfets, a p+ ring in the well around pfets, a ring without contacts, and a connected tap plate under the devices, solid and with a hole beside them;
- a ring at exactly 5 um and at 5.005 um above the devices, a far side on the left and on the right at 4.5 and 6.2 um, `--distance 2.5`, two nested rings of which only the inner one is near enough (worst side left, and right), and a strip ring 4.5 or 5.005 um away above and below;
- two files in both orders, and a missing, garbled, truncated, empty and two-top-cell file.

## The planted fault

`pair_ring_deleted` (`tests/faults/pair_ring_deleted.patch`) deletes the ring from the pair's generator, and with it the VSS and VDD port labels that sat on the ring. Its [[fault]] entry in `signoff/primitives.toml` runs `make check-rings` on the patched copy and expects `no closed guard ring`, which the check prints for every pair cell. On a copy of the tree with the patch applied and `make layout` run there, it names each of the 11 pair cells once, by the same box as with its ring. LVS catches it as well, because the ring carried the VSS and VDD ports.
