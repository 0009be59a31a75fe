# trevet matched primitives for SKY130 in Magic
#
# Each primitive is a family of procedures in the style of the PDK's device
# generators: NAME_defaults, NAME_check, NAME_draw and NAME_netlist, one file a
# primitive. The check and netlist procedures run in plain tclsh; only the draw
# procedures need Magic. Lengths are in microns.

namespace eval trevet {
    variable grid 0.005

    # device table: polarity, Magic gate type, minimum finger width and length
    variable devices {
        nfet_01v8     {polarity n gate nfet    wmin 0.42 lmin 0.15}
        nfet_01v8_lvt {polarity n gate nfetlvt wmin 0.42 lmin 0.15}
        pfet_01v8     {polarity p gate pfet    wmin 0.42 lmin 0.15}
        pfet_01v8_lvt {polarity p gate pfetlvt wmin 0.42 lmin 0.35}
    }

    # drawing rules used by the generators
    variable sd         0.29  ;# contacted source or drain between two gates
    variable endcap     0.13  ;# poly past diffusion
    variable cut        0.17  ;# licon and mcon
    variable cut_end    0.06  ;# diffusion past a licon along the finger
    variable bar        0.33  ;# poly bar with a row of poly contacts
    variable bar_gap    0.30  ;# diffusion to poly bar
    variable tap_gap    0.27  ;# diffusion to a tap strip
    variable island_gap 0.30  ;# between cascode islands
    variable bus        0.32  ;# metal2 bus, encloses via1 by 0.085
    variable bus_gap    0.20
    variable via_pad    0.26  ;# metal1 pad across a via1
    variable strap      0.23  ;# metal1 strap over an mcon
    variable tap        0.41  ;# ring and tap strip diffusion width
    variable tap_max    2.5   ;# widest ring; metal1 over 3 um brings met1.3a
    variable clear      0.45  ;# ring inner edge to the drawing
    variable well_over  0.18  ;# n-well past n+ tap
    variable psd_well   0.13  ;# p+ tap to n-well
    variable tap_reach  14.9  ;# diffusion to the nearest tap contact (LU.2, LU.3)
    variable length_max 20.0  ;# longest gate; the kit's model bins end at 20.2 um
    variable row_max    400.0 ;# widest cell, ring included
}

set trevet::here [file dirname [file normalize [info script]]]
foreach part {arguments draw guard_ring cascode_mirror pair switch mim_array} {
    source [file join $trevet::here $part.tcl]
}

# the cell list of the build, the netlist script and list_cells.tcl
proc trevet::cell_list_file {} {
    global env
    if {[info exists env(TREVET_CELLS_FILE)]} {
        return $env(TREVET_CELLS_FILE)
    }
    return [file join $trevet::here cells.tcl]
}
