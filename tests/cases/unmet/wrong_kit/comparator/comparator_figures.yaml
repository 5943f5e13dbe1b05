block: comparator
kit: nokit
rows: {}
