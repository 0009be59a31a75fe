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
    trevet_sweep_pair_01 pair {device nfet_01v8 w 0.84 l 0.15 units 2 pattern abba dummies 3}
    trevet_sweep_pair_02 pair {device nfet_01v8_lvt w 1.01 l 0.155 units 2 pattern cross dummies 2 ring 0.415}
    trevet_sweep_pair_03 pair {device nfet_01v8 w 49.88 l 0.5 units 2 pattern abba}
    trevet_sweep_pair_04 pair {device nfet_01v8_lvt w 49.82 l 1.005 units 6 pattern cross guard double ring 0.455}
    trevet_sweep_pair_05 pair {device nfet_01v8 w 2.01 l 0.35 units 10 pattern cross dummies 8 ring 2.5}
    trevet_sweep_pair_06 pair {device nfet_01v8_lvt w 3 l 11.415 units 8 pattern abba}
    trevet_sweep_pair_07 pair {device nfet_01v8 w 1 l 0.15 units 2 pattern cross guard double ring 0.66}
}
