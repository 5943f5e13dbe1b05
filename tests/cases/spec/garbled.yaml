title: yokeshift ADC specification
binding_rows: [unclosed
  : :
