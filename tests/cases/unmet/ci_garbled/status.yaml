cells:
  comparator: {built: true, figures: comparator/comparator_figures.yaml}
rows:
  comparator_offset: comparator
budgets:
  comparator_decision: comparator
