# the level shifter's share of power_share (section cell_budgets) is held by no cell
budgets:
  power_share: {comparator: comparator, dac_switches: dac_switches, sar_logic: sar_logic}
