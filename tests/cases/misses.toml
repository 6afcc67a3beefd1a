# Cases of tests/cases that their deck does not decide as expected yet, each with its reason.
# tests/test_cases.py expects each of them to go wrong, and fails once one goes right.
