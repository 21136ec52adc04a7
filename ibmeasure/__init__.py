# ---------------------------------------------------------------------------
# __init__.py   Measurement package for the ingotbias benches
# ---------------------------------------------------------------------------

"""Measurements on ngspice results for the ingotbias bias generator."""
