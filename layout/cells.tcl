# cells that the build makes: name, generator and its parameters
set trevet_cells {
    trevet_mirror_n_col   cascode_mirror {device nfet_01v8 w 5 l 10 nin 2 ratio 1 wc 20 lc 1 pattern cc}
    trevet_mirror_n_small cascode_mirror {device nfet_01v8 w 1 l 1 nin 1 ratio 2 wc 8 lc 0.5 pattern cc}
    trevet_mirror_n_large cascode_mirror {device nfet_01v8 w 10 l 10 nin 4 ratio 1 wc 20 lc 1 pattern cc}
    trevet_mirror_p_col   cascode_mirror {device pfet_01v8_lvt w 25 l 10 nin 2 ratio 1 wc 25 lc 1 pattern cc}
    trevet_mirror_p_small cascode_mirror {device pfet_01v8 w 2 l 1 nin 1 ratio 2 wc 8 lc 0.3 pattern id}
    trevet_mirror_p_large cascode_mirror {device pfet_01v8_lvt w 25 l 10 nin 4 ratio 1 wc 25 lc 1 pattern cc}
}
source [file join [file dirname [file normalize [info script]]] sweep.tcl]
