# comparator marked built, but its figures file is not there
cells:
  comparator: {built: true, figures: comparator/comparator_figures.yaml}
