faults:
  spacing_cut: {built: true, test: "tests/test_faults.py::test_spacing_cut"}
