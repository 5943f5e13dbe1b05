# "nocell" is not a cell of the specification
cells:
  nocell: {built: false}
