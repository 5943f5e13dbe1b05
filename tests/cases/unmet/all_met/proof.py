"""Stand-in for the tests that prove planted faults (not collected: not named test_*.py)."""


def test_fault_proved():
    pass
