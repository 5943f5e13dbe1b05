views:
  gds_preview: {built: false}
