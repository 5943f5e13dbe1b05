rows:
  snr: adc_top
