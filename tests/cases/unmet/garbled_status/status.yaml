cells:
  comparator: {built: false
faults: [
