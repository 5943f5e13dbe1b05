# test case: a cross-check that names no detail
block: comparator
cross_checks:
  offset_second_method: {passed: false, run: "signoff@3f2a1bc"}
