# tt_50C is no condition of the specification
block: comparator
rows:
  comparator_offset:
    views:
      schematic:
        conditions:
          tt_50C: {run: r1, offset_mv: [0.1]}
