# this row was met once and is missed now
comparator_offset: {runs: [runs/case/mc_tt_0C]}
