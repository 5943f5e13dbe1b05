# "comparator_speed" is no cell budget of the specification
budgets:
  comparator_speed: comparator
