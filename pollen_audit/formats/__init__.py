"""File formats read and written by the checks: LEF, Liberty, GDS helpers."""
