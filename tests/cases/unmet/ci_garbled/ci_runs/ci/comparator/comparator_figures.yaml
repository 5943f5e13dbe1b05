block: comparator
rows:
  comparator_offset: {views: {schematic: {conditions: {tt_27C: {run: ci, offset_mv: [0.1, 0.2
