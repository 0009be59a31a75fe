# cells that the build makes: name, generator and its parameters
set trevet_cells {
    trevet_mirror_n_col   cascode_mirror {device nfet_01v8 w 5 l 10 nin 2 ratio 1 wc 20 lc 1 pattern cc}
    trevet_mirror_n_small cascode_mirror {device nfet_01v8 w 1 l 1 nin 1 ratio 2 wc 8 lc 0.5 pattern cc}
    trevet_mirror_n_large cascode_mirror {device nfet_01v8 w 10 l 10 nin 4 ratio 1 wc 20 lc 1 pattern cc}
    trevet_mirror_p_col   cascode_mirror {device pfet_01v8_lvt w 25 l 10 nin 2 ratio 1 wc 25 lc 1 pattern cc}
    trevet_mirror_p_small cascode_mirror {device pfet_01v8 w 2 l 1 nin 1 ratio 2 wc 8 lc 0.3 pattern id}
    trevet_mirror_p_large cascode_mirror {device pfet_01v8_lvt w 25 l 10 nin 4 ratio 1 wc 25 lc 1 pattern cc}
    trevet_pair_col       pair {device nfet_01v8_lvt w 8 l 2 units 4 pattern cross guard double}
    trevet_pair_n         pair {device nfet_01v8 w 4 l 1 units 2 pattern abba}
    trevet_pair_small     pair {device nfet_01v8_lvt w 0.84 l 0.15 units 2 pattern abba}
    trevet_pair_large     pair {device nfet_01v8_lvt w 10 l 4 units 8 pattern cross guard double dummies 2}
    trevet_ring_psub_small   ring {type psub w 2 h 2}
    trevet_ring_psub_large   ring {type psub w 120 h 40 ring 1}
    trevet_ring_nwell_small  ring {type nwell w 2 h 2}
    trevet_ring_nwell_large  ring {type nwell w 120 h 40 ring 1}
    trevet_ring_double_small ring {type double w 2 h 2}
    trevet_ring_double_large ring {type double w 120 h 40 ring 1}
}
source [file join [file dirname [file normalize [info script]]] sweep.tcl]
