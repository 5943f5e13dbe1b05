block: comparator
rows:
  comparator_offset: {views: {schematic: {conditions: {tt_0C: {run: r1, offset_mv: [0.1, 0.2
