# Sizes that no product cell uses, drawn to prove the generators at the edges
# of what their checks accept. Built with the cells and checked by signoff's
# DRC and LVS; no bench measures them.
lappend trevet_cells {*}{
    trevet_sweep_mirror_01 cascode_mirror {device nfet_01v8 w 0.84 l 0.15 wc 0.84 lc 0.15 nin 1 ratio 1 pattern id dummies 1}
    trevet_sweep_mirror_02 cascode_mirror {device nfet_01v8 w 1.01 l 0.155 wc 2.01 lc 0.165 nin 2 ratio 1 pattern cc dummies 2 ring 0.415}
    trevet_sweep_mirror_03 cascode_mirror {device nfet_01v8_lvt w 3 l 0.15 wc 3 lc 0.155 nin 2 ratio 3 pattern id dummies 3}
    trevet_sweep_mirror_04 cascode_mirror {device nfet_01v8_lvt w 4.01 l 1.005 wc 6 lc 0.505 nin 3 ratio 2 pattern cc dummies 1 ring 0.455}
    trevet_sweep_mirror_05 cascode_mirror {device pfet_01v8 w 0.84 l 0.15 wc 1 lc 0.15 nin 1 ratio 3 pattern id dummies 2 ring 0.425}
    trevet_sweep_mirror_06 cascode_mirror {device pfet_01v8 w 10 l 2.005 wc 10 lc 0.995 nin 2 ratio 2 pattern cc dummies 3 ring 1.005}
    trevet_sweep_mirror_07 cascode_mirror {device pfet_01v8_lvt w 2 l 0.35 wc 2 lc 0.35 nin 1 ratio 4 pattern id dummies 1}
    trevet_sweep_mirror_08 cascode_mirror {device pfet_01v8_lvt w 1.01 l 0.355 wc 1.01 lc 0.365 nin 4 ratio 1 pattern cc dummies 2 ring 0.415}
    trevet_sweep_mirror_09 cascode_mirror {device nfet_01v8 w 30 l 2.005 wc 30 lc 0.505 nin 4 ratio 1 pattern cc dummies 1}
    trevet_sweep_mirror_10 cascode_mirror {device pfet_01v8_lvt w 26 l 1.005 wc 26 lc 1.005 nin 4 ratio 2 pattern id dummies 1}
    trevet_sweep_mirror_11 cascode_mirror {device nfet_01v8 w 50 l 0.5 wc 50 lc 0.5 nin 8 ratio 1 pattern cc dummies 2}
    trevet_sweep_mirror_12 cascode_mirror {device pfet_01v8 w 50 l 0.15 wc 50 lc 0.15 nin 10 ratio 1 pattern id dummies 1 ring 2.005}
    trevet_sweep_mirror_13 cascode_mirror {device nfet_01v8 w 1 l 9.655 wc 1 lc 1 nin 1 ratio 18 pattern id dummies 1}
    trevet_sweep_mirror_14 cascode_mirror {device nfet_01v8_lvt w 55.26 l 0.15 wc 1 lc 0.15 nin 6 ratio 2 pattern id dummies 1}
    trevet_sweep_mirror_15 cascode_mirror {device pfet_01v8 w 1 l 0.15 wc 52.12 lc 0.15 nin 10 ratio 1 pattern id dummies 1 ring 2.5}
    trevet_sweep_mirror_16 cascode_mirror {device nfet_01v8 w 2 l 0.15 wc 2 lc 3.005 nin 2 ratio 1 pattern cc dummies 1}
}
lappend trevet_cells {*}{
    trevet_sweep_switch_01 switch {device nfet_01v8 w 1 l 0.15 fingers 1 dummy hold ratio 1}
    trevet_sweep_switch_02 switch {device pfet_01v8 w 3 l 0.155 fingers 3 dummy source ratio 0.5 ring 0.415}
    trevet_sweep_switch_03 switch {device nfet_01v8 w 3 l 0.2 fingers 3 dummy both ratio 1 ring 0.425}
    trevet_sweep_switch_04 switch {device pfet_01v8_lvt w 2.52 l 0.35 fingers 3 dummy none ratio 0.01}
    trevet_sweep_switch_05 switch {device nfet_01v8 w 6 l 1 fingers 4 dummy hold ratio 0.3 ring 2.5}
    trevet_sweep_switch_06 switch {device pfet_01v8 w 3 l 0.15 fingers 3 dummy hold ratio 0.5}
    trevet_sweep_switch_07 switch {device nfet_01v8 w 25.76 l 0.15 fingers 1 dummy hold ratio 0.5}
}
lappend trevet_cells {*}{
    trevet_sweep_mim_01 mim_array {w 1 l 1.4 pattern {a} groups {a T}}
    trevet_sweep_mim_02 mim_array {w 5 l 8 pattern {a-b b-a} groups {a X b Y}}
    trevet_sweep_mim_03 mim_array {w 3.005 l 4.005 pattern {aa bc cb dd} groups {a U b V c W d Z} plates {a PA b PB c PB d PC} dummies 2}
    trevet_sweep_mim_04 mim_array {w 30 l 2.805 pattern {abc-} groups {a A b B c C} plates {a Q b Q c Q}}
    trevet_sweep_mim_05 mim_array {w 30 l 30 pattern {a1 1a} groups {a M 1 N} plates {a K 1 K} dummies 2}
    trevet_sweep_mim_06 mim_array {w 1.005 l 2.105 pattern {ab- -ba ab-} groups {a G b H} plates {a R b R} dummies 2}
    trevet_sweep_mim_07 mim_array {w 2 l 1.4 pattern {a b c} groups {a D b E c F} plates {a X b Y c Z}}
    trevet_sweep_mim_08 mim_array {w 4 l 6.995 pattern {0123 3210 0123} groups {0 Q0 1 Q1 2 Q2 3 Q3} plates {0 V 1 V 2 V 3 V}}
}
lappend trevet_cells {*}{
    trevet_sweep_pair_01 pair {device nfet_01v8 w 0.84 l 0.15 units 2 pattern abba dummies 3}
    trevet_sweep_pair_02 pair {device nfet_01v8_lvt w 1.01 l 0.155 units 2 pattern cross dummies 2 ring 0.415}
    trevet_sweep_pair_03 pair {device nfet_01v8 w 49.88 l 0.5 units 2 pattern abba}
    trevet_sweep_pair_04 pair {device nfet_01v8_lvt w 49.82 l 1.005 units 6 pattern cross guard double ring 0.455}
    trevet_sweep_pair_05 pair {device nfet_01v8 w 2.01 l 0.35 units 10 pattern cross dummies 8 ring 2.5}
    trevet_sweep_pair_06 pair {device nfet_01v8_lvt w 3 l 11.415 units 8 pattern abba}
    trevet_sweep_pair_07 pair {device nfet_01v8 w 1 l 0.15 units 2 pattern cross guard double ring 0.66}
}
