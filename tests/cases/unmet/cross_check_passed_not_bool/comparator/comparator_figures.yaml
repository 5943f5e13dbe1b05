# test case: a cross-check whose passed is a text, not true or false
block: comparator
cross_checks:
  offset_search_bound: {passed: "yes", run: "signoff@3f2a1bc", detail: "no sample at the search bound"}
