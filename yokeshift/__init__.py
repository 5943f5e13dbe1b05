"""yokeshift flow code: specification, benches, sign-off gates, reports.

One small package shared by every block folder (comparator/, later cdac/ ...).
"""
