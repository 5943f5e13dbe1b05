# "sar_register" is no cell of the specification
budgets:
  power_share: {comparator: comparator, dac_switches: dac_switches, sar_logic: sar_register,
                level_shifter: level_shifter}
