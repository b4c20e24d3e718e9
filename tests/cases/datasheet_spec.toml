# rows of tests/cases/datasheet_runs, named as in signoff/storc.limits.toml
[[spec]]
name = "ota_gain"
figure = "ota.gain_db"
about = "open-loop gain | lowest"

[[spec]]
name = "cmp_offset"
figure = "cmp.offset_mv"
about = "comparator offset"

[[spec]]
name = "ctrl_bench"
figure = "ctrl.failures"
about = "failed checks"

[[spec]]
name = "x_ota_gain"
figure = "ota.gain_db"
about = "gain at the crossings"

[[spec]]
name = "box_forced"
figure = "box.residue_v"
about = "residue after a wrong D1"

[[spec]]
name = "x_box_forced"
figure = "box.residue_v"
about = "residue at the crossings"
