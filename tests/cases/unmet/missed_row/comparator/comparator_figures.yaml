# test case: offset at 3 of 6 conditions, -1.4 mV at ss_0C sample 17; lvs failed, no extraction gate
block: comparator
kit: sky130A
rows:
  comparator_offset:
    views:
      schematic:
        conditions:
          tt_0C:
            run: runs/case/mc_tt_0C
            offset_mv: [-0.1, 0.04, -0.04, 0.1, 0.02, -0.06, 0.08, 0.0, -0.08, 0.06, -0.02, -0.1, 0.04, -0.04, 0.1, 0.02, -0.06, 0.08, 0.0, -0.08, 0.06, -0.02, -0.1, 0.04, -0.04, 0.1, 0.02, -0.06, 0.08, 0.0, -0.08, 0.06, -0.02, -0.1, 0.04, -0.04, 0.1, 0.02, -0.06, 0.08]
          ss_0C:
            run: runs/case/mc_ss_0C
            offset_mv: [-0.1, 0.04, -0.04, 0.1, 0.02, -0.06, 0.08, 0.0, -0.08, 0.06, -0.02, -0.1, 0.04, -0.04, 0.1, 0.02, -0.06, -1.4, 0.0, -0.08, 0.06, -0.02, -0.1, 0.04, -0.04, 0.1, 0.02, -0.06, 0.08, 0.0, -0.08, 0.06, -0.02, -0.1, 0.04, -0.04, 0.1, 0.02, -0.06, 0.08]
          ff_70C:
            run: runs/case/mc_ff_70C
            offset_mv: [-0.1, 0.04, -0.04, 0.1, 0.02, -0.06, 0.08, 0.0, -0.08, 0.06, -0.02, -0.1, 0.04, -0.04, 0.1, 0.02, -0.06, 0.08, 0.0, -0.08, 0.06, -0.02, -0.1, 0.04, -0.04, 0.1, 0.02, -0.06, 0.08, 0.0, -0.08, 0.06, -0.02, -0.1, 0.04, -0.04, 0.1, 0.02, -0.06, 0.08]
      extracted:
        conditions:
          tt_0C:
            run: runs/case/mc_tt_0C
            offset_mv: [-0.1, 0.04, -0.04, 0.1, 0.02, -0.06, 0.08, 0.0, -0.08, 0.06, -0.02, -0.1, 0.04, -0.04, 0.1, 0.02, -0.06, 0.08, 0.0, -0.08, 0.06, -0.02, -0.1, 0.04, -0.04, 0.1, 0.02, -0.06, 0.08, 0.0, -0.08, 0.06, -0.02, -0.1, 0.04, -0.04, 0.1, 0.02, -0.06, 0.08]
          ss_0C:
            run: runs/case/mc_ss_0C
            offset_mv: [-0.1, 0.04, -0.04, 0.1, 0.02, -0.06, 0.08, 0.0, -0.08, 0.06, -0.02, -0.1, 0.04, -0.04, 0.1, 0.02, -0.06, -1.4, 0.0, -0.08, 0.06, -0.02, -0.1, 0.04, -0.04, 0.1, 0.02, -0.06, 0.08, 0.0, -0.08, 0.06, -0.02, -0.1, 0.04, -0.04, 0.1, 0.02, -0.06, 0.08]
          ff_70C:
            run: runs/case/mc_ff_70C
            offset_mv: [-0.1, 0.04, -0.04, 0.1, 0.02, -0.06, 0.08, 0.0, -0.08, 0.06, -0.02, -0.1, 0.04, -0.04, 0.1, 0.02, -0.06, 0.08, 0.0, -0.08, 0.06, -0.02, -0.1, 0.04, -0.04, 0.1, 0.02, -0.06, 0.08, 0.0, -0.08, 0.06, -0.02, -0.1, 0.04, -0.04, 0.1, 0.02, -0.06, 0.08]
gates:
  drc: {passed: true, run: runs/case/drc}
  lvs: {passed: false, run: runs/case/lvs}
