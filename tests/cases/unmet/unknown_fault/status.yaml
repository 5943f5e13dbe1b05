faults:
  comparator_melted: {built: false}
